# Records outside CI: crossings, mismatch spreads, the reversed-order run and the 10 s drift

These runs are too long for CI or cover cases that the specification's three corners do not. The
crossings and the mismatch spreads were run once by their make targets on 2026-12-24 between 04:20
and 04:35 UTC on commit 6f51d2d (the netlist of commit 7b8dc5c, which CI judges), on the schematic. Figures are copied
from the targets' printed rows and from the run logs under build/ (not committed); failures are kept.

## Crossings (`make crossings`, configuration sweeps/crossings.toml)

Benches ac, lna and startup at four corners outside the specification's three: slow and cold at
1.32 V (ss_cold_high), fast and hot at 1.08 V (ff_hot_low), slow devices with low R and C at 1.08 V
(ss_passive_low), fast devices with high R and C at 1.32 V (ff_passive_high).

| figure | ss_cold_high | ff_hot_low | ss_passive_low | ff_passive_high | row |
|---|---|---|---|---|---|
| gain_ap (dB) | 52.12 | 51.88 | 52.08 | no operating point | met where run (51 to 53) |
| gain_lfp (dB) | 34.11 | 33.93 | 34.07 | no operating point | met where run (33 to 35) |
| band_ap_low (Hz) | 0.48 | 1.59 | 0.73 | no operating point | met where run |
| band_lfp_low (Hz) | 0.22 | 0.50 | 0.26 | no operating point | met where run (<= 5) |
| LNA summing node, worst side (mV) | 3.4 | 14.7 | 3.2 | no operating point | met where run (<= 50) |
| PGA summing node, worst side (mV) | 8.9 | 32.5 | 6.3 | no operating point | met where run (<= 50) |
| lna_f_low (Hz) | 0.21 | 0.41 | 0.23 | no operating point | met where run (0.1 to 0.5) |
| startup t_start (ms) | 1.40 | not settled | 0.80 | no operating point | missed at ff_hot_low and ff_passive_high |
| startup_gain (dB) | 52.13 | no figure | 52.09 | no figure | |

At ff_passive_high none of the three benches finds a Newton operating point (ac, lna; the startup
deck's reference point), the same numerical failure as the lost mismatch sample below. At
ff_hot_low the start-up transient leaves the LNA summing nodes 64 mV from their outputs at 0.5 ms
and 77 mV at 13 ms, against 15 mV at the operating point, and the PGA's 55 to 98 mV against 32 mV,
drifting away from it: the summing nodes leave the reset off their DC values and return through
their stacks over seconds. Which current moves them was not measured (a guess: the reset switches'
charge at the release against the stacks' conductance at 70 C). Both misses stand in
signoff/pending under `corners`.

## Mismatch spreads (`make mismatch`, configuration sweeps/mismatch.toml)

Benches ac and thd at tt over 20 mismatch samples (seeds 1 to 20). Sample 4 finds no Newton
operating point in both benches, as in the cmrr bench (signoff/pending); the other 19:

| figure | min | max | mean | standard deviation |
|---|---|---|---|---|
| gain_ap (dB) | 52.05 | 52.07 | 52.06 | 0.004 |
| gain_lfp (dB) | 34.05 | 34.07 | 34.06 | 0.003 |
| LFP lower edge (Hz) | 0.112 | 0.532 | 0.228 | 0.093 |
| AP lower edge (Hz) | 0.303 | 1.364 | 0.568 | 0.268 |
| AP upper edge (kHz) | 12.41 | 13.05 | 12.72 | 0.19 |
| LNA summing node, side p (mV) | 0.0 | 9.7 | 4.0 | 3.0 |
| PGA summing node, side p (mV) | 0.8 | 32.5 | 17.2 | 7.8 |
| thd_lfp (dB) | -74.7 | -62.5 | -68.4 | 3.1 |
| thd_lna (dB) | -85.3 | -68.9 | -79.8 | 4.2 |

Every figure of the 19 samples meets its row; the rows over samples fail as a whole because
sample 4 gives no figure.

## Reversed-order run (`make reversed`, configuration sweeps/reversed.toml; RC-5)

The ac bench at tt, ss_cold and ff_hot on the leaf cells as they are and on copies whose
subcircuits list their devices in reverse order (written by `python3 -m vierec.reverse`), run on
2026-12-24 at 04:35 UTC on commit 7b8dc5c. Both orders find a Newton operating point at every corner
and agree to the printed digits on the gains and within 0.02 % on every band edge; the summing-node
drops differ by at most 0.03 mV (LNA, ff_hot: 17.308 against 17.331 mV).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain_ap (dB), both orders | 52.063 | 52.087 | 51.942 |
| gain_lfp (dB), both orders | 34.060 | 34.092 | 33.976 |
| LFP lower edge (Hz), original / reversed | 0.18321 / 0.18320 | 0.17543 / 0.17544 | 0.46538 / 0.46540 |
| LNA summing node, side p (mV), original / reversed | 4.271 / 4.255 | 3.626 / 3.618 | 17.308 / 17.331 |
| PGA summing node, side p (mV), original / reversed | 15.714 / 15.717 | 7.586 / 7.586 | 31.878 / 31.879 |

The order of the lines does not decide the schematic's operating point at the three corners; the
lost mismatch sample and the ff_passive_high crossing above show that the margin is still thin.

## Drift of a full-scale LFP (`make drift`, configuration sweeps/long.toml; DR-8)

Run on 2026-12-23 22:12 to 22:23 UTC on commit bd735eb, before the LNA core's conditioning, the
start-up changes and the PGA's CM sense strings; not rerun on the present netlist.

A 10 s transient at ss_cold with an 8 mVpp 100 Hz input in the LFP range: the PGA summing node
moved from 2.5 mV to 50.4 mV from its output (48 mV of drift), the LNA's from -4.8 to 2.4 mV
(7.2 mV); THD over the last 10 periods -73.3 dB (row drift_thd, at most -55 dB: met).
