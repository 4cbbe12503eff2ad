# Review table

Each finding of the plan's design review (DR-1 to DR-11, in "vierec design review of the plan")
and of the second review round (R2-1 to R2-3, in the project's design review record) is listed with the bench,
figure or test that covers it and its status on the first transistor cut. Figures are from
`signoff run signoff/vierec.toml` on the schematic, as CI prints them; where a corner gave no
figure, the status says so. Nothing here is drawn or extracted yet.

| finding | covered by | status today |
|---|---|---|
| DR-1 input NMOS at Vds = Vgs | `make headroom` (Vds of every OTA device against 5 UT at tt, ss_cold, ff_hot); the gain rows at every corner | open (`make headroom`, 2026-12-23): the LNA input NMOS has 100 mV at tt and 66 mV at ff_hot against 5 UT (129 and 148 mV), 157 mV at ss_cold (118 mV); the LNA input PMOS and NMOS cascode are also below 5 UT at tt and ff_hot; in the PGA only the NMOS cascodes fall short, by 3 mV at ff_hot |
| DR-2 power-up strands the summing nodes | `startup` bench: supply current, output CM, both stack gate biases and all four summing nodes against a separate operating point | met at tt (1.11 ms, hold released at 1.05 ms) and ff_hot (0.68 ms); no figure at ss_cold |
| DR-3 leakage into TOhm summing nodes | `ac` prints `dx_*_mv` per summing node; rows `summing_node_*` (50 mV) | met at tt (30.5 mV LNA, 1.0 mV PGA) and ff_hot (7.0 and 27.0 mV); no figure at ss_cold |
| DR-4 gmin shunts the stacks | every deck sets gmin 1e-15 and sweeps from 1 mHz; `ac` prints `f_low_gmin_shift_pct`, row `gmin_shift` (5 %) | met at tt (0.06 %) and ff_hot; no figure at ss_cold |
| DR-5 pr_bias sees the CM of its stacks | pr_bias makes each stage's vcm beside its replica; `ac` band rows; `lna` prints the LNA's own f_L | LNA f_L 0.41 Hz at tt; LFP low edge 7.4 Hz at ff_hot misses 5 Hz |
| DR-6 input Cgd across Cf | 21 input units recover the loss; `lna` prints the LNA's gain against 26.02 dB | LNA 25.94 dB at tt, channel 51.78 dB (AP) and 33.88 dB (LFP) at tt |
| DR-7 THD budget | `thd` prints `thd_lna_db` beside `thd_lfp_db` | lfp_thd met at tt (-56.2 dB) and ss_cold (-72.8 dB), with the LNA alone at -57.2 dB at tt, far from its -70 dB budget; -44.3 dB at ff_hot |
| DR-8 PGA summing nodes rectify a full-scale LFP tone | odd stack I-V (two mirrored PMOS); PGA output CM 0.40 V at tt | `make drift` (docs/corners.md, 2026-12-23): the PGA summing node drifts 48 mV over 10 s at ss_cold; THD of the last periods -73.3 dB |
| DR-9 od/out joined inside the levels | `stab` instantiates `vierec_open` from `ip/vierec.spice` with Tian probes at both od/out pairs | done; every loop keeps 67 deg or more at every corner in both ranges |
| DR-10 pseudo-resistor noise at LFP | Cu = 0.25 pF; `noise` prints `in_lfp_uvrms` | 36.5 uVrms at tt over 5 to 200 Hz, dominated by input flicker, far above the 1.4 uVrms budget |
| DR-11 NEF and AP-noise budgets | stretch row `nef` | NEF 15.1 at tt (AP noise 12.2 uVrms) |
| R2-1 well-to-substrate junctions of the stacks | a kit well diode per stack well in `lna.spice` and `pga.spice`, in every bench | fixed: simulated in every bench |
| R2-2 start-up passes with the gates still held | `startup` requires both gate biases at their operating-point values and then passes a tone, row `startup_gain` | fixed: 51.94 dB after start-up at tt |
| R2-3 LFP saturates the PGA in the AP range | `make overload`: a 1.25 kHz spike tone on a 100 Hz LFP in the AP range | open, on the pending list (`ap_lfp_overload`): the spike gain holds within 1 dB up to 1 mVpp of LFP at tt |

## Review of the first channel and of the revised plan

Findings FC-1 to FC-12 and RP-1 to RP-5 (in "vierec design review of the plan", sections "Review
of the first channel" and "Review of the revised plan"). Figures are from the whole runs of
`signoff run signoff/vierec.toml` of 2026-12-23 on the channel's schematic with the thick-oxide
LNA input (22:07 UTC, and the CI run of 22:44 UTC where it says so; the README's table names its own run), tt / ss_cold / ff_hot.

| finding | covered by | status today |
|---|---|---|
| FC-1 AP noise is input-PMOS flicker | `noise` (in_ap_uvrms), `lna` (noise split: flicker, gate shot, bias elements, cascodes, rest) | met: 2.20 / 2.07 / 3.24 uVrms; the thin-oxide input PMOS's gate current (30 to 120 pA a side) is gone with a thick-oxide PMOS |
| FC-2 CMRR lost to leakage mismatch | `cmrr` per sample; rows lna_output_offset, summing_node_*_samples | met in the CI run of 22:44 UTC: 74.3 dB worst of 20 samples, LNA offset 9.9 mV worst, all with a Newton point |
| FC-3 LNA input pair leaves saturation at ff_hot | `headroom` bench rows | open: input NMOS 10.6 mV, input PMOS 47.3 mV at ff_hot with the swing (pending) |
| FC-4 stack bias does not track the corners | row lna_f_low; replica-set stacks in both stages | open: 0.18 / 0.20 / 0.75 Hz; at ff_hot the stacks' replica current reads high |
| FC-5 LNA THD | row lna_thd | met: -84.2 / -78.2 / -73.4 dB |
| FC-6 ss_cold solver options | one option line in every deck; oplog check | every bench at every corner and every cmrr sample in the CI run of 22:44 UTC; the cmim plates that converge are in the design notes (LNA) |
| FC-7 second DC state with the hold asserted | `dcstate` bench from the held state, row released_from_hold; released_* on every bench | met at every corner |
| FC-8 shunt lifts the LFP edge at ff_hot | band_lfp_low, lna_f_low | band_lfp_low met: 0.20 / 0.22 / 0.84 Hz; the thin-oxide input's gate paths set it before (design notes) |
| FC-9 PGA noise share | noise bench `--share` (in_ap_pga_uvrms) | 0.63 / 0.58 / 0.97 uVrms (pga2 noise runs) |
| FC-10 NEF untested | tests/test_cli.py | fixed |
| FC-11 documents | one docs/ folder | design notes name their runs; block runs not kept say so |
| FC-12 first command ends in an error | README prerequisites; `make main` last line | fixed |
| RP-1 stacks cannot carry the net gate current | split gates in both stages; rows summing_node_* | met at the three corners: LNA 19.7 mV, PGA 13.8 mV worst; over the samples LNA 7.0 mV, PGA 52.8 mV in sample 20 (pending) |
| RP-2 stack does not fit 1.08 V | `headroom` bench | open: seven groups under 50 mV, among them the new gate followers' sinks at ss_cold (pending) |
| RP-3 hold cannot settle 43 pF nodes | T-switch resets; `startup` | open: 1.92 ms at ff_hot; gate_lna not settled within 3 ms at tt and ss_cold (pending) |
| RP-4 a stalled sample fails the mains row | a sample without a Newton point gives no value | applied: a sample without a Newton point gives no value; none in the CI run of 22:44 UTC |
| RP-5 noise shape, DR and NEF | stretch rows | printed: NEF 2.69 at tt (met); DR from the transistors 56.2 / 60.3 / 43.4 dB |

## Review of the corners work and of the plan revised after it

Findings RC-1 to RC-9 and RV-1 to RV-5 (in "vierec design review of the plan", sections "Review of
the corners work" and "Review of the plan revised after the corners work"). Figures are tt /
ss_cold / ff_hot on the schematic, from the whole run named in the README's results table unless a
line names another run. RV-1 to RV-3 apply only to a design with input gates on the summing nodes;
the LNA keeps its gates split, so they cover no circuit of this channel. The PGA's findings (RC-2,
RC-3, RC-6, RC-8, RV-4) are open until its PMOS-input redesign.

| finding | covered by | status today |
|---|---|---|
| RC-1 thick-oxide LNA input outside the device set | `make devices` (docs/device-set.md); `tests/test_device_set.py`; pending item `device_set`; README opening | listed: sg13_lv 150u/2u on the summing node gives 55 / 12 / 315 pS of gate-drain conductance, an LNA f_L of 4.4 / 1.0 / 25 Hz (devices bench, 2026-12-24 00:41 UTC); the five thick-oxide instances are the only ones the test allows |
| RC-2 PGA input pair NMOS | pending item `pga_pmos_input` | open, not built |
| RC-3 range pin switches no load capacitor | pending item `pga_load_switch`; band_lfp_high | open, not built: LFP upper edge 22 to 30 kHz |
| RC-4 start-up at ss_cold | `startup` bench: supply, output CM, both stack gates and four summing nodes, each settling time printed | met: see the startup row; causes and fixes in the design notes (start-up, 'Start-up at ss_cold held by the PGA's CM sense strings') |
| RC-5 no operating point on the extraction; nodes below 1 pS | `make conductance` (every node's DC conductance at the three corners, both ranges); lna bench `g_*_ps`; `make reversed`; every bench's oplog check and the 20 cmrr samples | schematic: every node at or above 1.97 pS, least the PGA summing nodes at ss_cold (`make conductance`, 2026-12-24 04:38 UTC, both ranges); the reversed-order ac run converges at every corner; 2 of 20 cmrr samples find no Newton point (pending); the extraction is still open (`lna_core:spec:pm_lna_cm`, `channel_extracted`) |
| RC-6 PGA tail in triode | headroom_pga_tail | open with the PGA redesign (pending) |
| RC-7 LNA stacks at four times their current at ff_hot | lna_f_low at every corner; `make crossings` (lna at the fast crossings) | met: replica copies from short-device stacks (design notes) |
| RC-8 AP range passes the LFP | spike_gain_under_lfp; `make overload` | open with the PGA redesign (pending) |
| RC-9 area printed only by the core's configuration | lna_core_area in the channel's table | open: follows the layout key (`channel_extracted`) |
| RV-1 no room for a PMOS cascode with gates on x | headroom_lna_in_p | not applicable: the input PMOS gates are split from x; headroom_lna_in_p is met |
| RV-2 gate-current path at the release | startup | not applicable: no gate current leaves the summing nodes through a servo |
| RV-3 servo loop as a double integrator | none | not applicable: no servo on a summing node |
| RV-4 single-ended LFP load capacitor | pending item `pga_load_switch` | open with the PGA redesign |
| RV-5 NMOS split-gate element noise | lna bench noise split (NMOS-gate elements apart) | measured: the NMOS-gate elements give 0.88 uVrms of the LNA's 2.32 uVrms at tt (lna bench, 2026-12-24 01:36 UTC); ap_noise met at every corner |
| documents: supply ramp, drawn core in the channel, simulator settings | README opening and Set-up; pending item `channel_extracted` | open: start-up holds only from a 10 us ramp, and with the drawn core fails at every corner; runs not kept |
