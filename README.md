# vierec

vierec is a two-range neural recording channel for one electrode pair of an implantable
multichannel chip, built on IHP SG13G2 (sg13_lv MOS, cap_cmim and rppd, with five thick-oxide
devices named below) for a 1.08 to 1.32 V supply and 0 to 70 C. A capacitively coupled LNA with a
current-reuse inverter OTA (input PMOS and input NMOS on split gates, each gate coupled from its
summing node) and tail-current common-mode feedback gives 26 dB; a capacitive-feedback PGA on an
NMOS-input folded cascode, also on split gates, gives another 26 dB in the AP range (52 dB, 300 Hz
to 5 kHz) or 8 dB in the LFP range (34 dB, 5 to 200 Hz), selected by a static range pin.
MOS-bipolar pseudo-resistors set both stages' DC points; a replica in the bias block sets their
current, and their gates are held at vss for a time set by the bias current after power-up (a
cmim charged by a mirrored bias current), not by the supply. Start-up is shown from a 10 us supply
ramp only. A 1 ms ramp fails at tt and ff_hot, because the hold ends before the supply is up and
the summing nodes are left far from their outputs, returning only through the stacks over about a
second (channel transients outside the benches, not kept, so the cause is a guess until a kept run
shows it; design notes, Pseudo-resistor bias and hold). A beta-multiplier with a start-up branch
feeds every block.

Two departures from the specification stand on the pending list. Every MOS is sg13_lv except five
thick-oxide sg13_hv devices in the LNA core: the input PMOS (xmpp, xmpn) and the followers that set
their gate bias (xfp, xfn, xfg). An sg13_lv input PMOS with its gate on the summing node puts 55 pS
(tt) to 315 pS (ff_hot) of gate-drain tunnelling conductance across the 2 pF feedback capacitor, an
LNA lower edge of 4.4 and 25 Hz, and on split gates its gate current's shot noise needs more cmim
than the kit recommends for a whole chip (`make devices`, docs/device-set.md; pending item
`device_set`). The PGA's OTA still has an NMOS input where the specification names a PMOS input,
and its range pin does not yet switch a load capacitor (pending rows of the PGA). The channel meets
its main rows at the three corners on the schematic; mismatch, layout and the real-number model are
still partly open (see the pending list below).

## Block diagram

```
            100k   Cin 42 x 1 pF                 Cin 20 x 200 fF
 inp  o---/\/\/---||--+------------------+ lout_p --||--+-----------------+-----o outp
                      | xp  lna_core     |              | xp  pga_core    |
                      +---- current-reuse|              +---- nmos-input  |  2 pF
                      | xn  inverter OTA,|              | xn  fold. casc.,|
 inn  o---/\/\/---||--+---- tail CMFB ---+ lout_n --||--+---- own CMFB ---+-----o outn
                  Cf 2 x 1 pF || pseudores          Cf 1 (AP) or 8 (LFP) x 200 fF || pseudores
          each input gate coupled from its summing node by 32 pF
 range o-----------------------------------------------> range switches and inverter in pga_core
 bias:    beta multiplier (rppd) with start-up  ->  ib_lna, ib_lcm, ib_pga, ib_pcm, ib_pr (sinks)
 pr_bias: vcm_lna, vcm_pga, and vg_lna, vg_pga from replicas of the stacks; power-up hold
```

| cell | file | ports |
|---|---|---|
| bias | `ip/bias.spice` | `ib_lna ib_lcm ib_pga ib_pcm ib_pr vdd vss` |
| pr_bias | `ip/pr_bias.spice` | `ib vg_lna vg_pga vcm_lna vcm_pga hold vdd vss` |
| pseudores | `ip/pseudores.spice` | `a b vg` |
| lna_core | `ip/lna_core.spice` | `inp inn xp xn odp odn outp outn vcm vg ib ibcm hold vdd_lna vss` |
| pga_core | `ip/pga_core.spice` | `inp inn xp xn odp odn outp outn vcm range hold ib ibcm vdd vss` |
| lna, pga | `ip/lna.spice`, `ip/pga.spice` | core, two pseudo-resistors and their well diodes |
| vierec_open, vierec | `ip/vierec.spice` | `inp inn lodp lodn loutp loutn podp podn outp outn range vdd_lna vdd vss`; `inp inn outp outn range vdd_lna vdd vss` |

The range pin is high for AP. `vierec_open` keeps each stage's OTA drains (od) apart from its
output (out) so that the stability bench can open every loop; `vierec` joins them.

## Results

