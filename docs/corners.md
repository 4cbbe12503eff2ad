# Records outside CI: crossings, mismatch spreads and the 10 s drift

These runs are too long for CI or cover cases that the specification's three corners do not.
Each was run once by its make target on 2026-12-23 between 22:12 and 22:23 UTC, on the netlist of
the commit that added the one-unit coupling capacitors and two-device gate elements (the same
netlist as the whole sign-off run of 22:07 UTC, which still had four estimated 10 fF wire loads in
lna_core; they left it when the core was drawn), on the schematic. Figures are copied from the
targets' printed rows and from the run logs under build/ (not committed); failures are kept.

## Crossings (`make crossings`, configuration sweeps/crossings.toml)

Benches ac, lna and startup at four corners outside the specification's three: slow and cold at
1.32 V (ss_cold_high), fast and hot at 1.08 V (ff_hot_low), slow devices with low R and C at 1.08 V
(ss_passive_low), fast devices with high R and C at 1.32 V (ff_passive_high).

| figure | ss_cold_high | ff_hot_low | ss_passive_low | ff_passive_high | row |
|---|---|---|---|---|---|
| gain_ap (dB) | 52.07 | 51.87 | 52.04 | 51.93 | met (51 to 53) |
| gain_lfp (dB) | 34.07 | 33.87 | 34.03 | 33.94 | met (33 to 35) |
| band_ap_low (Hz) | 0.44 | 2.22 | 0.70 | 1.84 | met |
| band_lfp_low (Hz) | 0.28 | 0.74 | 0.31 | 0.69 | met (<= 5) |
| LNA summing node, worst side (mV) | 2.8 | 20.0 | 2.8 | 19.3 | met (<= 50) |
| PGA summing node, worst side (mV) | 9.7 | 14.5 | 6.5 | 15.1 | met (<= 50) |
| lna_f_low (Hz) | 0.27 | 0.64 | 0.29 | 0.62 | missed at both fast crossings (0.1 to 0.5) |
| startup t_start (ms) | no figure | 1.70 | no figure | 2.48 | missed: ff_passive_high over 2 ms; at both slow crossings the output common mode is not settled within the 3 ms record |

The misses are those of the three corners (lna_f_low at ff_hot; start-up at tt and ss_cold, see
signoff/pending), and they stand in signoff/pending under `corners`.

## Mismatch spreads (`make mismatch`, configuration sweeps/mismatch.toml)

Benches ac and thd at tt over 20 mismatch samples (seeds 1 to 20). Sample 9 finds no Newton
operating point in both benches, as it did in the cmrr bench on that netlist (without the wire
loads, the cmrr bench of the CI run of 22:44 UTC converged in all 20); the other 19:

| figure | min | max | mean | standard deviation |
|---|---|---|---|---|
| gain_ap (dB) | 51.99 | 52.01 | 52.00 | 0.005 |
| gain_lfp (dB) | 33.99 | 34.00 | 34.00 | 0.003 |
| LFP lower edge (Hz) | 0.138 | 0.311 | 0.222 | 0.053 |
| AP lower edge (Hz) | 0.276 | 0.906 | 0.608 | 0.176 |
| AP upper edge (kHz) | 12.45 | 13.14 | 12.72 | 0.18 |
| LNA summing node, side p (mV) | 0.21 | 6.96 | 2.15 | 1.94 |
| PGA summing node, side p (mV) | 2.75 | 52.8 | 15.9 | 11.5 |
| thd_lfp (dB) | -72.7 | -63.9 | -67.5 | 2.1 |
| thd_lna (dB) | -87.2 | -72.5 | -80.3 | 3.7 |

Every figure meets its row in the 19 samples except the PGA summing node of sample 20 at 52.8 mV
(limit 50 mV; CI's row summing_node_pga_samples reads the same sample in the cmrr bench and lists
it in signoff/pending); the ac and thd rows
over samples are not CI rows, since their worst sample meets the limit with margin (gain 0.99 dB,
THD 8.9 dB).

## Drift of a full-scale LFP (`make drift`, configuration sweeps/long.toml; DR-8)

A 10 s transient at ss_cold with an 8 mVpp 100 Hz input in the LFP range: the PGA summing node
moved from 2.5 mV to 50.4 mV from its output (48 mV of drift), the LNA's from -4.8 to 2.4 mV
(7.2 mV); THD over the last 10 periods -73.3 dB (row drift_thd, at most -55 dB: met).
