# vierec

vierec is a two-range neural recording channel for one electrode pair of an implantable
multichannel chip, built on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) for a 1.08 to 1.32 V
supply and 0 to 70 C. A capacitively coupled LNA with a current-reuse inverter OTA and
tail-current common-mode feedback gives 26 dB; a capacitive-feedback PGA on a PMOS-input folded
cascode gives another 26 dB in the AP range (52 dB, 300 Hz to 5 kHz) or 8 dB in the LFP range
(34 dB, 5 to 200 Hz), selected by a static range pin. MOS-bipolar pseudo-resistors set both
stages' DC points; their gate bias tracks each stage's common-mode reference and is held at vss
from power-up until the bias and both loops have settled. A beta-multiplier with a start-up
branch feeds every block. The channel is a first transistor cut: it works at the typical
corner, and corners, mismatch, layout and the real-number model are still open (see the
pending list below).

## Block diagram

```
            100k   Cin 21 x 0.25 pF              Cin 20 x 200 fF
 inp  o---/\/\/---||--+------------------+ lout_p --||--+-----------------+-----o outp
                      | xp  lna_core     |              | xp  pga_core    |
                      +---- current-reuse|              +---- nmos-input  |  2 pF
                      | xn  inverter OTA,|              | xn  fold. casc.,|
 inn  o---/\/\/---||--+---- tail CMFB ---+ lout_n --||--+---- own CMFB ---+-----o outn
                  Cf 0.25 pF || pseudores           Cf 1 (AP) or 8 (LFP) x 200 fF || pseudores
 range o-----------------------------------------------> range switches and inverter in pga_core
 bias:    beta multiplier (rppd) with start-up  ->  ib_lna, ib_lcm, ib_pga, ib_pcm, ib_pr (sinks)
 pr_bias: vcm_lna, vcm_pga, and vg_lna, vg_pga from replicas of the stacks; power-up hold
```

| cell | file | ports |
|---|---|---|
| bias | `ip/bias.spice` | `ib_lna ib_lcm ib_pga ib_pcm ib_pr vdd vss` |
| pr_bias | `ip/pr_bias.spice` | `ib vg_lna vg_pga vcm_lna vcm_pga vdd vss` |
| pseudores | `ip/pseudores.spice` | `a b vg` |
| lna_core | `ip/lna_core.spice` | `inp inn xp xn odp odn outp outn vcm ib ibcm vdd_lna vss` |
| pga_core | `ip/pga_core.spice` | `inp inn xp xn odp odn outp outn vcm range hold ib ibcm vdd vss` |
| lna, pga | `ip/lna.spice`, `ip/pga.spice` | core, two pseudo-resistors and their well diodes |
| vierec_open, vierec | `ip/vierec.spice` | `inp inn lodp lodn loutp loutn podp podn outp outn range vdd_lna vdd vss`; `inp inn outp outn range vdd_lna vdd vss` |

The range pin is high for AP. `vierec_open` keeps each stage's OTA drains (od) apart from its
output (out) so that the stability bench can open every loop; `vierec` joins them.

## Results

Every row, on the schematic (nothing is extracted yet), from `signoff run signoff/vierec.toml`
on 2026-12-23 at 09:24 UTC, printed by `make results` from that run's `spec/values.csv` and
`report.json`. Each cell is the least-margin figure at that corner; a number in brackets counts
the sweep points or samples behind it. An empty cell is a corner that the row does not run or
that gave no figure: 3 of the 20 CMRR mismatch samples find no Newton operating point, which
fails every row on that bench. The status is signoff's; "pending" rows stand in `signoff/pending`
with their reasons.