Every row, on the schematic, from `signoff run signoff/vierec.toml` run by `.ci/run` on a fresh
clone of commit 7b8dc5c (the circuit of this commit) with nothing beside it, 2026-12-24 04:30 to
04:49 UTC, printed by `make results` from that run's `spec/values.csv` and `report.json`. The LNA
core is drawn (`make layout`) and judged in its own configuration, signoff/lna_core.toml (same
run: DRC 0 errors, LVS match, 531.3 x 545.1 um = 0.29 mm2 (289,606 um2 by `make layout`; the report prints 2.8961e+05) with 149,919 um2 of cmim, the layout
fault caught; lna_stab on the extraction gives 79.2 deg at ss_cold and 74.6 deg at ff_hot and no
Newton operating point at tt), so the channel's rows are still the schematic's (signoff/pending).
With the drawn core in the channel, start-up from a 10 us ramp fails at tt, ss_cold and ff_hot,
and that channel finds no Newton operating point at tt, nor at ff_hot in the LFP range (pending
item `channel_extracted`, with the cause).
Each cell is the least-margin figure at that corner; a number in brackets counts the sweep points
or samples behind it. An empty cell is a corner that the row does not run or that gave no figure.
The status is signoff's; "pending" rows stand in `signoff/pending` with their reasons. The rows
over the 20 mismatch samples have no figure because sample 4 finds no Newton operating point; the
other 19 give 70.0 dB of CMRR at worst (pending list).

| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| ap_noise | <= 5 | uVrms | 2.426 | 2.275 | 3.77 | schematic | met |
| lfp_thd | <= -55 | dB | -70.98 | -67.59 | -73.95 | schematic | met |
| gain_ap | 51 to 53 | dB | 52.06 | 52.09 | 51.94 | schematic | met |
| gain_lfp | 33 to 35 | dB | 34.06 | 34.09 | 33.98 | schematic | met |
| band_ap_low | <= 300 | Hz | 0.4867 | 0.4801 | 1.599 | schematic | met |
| band_ap_high | >= 5000 | Hz | 1.281e+04 | 1.149e+04 | 1.446e+04 | schematic | met |
| band_lfp_low | <= 5 | Hz | 0.1832 | 0.1754 | 0.4654 | schematic | met |
| band_lfp_high | >= 200 | Hz | 2.589e+04 | 2.258e+04 | 3.021e+04 | schematic | met |
| mains_cmrr | >= 55 | dB |  |  |  |  | error, pending |
| power | <= 15 | uW | 9.063 |  |  | schematic | met |
| pm_lna_dm | >= 55 | deg | 95.6 (2) | 99.22 (2) | 93.21 (2) | schematic | met |
| pm_lna_cm | >= 55 | deg | 94.91 (2) | 97.08 (2) | 91.95 (2) | schematic | met |
| pm_pga_dm | >= 55 | deg | 92.85 (2) | 93.08 (2) | 92.5 (2) | schematic | met |
| pm_pga_cm | >= 55 | deg | 80.48 (2) | 80.76 (2) | 79.39 (2) | schematic | met |
| function_tt | 51 to 53 | dB | 52.08 |  |  | schematic | met |
| function | 51 to 53 | dB | 52.08 | 52.1 | 51.95 | schematic | met |
| startup | <= 2 | ms | 0.7601 | 1.228 | 0.4379 | schematic | met |
| model_gain_ap | <= 0.25 | dB |  |  |  |  | missed, pending |
| model_gain_lfp | <= 0.25 | dB |  |  |  |  | missed, pending |
| nef | <= 3 |  | 3.038 |  |  | schematic | missed, stretch |
| lfp_dynamic_range | >= 66 | dB |  |  |  |  | not measured, stretch |
| lna_core_area | reported | um2 |  |  |  |  | not measured, stretch |
| gmin_shift | <= 5 | % | 0.1429 | 0.09542 | 0.04822 | schematic | met |
| summing_node_lna_p | <= 50 | mV | 4.271 | 3.626 | 17.31 | schematic | met |
| summing_node_lna_n | <= 50 | mV | 4.236 | 3.624 | 17.35 | schematic | met |
| summing_node_pga_p | <= 50 | mV | 15.71 | 7.586 | 31.88 | schematic | met |
| summing_node_pga_n | <= 50 | mV | 15.72 | 7.583 | 31.88 | schematic | met |
| startup_gain | 51 to 53 | dB | 52.09 | 52.11 | 51.99 | schematic | met |
| lna_output_offset | <= 20 | mV |  |  |  |  | error, pending |
| summing_node_lna_samples | <= 50 | mV |  |  |  |  | error, pending |
| summing_node_pga_samples | <= 50 | mV |  |  |  |  | error, pending |
| lna_f_low | 0.1 to 0.5 | Hz | 0.1666 | 0.1587 | 0.373 | schematic | met |
| lna_thd | <= -65 | dB | -84.88 | -82.15 | -82.67 | schematic | met |
| lfp_dynamic_range_transistors | >= 66 | dB | 50.46 | 54.04 | 41.5 | schematic | missed, stretch |
| headroom_swing_pga | >= 200 | mV | 204.4 | 205.8 | 201.7 | schematic | met |
| headroom_swing_lna | >= 60 | mV | 60.75 | 60.78 | 60.83 | schematic | met |
| headroom_lna_in_p | >= 50 | mV | 121.3 | 131.6 | 68.96 | schematic | met |
| headroom_lna_in_n | >= 50 | mV | 70.85 | 61.47 | 68.59 | schematic | met |
| headroom_lna_casc_n | >= 50 | mV | 89.2 | 73.55 | 69.34 | schematic | met |
| headroom_lna_tail_p | >= 50 | mV | 152 | 104 | 231.6 | schematic | met |
| headroom_lna_tail_n | >= 50 | mV | 59.13 | 62.85 | 78.02 | schematic | met |
| headroom_lna_cmfb | >= 50 | mV | 199 | 114 | 279.5 | schematic | met |
| headroom_lna_bias | >= 50 | mV | 107.7 | -5.463 | 155.6 | schematic | missed, pending |
| headroom_pga_in | >= 50 | mV | 417.3 | 436.6 | 387.8 | schematic | met |
| headroom_pga_tail | >= 50 | mV | -4.271 | -16.21 | 6.055 | schematic | missed, pending |
| headroom_pga_sink | >= 50 | mV | 52.38 | 56.92 | 57.15 | schematic | met |
| headroom_pga_casc_n | >= 50 | mV | 106.2 | 58.74 | 129.2 | schematic | met |
| headroom_pga_casc_p | >= 50 | mV | 54.06 | 60.9 | 45.74 | schematic | missed, pending |
| headroom_pga_cmfb | >= 50 | mV | 318.6 | 272.7 | 358.7 | schematic | met |
| headroom_pga_bias | >= 50 | mV | 230.2 | 143.4 | 98.13 | schematic | met |
| released_ac | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_from_hold | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_noise | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_lna | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_thd | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_cmrr | <= 10 | % |  |  |  |  | error, pending |
| released_power | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_stab | <= 10 | % | 0.002244 (2) | 0.0003462 (2) | 0.01604 (2) | schematic | met |
| released_tone | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_overload | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| released_headroom | <= 10 | % | 0.002244 | 0.0003462 | 0.01604 | schematic | met |
| spike_gain_under_lfp | 51 to 53 | dB | 48.98 (5) | 48.73 (5) | 48.8 (5) | schematic | missed, pending |

