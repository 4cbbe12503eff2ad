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
| DR-8 PGA summing nodes rectify a full-scale LFP tone | odd stack I-V (two mirrored PMOS); PGA output CM 0.40 V at tt | the 10 s full-scale transient at ss_cold is not built yet |
| DR-9 od/out joined inside the levels | `stab` instantiates `vierec_open` from `ip/vierec.spice` with Tian probes at both od/out pairs | done; every loop keeps 67 deg or more at every corner in both ranges |
| DR-10 pseudo-resistor noise at LFP | Cu = 0.25 pF; `noise` prints `in_lfp_uvrms` | 36.5 uVrms at tt over 5 to 200 Hz, dominated by input flicker, far above the 1.4 uVrms budget |
| DR-11 NEF and AP-noise budgets | stretch row `nef` | NEF 15.1 at tt (AP noise 12.2 uVrms) |
| R2-1 well-to-substrate junctions of the stacks | a kit well diode per stack well in `lna.spice` and `pga.spice`, in every bench | fixed: simulated in every bench |
| R2-2 start-up passes with the gates still held | `startup` requires both gate biases at their operating-point values and then passes a tone, row `startup_gain` | fixed: 51.94 dB after start-up at tt |
| R2-3 LFP saturates the PGA in the AP range | `make overload`: a 1.25 kHz spike tone on a 100 Hz LFP in the AP range | open, on the pending list (`ap_lfp_overload`): the spike gain holds within 1 dB up to 1 mVpp of LFP at tt |