| row | limit | unit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|---|
| ap_noise | <= 5 | uVrms | 12.19 | 11.19 | 16.11 | schematic | missed, pending |
| lfp_thd | <= -55 | dB | -56.21 | -72.81 | -44.33 | schematic | missed, pending |
| gain_ap | 51 to 53 | dB | 51.78 | 52.05 | 49.86 | schematic | missed, pending |
| gain_lfp | 33 to 35 | dB | 33.88 | 34.16 | 31.89 | schematic | missed, pending |
| band_ap_low | <= 300 | Hz | 0.6083 | 0.09708 | 17.22 | schematic | met |
| band_ap_high | >= 5000 | Hz | 8382 | 7675 | 9442 | schematic | met |
| band_lfp_low | <= 5 | Hz | 0.4158 | 0.05498 | 7.396 | schematic | missed, pending |
| band_lfp_high | >= 200 | Hz | 5.347e+04 | 4.804e+04 | 6.415e+04 | schematic | met |
| mains_cmrr | >= 55 | dB |  |  |  |  | error, pending |
| power | <= 15 | uW | 7.76 |  |  | schematic | met |
| pm_lna_dm | >= 55 | deg | 101.3 (2) | 104.5 (2) | 103.4 (2) | schematic | met |
| pm_lna_cm | >= 55 | deg | 72.88 (2) | 77.09 (2) | 67.66 (2) | schematic | met |
| pm_pga_dm | >= 55 | deg | 90.92 (2) | 90.86 (2) | 92.52 (2) | schematic | met |
| pm_pga_cm | >= 55 | deg | 84.39 (2) | 83.51 (2) | 85.67 (2) | schematic | met |
| function_tt | 51 to 53 | dB | 51.81 |  |  | schematic | met |
| function | 51 to 53 | dB | 51.81 | 52.09 | 49.84 | schematic | missed, pending |
| startup | <= 2 | ms | 1.107 | 1.942 | 0.6794 | schematic | met |
| model_gain_ap | <= 0.25 | dB |  |  |  |  | missed, pending |
| model_gain_lfp | <= 0.25 | dB |  |  |  |  | missed, pending |
| nef | <= 3 |  | 15.12 |  |  | schematic | missed, stretch |
| lfp_dynamic_range | >= 66 | dB |  |  |  |  | not measured, stretch |
| lna_core_area | reported | um2 |  |  |  |  | not measured, stretch |
| gmin_shift | <= 5 | % | 0.05924 | 0.05962 | 0.002758 | schematic | met |
| summing_node_lna_p | <= 50 | mV | 30.45 | 12.79 | 6.963 | schematic | met |
| summing_node_lna_n | <= 50 | mV | 30.45 | 12.8 | 6.964 | schematic | met |
| summing_node_pga_p | <= 50 | mV | 1.02 | 8.841 | 26.98 | schematic | met |
| summing_node_pga_n | <= 50 | mV | 1.02 | 8.832 | 26.94 | schematic | met |
| startup_gain | 51 to 53 | dB | 51.94 | 52.08 | 49.95 | schematic | missed, pending |
| lna_output_offset | <= 20 | mV |  |  |  |  | error |
| summing_node_lna_samples | <= 50 | mV |  |  |  |  | error |
| summing_node_pga_samples | <= 50 | mV |  |  |  |  | error |
| lna_f_low | 0.1 to 0.5 | Hz | 0.4096 | 0.05347 | 7.31 | schematic | missed |
| lna_thd | <= -65 | dB | -57.23 | -72.8 | -47.29 | schematic | missed |
| lfp_dynamic_range_transistors | >= 66 | dB | 37.78 | 42.62 | 31.22 | schematic | missed, stretch |
| released_ac | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| released_noise | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| released_lna | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| released_thd | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| released_cmrr | <= 10 | % |  |  |  |  | error |
| released_power | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| released_stab | <= 10 | % | 0.001859 (2) | 0.0002508 (2) | 0.01447 (2) | schematic | met |
| released_tone | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| released_overload | <= 10 | % | 0.001859 | 0.0002508 | 0.01447 | schematic | met |
| spike_gain_under_lfp | 51 to 53 | dB | 44.25 (5) | 46.07 (5) | 41.78 (5) | schematic | missed |

## Set-up

Prerequisites: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, the `signoff` command on the
PATH, GNU make, and Python 3.11 with numpy and pytest (`.ci/run` installs the last two from PyPI).
`make main` exits 1 when a bench fails or a row is unmet at tt, and says so on its last line; its
tables above that line show which row.


    make main     # the channel's main benches (ac, noise, tone, power) at tt, then their tables
    make test     # the tests of the product code, then the whole sign-off of every configuration
    make results  # the results table of the last whole sign-off run of the channel

`.ci/run` installs what it needs (numpy and pytest from PyPI) and runs `make test`. Each
bench alone runs at tt with `make ac`, `make noise` and so on; `make headroom` waits for its
bench deck (listed as pending); `make overload` sweeps a 100 Hz LFP
under a 1.25 kHz spike tone in the AP range at tt and prints the spike gain.

## Sign-off

The project's sign-off is the `signoff` command on the machine (`signoff help`), which judges
every row of the specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Today the verdict is `SIGNOFF OPEN`: every failing item stands
on the pending list, `signoff/pending`, with its reason and best figure.

## Documents

The design notes (`docs/design-notes.md`) keep each design failure with its cause and fix; the
review table (`docs/review.md`) lists each review finding with the test that covers it; the
design review record is `docs/design_review.rst`.