## Set-up

Prerequisites: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, the `signoff` command on the
PATH, GNU make, and Python 3.11 with numpy and pytest (`.ci/run` installs the last two from PyPI).
`make main` exits 1 when a bench fails or a row is unmet at tt, and says so on its last line; its
tables above that line show which row.

Every figure needs the benches' simulator settings: node 0 at mid-supply with vss half a supply
below it (`benches/datum.inc`), and `.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20`. With
vss on node 0 and ngspice's defaults the channel finds no Newton operating point at tt, with the
drawn core or the schematic one (operating-point runs outside the benches, not kept); ngspice then
falls back to a transient operating point with the hold still asserted, so no AC, noise or THD
figure above can be reproduced. The start-up transient also needs
`.option reltol=1e-4 abstol=1e-15 chgtol=1e-17` and a 5 us step limit (`benches/startup.sp`).

    make main     # the channel's main benches (ac, noise, tone, power) at tt, then their tables
    make test     # the tests of the product code, then the whole sign-off of every configuration
    make results  # the results table of the last whole sign-off run of the channel

`.ci/run` installs what it needs (numpy and pytest from PyPI) and runs `make test`. Each
bench alone runs at tt with `make ac`, `make noise` and so on. These targets run outside CI and
their results are recorded in the documents:

    make headroom     # least Vds - Vdsat of each device group at the three corners
    make overload     # spike gain under a 100 Hz LFP in the AP range, at three corners
    make devices      # candidate LNA input PMOS alone: Vsg, gate current, gate-drain conductance
    make conductance  # every node's DC conductance at the ac bench's operating point
    make reversed     # the ac bench on copies of the leaf cells with their devices in reverse order
    make crossings    # ac, lna and startup at the four crossings of the specification's ranges
    make mismatch     # ac and thd over 20 mismatch samples
    make drift        # a 10 s full-scale LFP transient at ss_cold
    make layout       # the drawn LNA core, build/layout/lna_core.gds

## Sign-off

The project's sign-off is the `signoff` command on the machine (`signoff help`), which judges
every row of the specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Today the verdict is `SIGNOFF OPEN`: every failing item stands
on the pending list, `signoff/pending`, with its reason and best figure.

## Documents

The design notes (`docs/design-notes.md`) keep each design failure with its cause and fix; the
review table (`docs/review.md`) lists each review finding with the test that covers it; the
design review record is `docs/design_review.rst`; the runs too long for CI (crossings, mismatch
spreads, the 10 s drift, the reversed-order run) are recorded in `docs/corners.md`, and the
departure from the specification's device set with its device bench in `docs/device-set.md`.
