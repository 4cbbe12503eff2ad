# Device set

The specification names sg13_lv MOS, cap_cmim and rppd. Every MOS of the channel is sg13_lv except
five devices of the LNA core, which are thick-oxide sg13_hv: the two input PMOS and the three
followers that set their gate bias. The departure stands on the pending list under the key
`device_set`, with the figures below, and the device-set test (`tests/test_device_set.py`) fails on
any other MOS model in the netlists or any other PCell in the core's layout table.

| cell | instance | model | PCell | function |
|---|---|---|---|---|
| lna_core | xmpp, xmpn | sg13_hv_pmos 75u/4u, ng 15 | pmosHV | input PMOS of the current-reuse inverters, on split gates |
| lna_core | xfp, xfn | sg13_hv_nmos 40u/0.5u, ng 8 | nmosHV | followers that hold each PMOS gate bias one Vgs below its summing node |
| lna_core | xfg | sg13_hv_nmos 40u/0.5u, ng 8 | nmosHV | follower that shifts the stack gate for the PMOS gate elements |

The followers xfp and xfn are thick-oxide because their gates sit on the summing nodes, whose only
DC path is the pseudo-resistor stack. xfg is their equal, so that it shifts the stack gate by the
same Vgs. The input NMOS stay sg13_lv, since their gate current is about 30 times smaller and the
thick-oxide NMOS flickers twice as much.

## Candidate input PMOS

`make devices` runs the devices bench (configuration `sweeps/devices.toml`) on single devices at
the LNA's current of 2.0 uA a device, fed into the tied source and well, with the gate at the
summing node's potential and the drain at the output's (both at half the supply). The gross gate
current is |igs| + |igd| + |igb| of the kit's model. The gate-drain conductance is the change of
the gate current for a 40 mV upward step of the drain, divided by 40 mV, and f_L is the LNA lower
band edge that this conductance gives across Cf = 2 pF (g / (2 pi Cf)). A 100 GOhm resistor read by
the same step gives 10 pS at every corner. All candidates have 15 fingers, as the core's input.

Run of 2026-12-24 00:41 UTC at tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C):

| device | corner | Vsg (V) | gross gate current (pA) | gate-drain conductance (pS) | f_L (Hz) |
|---|---|---|---|---|---|
| sg13_lv_pmos 150u/2u | tt | 0.303 | 30.6 | 55.4 | 4.41 |
| | ss_cold | 0.370 | 11.1 | 12.1 | 0.96 |
| | ff_hot | 0.217 | 92.4 | 314.8 | 25.0 |
| sg13_lv_pmos 75u/4u | tt | 0.352 | 46.7 | 27.0 | 2.15 |
| | ss_cold | 0.415 | 21.3 | 5.68 | 0.45 |
| | ff_hot | 0.272 | 117.2 | 160.6 | 12.8 |
| sg13_lv_pmos 20u/4u | tt | 0.413 | 29.2 | 8.35 | 0.66 |
| | ss_cold | 0.474 | 14.0 | 1.60 | 0.13 |
| | ff_hot | 0.337 | 68.2 | 43.5 | 3.46 |
| sg13_hv_pmos 75u/4u | tt | 0.700 | 0 | 0 | 0 |
| | ss_cold | 0.782 | 0 | 0 | 0 |
| | ff_hot | 0.596 | 0 | 0 | 0 |

The kit's sg13_hv models set their gate-current parameters (iginvlw, igovw, igovdw) to zero, so the
zeros of the thick-oxide device are the model's and carry no measured floor. The vierec design
review, RC-1, quotes 90 pS (tt) and 368 pS (ff_hot) for 150u/2u from a single-device run at 2.5 uA
with the gate at 0.54 V, which was not kept. At the LNA's own current and potentials the bench
reads 55 and 315 pS.

## What thin-oxide inputs cost

**On the summing nodes.** With its gate on the summing node and its drain on the output, the
sg13_lv PMOS puts its gate-drain conductance across Cf. The table gives an LNA f_L of 4.4 Hz (tt)
and 25 Hz (ff_hot) for 150u/2u and 2.1 and 12.8 Hz for 75u/4u, against the architecture's LNA f_L
budget of 0.1 to 0.5 Hz and the LFP lower band edge of 5 Hz. The narrow 20u/4u stays under 5 Hz
(3.5 Hz at ff_hot), but its 80 um2 of gate against the 300 um2 sized on flicker gives about 11 uV2
of input PMOS flicker over the AP band by the architecture's figure of 900 uV2 um2, against 3 uV2
for 300 um2 (a hand estimate). Its gate current of 14 to 68 pA must also leave the summing node by
a path other than the stack, which carries 0.2 to 0.9 pA at 50 mV of drop (vierec architecture,
'Summing-node DC'). That path is a servo per summing node, with the start-up and loop-margin cases
of the vierec design review, RV-2 and RV-3.

**On split gates.** With the gates coupled from the summing nodes, the gate current's shot noise is
referred through the coupling capacitor. With 144 pF on each PMOS gate and a 150u/2u input, the lna
bench gave 4.81 uVrms at ff_hot (2.84 at tt) for the LNA alone, and the first drawing of that core
held 319,931 um2 of cmim, over the kit's recommended total for a whole chip (MIM.gR, 174,800 um2).
With the coupling cut to 64 pF a PMOS gate the LNA gave 5.64 uVrms at ff_hot (lna bench,
2026-12-23; design notes, 'Redesigned LNA at ff_hot: attempts 4 to 8' and 'Thick-oxide input PMOS:
attempt 9 on noise at ff_hot, the lower band edge and the PMOS headroom'). The channel with the 144
pF core gave 5.32 uVrms at ff_hot, with a PGA share of about 2.3 uVrms from the PGA of that time
(ac, noise and stab benches, 2026-12-23).

**With the thick-oxide input.** The core holds 32 pF on each gate and 149,254 um2 of cmim as drawn.
The lna bench gave 2.07, 1.95 and 3.10 uVrms for the LNA at tt, ss_cold and ff_hot (whole run of
2026-12-23 22:07 UTC), and the channel's ap_noise is 2.20, 2.07 and 3.24 uVrms (CI run of
2026-12-23 22:44 UTC).
