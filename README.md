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

Every row of the specification, on the schematic (nothing is extracted yet), from
`signoff run signoff/vierec.toml` on 2026-12-23 (`build/signoff/vierec/spec/*/*/run.log`).
"none" means the corner gave no figure: at ss_cold most benches find no Newton operating point
for the channel, and every bench fails rather than go on from ngspice's transient fallback.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| ap_noise (uVrms, 300 Hz-5 kHz) | <= 5 | 12.2 | 11.2 | 16.1 | not met, pending |
| lfp_thd (dB, 8 mVpp 100 Hz) | <= -55 | -56.2 | -72.8 | -44.3 | missed at ff_hot, pending |
| gain_ap (dB) | 51-53 | 51.78 | none | 49.86 | met at tt only, pending |
| gain_lfp (dB) | 33-35 | 33.88 | none | 31.89 | met at tt only, pending |
| band_ap_low (Hz) | <= 300 | 0.61 | none | 17.2 | no figure at ss_cold, pending |
| band_ap_high (Hz) | >= 5000 | 8382 | none | 9442 | no figure at ss_cold, pending |
| band_lfp_low (Hz) | <= 5 | 0.42 | none | 7.40 | met at tt only, pending |
| band_lfp_high (Hz) | >= 200 | 53470 | none | 64150 | no figure at ss_cold, pending |
| mains_cmrr (dB, worst of 20 samples at tt) | >= 55 | 29.9 (17 samples) | | | not met, pending; 3 samples find no operating point |
| power (uW, tt) | <= 15 | 7.76 | | | met |
| pm_lna_dm (deg, AP / LFP) | >= 55 | 102.6 / 101.3 | 106.1 / 104.5 | 104.6 / 103.4 | met |
| pm_lna_cm (deg, AP / LFP) | >= 55 | 77.3 / 72.9 | 82.3 / 77.1 | 69.8 / 67.7 | met |
| pm_pga_dm (deg, AP / LFP) | >= 55 | 90.9 / 92.9 | 90.9 / 93.2 | 92.5 / 92.7 | met |
| pm_pga_cm (deg, AP / LFP) | >= 55 | 84.4 / 85.8 | 83.5 / 85.1 | 85.7 / 86.9 | met |
| function_tt (dB, tone at tt) | 51-53 | 51.81 | | | met |
| function (dB, tone) | 51-53 | 51.81 | none | 49.84 | met at tt only, pending |
| startup (ms) | <= 2 | 1.11 | none | 0.68 | no figure at ss_cold, pending |
| model_gain_ap, model_gain_lfp (dB) | <= 0.25 | | | | model not built, pending |
| nef (stretch) | <= 3 | 15.1 | | | not met |
| lfp_dynamic_range (stretch, dB) | >= 66 | | | | model not built |
| lna_core_area (stretch, um2) | | | | | not drawn |

The project adds rows for the design review: `gmin_shift` (0.06 % at tt), `summing_node_*`
(LNA 30.5 mV and PGA 1.0 mV at tt), and `startup_gain` (51.94 dB at tt, for a tone applied
after power-up). The channel draws 1.48 uA from vdd and 4.98 uA from vdd_lna at tt. In the AP
range the spike gain holds within 1 dB under up to 1 mVpp of 100 Hz LFP (`make overload` at
tt); it falls 1.5 dB at 2 mVpp and 7.5 dB at 8 mVpp.

## Set-up

    make main     # the channel's main benches (ac, noise, tone, power) at tt, then their tables
    make test     # the tests of the product code, then the whole sign-off

`.ci/run` installs what it needs (numpy and pytest from PyPI) and runs `make test`. Each
bench alone runs at tt with `make ac`, `make noise` and so on; `make headroom` prints the Vds
of every OTA device against 5 UT at tt, ss_cold and ff_hot; `make overload` sweeps a 100 Hz LFP
under a 1.25 kHz spike tone in the AP range at tt and prints the spike gain.

## Sign-off

The project's sign-off is the `signoff` command on the machine (`signoff help`), which judges
every row of the specification at every corner. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. Today the verdict is `SIGNOFF OPEN`: every failing item stands
on the pending list, `signoff/pending`, with its reason and best figure.

## Documents

The design notes (`docs/design-notes.md`) keep each design failure with its cause and fix; the
review table (`docs/review.md`) lists each review finding with the test that covers it; the
design review record is `doc/design_review.rst`.
