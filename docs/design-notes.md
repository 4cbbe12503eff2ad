# Design notes

Each entry is a failure met while the first cut of the channel was designed, with its cause and
fix. Figures of single blocks come from block benches run at the named corner while designing,
which are not kept in the project. Figures of the whole channel (phase margins, start-up, the
summing nodes) come from `signoff run signoff/vierec.toml` of 2026-12-23, and the overload
figures from `make overload` at tt on the same day; the README holds the channel's results.

## Bias

**Mirror ratios off by a quarter.** A 1 um reference mirrored into a 20 um tail gave 3.07 uA
instead of 4 uA. The narrow-width effect shifts the threshold of the 1 um device. Every mirror
is now built from equal fingers (`ng`), so reference and copy share one width.

**Start-up branch could not start the loop.** The first cut pulled the start node up only
through a PMOS with its gate at vdd and a capacitor kick, so a slow supply ramp left the beta
multiplier at zero current. An always-on long PMOS now charges the start node, an NMOS pulls the
PMOS mirror gate down while it is high, and a loop-driven NMOS discharges it once the loop runs.
A PMOS diode in series with the pull-up takes its overdrive away; without it the pull-up drew
57 nA at tt and 72 nA at ff_hot. With the discharge device at 1u/10u the start node sat at
13.5 mV at ff_hot and its leakage raised the outputs by 0.2 %, so it is 2u/2u.

**Compensation capacitor not needed.** A 0.6 pF cap_cmim on the NMOS gate line only slowed the
start-up; a current kick and a supply step showed no ringing without it, so it was removed.

## Pseudo-resistor bias and hold

**Hold delay from a current-charged capacitor.** An rppd-cmim delay of about a millisecond
would need gigaohms of rppd (millions of squares). The hold is released when a cmim charged by
a sub-nanoampere copy of the bias current crosses the threshold of a long-channel inverter
chain.

**Replica current floored at ff_hot.** A 54 pA copy made by 0.15 um devices of unequal width came
out at 0.94 nA at ff_hot: a long NMOS at tens of picoamperes conducts more at zero Vgs than the copy
asks for when hot. The copy is now built from equal 0.2 um fingers with the last pair 40 um long,
into a replica of 500 stack devices at 133 pA (tt). At ff_hot it still reads high (the lna bench
prints i_replica_pa).

**CM reference spread of 0.3 V.** A ground-referenced diode stack of narrow NMOS gave vcm_lna 0.67 V
at ss_cold and 0.38 V at ff_hot, which left the PMOS tail at 30 mV of margin cold and the inputs in
triode hot. vcm_lna is now half the supply from two equal PMOS diodes with their wells on their
sources.

## LNA

**Gate tunnelling into the summing nodes (first cut, replaced by the split gate below).** The thin-oxide input gates leak into the TOhm
summing nodes, where the pseudo-resistor carries only femtoamps. The PMOS gate current flows
into x and the NMOS gate current flows out of it, so the input NMOS area is sized to cancel the
PMOS at tt, and a 1 um square NMOS (gate on x, drain, source and body on vss) trims the rest.
The cancellation does not track over corners: PMOS and NMOS gate currents rise by about 3.5x
and 5x from tt to ff_hot.

**Input noise 23 uVrms, dominated by PMOS flicker.** With 2 um2 input PMOS the LNA's input
noise at tt was 23 uVrms over 300 Hz to 5 kHz, 91 % of it PMOS flicker. Three attempts were
run on the LNA inside an ideal-bias block bench at tt (net current into x from a 0 V source in
the pseudo-resistor leg):

| attempt | input devices | noise uVrms | net into x at ff_hot |
|---|---|---|---|
| first cut | P 4u/0.5u, N 4u/2u | 23.0 | -0.23 pA |
| 1: area x16 at the same W/L | P 16u/2u ng=4, N 16u/8u ng=4 | 9.9 | -2.95 pA |
| 2: four P fingers, N trimmed to cancel at tt | P 16u/0.5u ng=4, N 12u/4u ng=3 | 12.9 | -0.48 pA |
| 3: as 2, plus a 1 um NMOS gate-leak trim | P 16u/0.5u ng=4, N 16u/2u ng=4 | 12.1 | -0.30 pA |

The third attempt is the design now. Below about 12 uVrms two floors meet: flicker power falls
as 1/area while gate current rises with area, and the shot noise of the total gate current
(about 1.8 uV2 per pA per side over the AP band) grows with it. With perfect cancellation the
estimate is about 9 uVrms at tt. The specification's 5 uVrms cannot be reached with thin-oxide
input devices on the summing node; it needs inputs without gate current, a larger Cin, or
chopping.

**Gain lost at ss_cold.** With 2 um2 input PMOS, 25 fA into x through about 10 TOhm at 0 C
lifted x 250 mV above out. The input PMOS then needed Vsg near 0.45 V and the tail fell out of
saturation (17.9 to 21.2 dB instead of 25.7 dB). The wider input PMOS of the third attempt runs
at a lower Vsg and keeps 25.9 dB.

**Common-mode loop margin 50 deg at ff_hot.** The CMFB diode node drove the gate of the 32 um2
controlled tail, about 200 fF in all; with about 4 uS from the diode its pole sat at 3.3 MHz,
only 1.7 times the 1.9 MHz common-mode crossover. Halving L of the diodes and the controlled
tail (4 to 2 um) cut the node to about 80 fF and moved the pole to about 4.5 times the
crossover: 67.7 deg at ff_hot, 72.9 deg at tt. L = 1 um gave 75.7 deg but more mismatch, and a
smaller controlled share of the tail halved the correction range, so both were left.

**Gate current of the input PMOS is source overlap, not channel.** With the inputs split from the
summing node, the lna bench at tt prints about 47 pA of gross gate current a side, almost all of
it the input PMOS's gate-source overlap component (400 um at Vsg 0.25 V, about 0.11 pA per um of
width); the channel part is under 3 pA. The current leaves through the PMOS gate's own bias
element, so the summing node carries only the follower gate and the reset switch (about 15 fA).
Its shot noise is referred through the coupling capacitor, so the PMOS gates have 48 units of
1 pF and the NMOS gates 16.

**Coupling divider lost to Miller capacitance.** On the first split-gate cut the PMOS input drains
straight into the output, and a block run at tt (not kept) showed the PMOS gate receiving only
-17.5 dB of the summing-node signal at 1 kHz: its overlap Cgd, multiplied by the stage gain, loads
the coupling capacitor. A dummy PMOS per gate, its source and drain on the opposite output, cancels
about 90 % of it; the NMOS gates see their cascode sources, which follow the outputs at about
1/35 (NMOS gm/gds near 35 in this kit), and get dummies on the opposite cascode source.

**Element noise above the gate's own shot noise.** The lna bench at tt showed the PMOS gate bias
element (1 um2 anti-parallel pair) contributing twice the gate current's shot noise, and the
NMOS-gate element, which carries under 1 pA in its linear region, five times the NMOS gate's shot
noise. The PMOS-gate pair is now 16 um2 and the coupling units were raised; the LNA noise fell
from 4.52 to 3.87 uVrms at tt. A narrower NMOS-gate pair (0.3/4 um) lost the Newton operating
point at tt and was put back.

**Summing-node leakage of an NMOS reset switch.** At ff_hot an NMOS reset switch on each summing
node leaked 0.14 pA into the substrate, and x sat 101 mV below its output. The switch is a PMOS
with its well on the output, whose junctions see no bias; with its gate at vdd the gate tunnelled
0.6 pA into x at ff_hot, so its inverter swings only up to the PMOS tail node.

**Lower band edge set by the PMOS gate path, not by the stack.** The lna bench prints f_low_hz
of 1.09 Hz at tt, 0.71 Hz at ss_cold and 22 Hz at ff_hot, while the replica sets the stacks to
about 0.23 Hz at tt. A block run at tt (not kept) showed why: below about 10 Hz the PMOS gate
receives the summing-node signal only through the follower (gain about 0.7, body effect) and the
divider of its bias element against its own tunnelling conductance (about 0.6), -7.8 dB at 1 Hz,
and with A0 beta near 20 the closed-loop gain follows. At ff_hot the gate current is 3.8 times
larger and the corner moves up with it. Not fixed yet: the fix needs a follower without body
effect and a larger A0 beta (NMOS gm/gds is only about 35 in this kit, so the NMOS side sets the
output resistance). Neutralising with cmim in place of the dummy transistors raised the edge to
4.6 Hz at ss_cold and 119 Hz at ff_hot in the lna bench, so the dummies stay.

**Open at ff_hot: noise.** The lna bench at ff_hot prints 177 pA of gross gate current a side
(3.9 times tt) and gate shot noise of 8.2 uVrms, against 2.96 uVrms at tt; each summing node sits
within 5 mV of its output and carries 0.37 pA from the follower gate and the reset switch. The
source-overlap current scales with the input PMOS width at a given Vsg, and forward body bias
(0.25 V, a block run not kept) cut it only to 0.63 times for 3 nA of well current, so the fix
left is a PMOS that carries less of the current than the NMOS, or larger coupling capacitors.

**Newton operating point depends on the netlist order.** The whole channel finds a Newton
operating point at all three corners in the lna bench, but moving two lines of lna_core.spice,
or replacing the neutralising dummies by cmim, lost it at one corner or another, and the decks
with method=gear reltol=1e-4 (ac, thd, tone, power) lose it at tt and ss_cold. Block runs (not
kept) found that the LNA converges with ideal pr_bias outputs, and that pr_bias and the bias
converge without the LNA; 64 small coupling units a gate also lost it, 4 large ones a side did
not. The cause inside the LNA is not found yet; the high-impedance gate and summing nodes
(1e-12 to 1e-11 S at ss_cold) are the suspects.
**Start-up bench without a result.** With method=gear reltol=1e-4 and abstol=1e-15 on the whole
deck, the startup bench at tt found no Newton operating point for its reference. With the default
tolerances for the operating point and the tight ones set only before the transient, the
reference is found, but the transient stops at 0.16 ms ('timestep too small' on the datum
source); with the tight tolerances throughout, an earlier netlist stopped at 1.03 ms, the release
of the hold, in the well diode of a summing node. Not fixed yet.

**Headroom of the input NMOS and the NMOS tail.** The lna bench prints Vds above the model's
Vdsat at the operating point: the input NMOS has 11 mV at tt and -26 mV at ff_hot (the input PMOS
28 mV there), and the NMOS tail -10 mV at ss_cold,
against 50 mV wanted with the output swing on top. The NMOS gate reference puts the tail near
0.18 V at every corner while the cascode reference tracks a different device, so the input NMOS
gets what is left at tt. Not fixed yet: the cascode reference should sit on a copy of the tail
node rather than on its own diode.

## PGA

**Fold nodes too low.** A plain weak diode biased the NMOS cascodes, the fold nodes sat at
64 mV and the sinks went to triode (A0 55 dB). A diode-on-triode stack now holds the fold nodes
near 0.19 V at every corner.

**A0 stuck near 55 dB.** Wide NMOS at about 50 nA showed an Early voltage of only about 1.4 V,
whatever their length. Narrow, long sinks and cascodes (0.3 um wide, 8 to 16 um long) at 50 nA
folds give 71 dB at tt. At ff_hot the cascodes are left with 140 mV against a Vdsat of 155 mV
(vcm 0.33 V) and A0 falls to 57 dB.

**Noise 59 uVrms.** 2 um2 inputs made the PGA's own input noise 59 uVrms. 8 um2 inputs and 50 nA
folds give 36 uVrms, 1.8 uVrms referred to the channel input.

**Gate-leak trim sized on the wrong figure.** NMOS gate current at Vgs 0.4 V is about
1.85 pA/um2 in these models, far above what a 1 um device at low Vgs suggested, so the trim
device is sized from each device's gate current at its own operating point.

**Second cut: what follows.** The entries below come from the redesign of the PGA as an
NMOS-input folded cascode on split gates. Channel figures name the bench and corner of
`signoff sim signoff/vierec.toml BENCH --corner tt,ss_cold,ff_hot -j 3` of 2026-12-23; the PGA
bench (`benches/pga.sp`) drives the PGA alone on the channel's bias. Single-device and
substitution runs are copies of the netlists, not kept, and are named so.

**Noise share 1.82 uVrms from the first cut's 8 um2 PMOS inputs.** The noise bench's per-device
summary (AP band, referred to the channel input) gave the first-cut PGA 1.82 (tt), 1.70 (ss_cold)
and 2.37 uVrms (ff_hot): each input PMOS 1.23 uV2 at tt, about 1.0 uV2 of it flicker, the fold
sources 0.22 and the sinks 0.15 uV2 a side. Single-device runs (not kept) at 200 nA with the drain
0.6 V above the source gave 0.26 pA gross gate current for an 8u/4u NMOS at tt and 2.5 pA at
ff_hot, against 6 and 30 pA for a 24u/4u PMOS at the same current; the NMOS also flickers about
2.5 times less per um2. Fix: 32 um2 NMOS inputs on split gates (8 pF coupling), 200 fF units, a
600 nA tail. The noise bench now gives 0.63 (tt), 0.58 (ss_cold) and 0.97 uVrms (ff_hot).

**Gate bias that drew current from the summing node.** An NMOS follower with its drain at vdd (the
split-gate branch's) tunnelled 0.18 pA into x at ff_hot through its drain overlap in a
single-device run (not kept), 180 mV across a 1 TOhm stack. Each gate now follows its x through a
PMOS follower, well on its source, drain on the input tail about 0.1 V from its gate: the PGA bench
prints 18 fA (tt) and 70 fA (ff_hot) into x, and the ac bench dx_pga 13.5, 7.8 and 13.8 mV. The
follower also lifts the gates to within about 0.3 V of the fold nodes, so the inputs' drain-overlap
current stays small.

**Output cm 109 mV under vcm: tail 15 % high.** The first NMOS-input cut (PGA bench, tt) sat with
its output cm at 0.49 V against vcm 0.60 V. Its 400 nA tail mirror gave 462 nA, its output at
0.51 V against 0.21 V on its diode (NMOS Early voltage about 1.4 V in this kit), so the output
branches got 19 of their 50 nA and the cmfb ran to one side. Fix: tail and reference from
self-cascode units (406 nA).

**Cm sense offset by the cmfb pair's gate current.** In the ac bench at tt the output cm sat 94 mV
under vcm_pga and the stacks 80 mV off (dx_pga 80 mV): a PMOS cmfb pair of 8 um2 drew 0.66 pA net
through the 0.15u/8u sense pairs, which put cm 56 mV above the outputs, while its twin on cmref,
whose drain sat elsewhere, drew none. Sense pairs of 0.3u/2u cured the offset but loaded the swing:
at ff_hot the PGA bench's outputs reached only 182 of 200 mV. Fix: an NMOS cmfb pair of 2 um2
(femtoamperes of gate current) on the bias block's 100 nA sink, controlling a 50 nA share of each
fold source, with 0.15u/8u sense pairs again: cm error -10, -11 and -17 mV (PGA bench).

**Gate-bias elements noisy at ff_hot.** With 0.15u/10u anti-parallel diode pairs the noise bench at
ff_hot gave a PGA share of 1.46 uVrms, 1.31 of its 2.13 uV2 from the four elements: at 70 C their
zero-bias leakage exceeds the 2.3 pA gate current, the drop across them was 11 mV, and both halves
conducted and added shot noise. Fix: 30 to 40 um elements (0.12 uV2 a pair at ff_hot at 40 um), and the gate
current's noise referred through a larger Cin Cc / (Cin + Cf + Cc) (200 fF units, 8 pF coupling).

**Newton operating point lost on the gate nodes.** With 80 um elements the PGA bench at ss_cold and
the thd bench at tt fell back to a transient operating point; in a copy of the PGA bench with
10 GOhm in place of each element pair, or with 40 or 20 um elements, Newton converged. At ss_cold an
80 um element carries 0.2 pA at 228 mV, about 7 pS. Four 2 pF coupling units a gate lost the ac
bench's LFP point at gmin/10 at ss_cold; two 4 pF units keep it. The margin is thin: giving the cm
sense pairs names of their own (two of them had shared a name with the range switches) lost the
ac bench's LFP point at ss_cold under every naming tried, and 30 um elements (or a 1200-finger
replica) brought it back. Fix: 30 um elements, two 4 pF units a gate; the noise share at ff_hot
is then 0.97 against 0.94 uVrms with 40 um.

**Output stack margins at ss_cold.** The PGA bench with a +-206 mV swing left the PMOS cascodes 25
and the NMOS cascodes 48 mV over vdss at ss_cold, with the sinks 92 mV over. Fix: 4u/16u fold
fingers, fold nodes a little higher, sink drains lower (triode 36 to 24 um), vcm_pga a few mV under
vdd/2. Least margins over the swing (tt / ss_cold / ff_hot, mV): fold sources 56 / 62 / 50, PMOS
cascodes 109 / 75 / 151, NMOS cascodes 104 / 51 / 125, sinks 52 / 57 / 57.

**PGA distortion at full-scale LFP from its stacks.** A copy of the PGA bench in LFP with +-100 mV a
side at 100 Hz (not kept) gave THD -68.1 (tt), -71.6 (ss_cold) and -63.8 dB (ff_hot) with a
1000-finger replica, against the -68 dB budget; with linear 320 GOhm resistors in place of the two
stacks it gave -83 dB at ff_hot. The stack gates sit at a fixed vg_pga, so the output swing moves
the output-side devices' Vsg and their current rectifies; less stack current beside Cf's lowers
it. A 2000-finger replica gave -76 (tt) and -72 dB (ff_hot) but lost the Newton operating point of
the ac and noise benches at ss_cold, 1600 fingers that of the noise bench there; a cascoded replica
copy left the ff_hot replica current where it was (382 against 413 pA). Fix: 1400 fingers: -71.9
(tt), -74.5 (ss_cold) and -67.8 dB (ff_hot), 0.2 dB short of the budget at ff_hot; the PGA's LFP
edge is then 0.061 / 0.050 / 0.245 Hz and its AP edge 0.49 / 0.39 / 1.97 Hz (PGA bench, tt /
ss_cold / ff_hot). The thd bench gives thd_lfp -65.9 dB at tt (-63.8 with 1000 fingers); at
ss_cold its operating point fails as it did with the first-cut PGA (reltol=1e-4: the same deck
with the default reltol converges, and 1 TOhm resistors in place of all four stacks do not help),
and at ff_hot the LNA's own -43.7 dB sets it.

**Open: start-up transient stops earlier.** The startup bench at tt, ss_cold and ff_hot stops with
'timestep too small' at 4.1 to 6.8 us into the supply ramp with this PGA; with the first-cut PGA,
pr_bias and levels it stopped at 0.19 ms (tt). Copies of the tt deck with the gate-bias elements
as 10 GOhm resistors (5.6 us), without the gate reset switches (6.8 us), with the first-cut
pr_bias (5.7 us), without the coupling or cm sense capacitors (5.7, 5.5 us), with the default
reltol (7.2 us) or a 0.1 us step (6.2 us) all stopped too; with the final netlist it stops at
6.0 us (tt). The cause is not found yet. The other reltol=1e-4 decks: tone gives 52.10 dB (tt) and
51.33 dB (ff_hot) and power 8.05 uW (tt); tone at ss_cold finds no operating point, as thd.

**Channel misses at ff_hot that are not the PGA's.** The ac bench at ff_hot gives gain_lfp 31.27 dB
and band_lfp_low 12.06 Hz; the lna bench prints the LNA's own lower edge at 22 Hz there, while the
PGA bench gives the PGA 7.95 dB and an LFP edge of 0.25 Hz at ff_hot.

## Simulation

**No Newton operating point for the whole channel.** Direct Newton, gmin stepping and source
stepping all failed on the whole channel, although each stage converged alone, and even when
every node was preset to the exact solution. The kit's cap_cmim carries a fixed 55 mOhm in
series with each unit, and 22 (LNA) or 28 (PGA) units sit on each summing node whose only DC
path is a TOhm pseudo-resistor. Eliminating the 18 S branches leaves a rounding error of up to
about 1e-13 S from each summing node to node 0, which at 0.4 V carries tens of femtoamps, as
much as the pseudo-resistor. The benches hold their ground `vss` below node 0 by about the
summing-node voltage (`benches/datum.inc`), so the error carries almost no current; the offset
follows the corners' supply, because the summing nodes sit near 0.50 V at ss_cold and 0.34 V at
ff_hot. Copies of the channel with 10 ohm or 1 kohm in place of 55 mOhm converged at tt, which
confirmed the cause; the netlists keep the kit's cap.

**Transient operating point left the summing nodes unsettled.** When Newton failed, ngspice
fell back to a transient operating point of 10 us, which left the summing nodes hundreds of
millivolts from their DC values and gave a false high-pass response. Every bench now fails
when its log shows that fallback (`python3 -m vierec.oplog`).

**Power-up hold too short.** With the stack gates released after 92 us, the LNA summing nodes
were still 65 mV below their outputs and then crept back with a time constant of seconds, so
the start-up criterion was never met. The gates at vss conduct only nanoamps into the 5.5 pF
of each summing node, which needs a few hundred microseconds. The hold now lasts about 1 ms at
tt (two 0.15/40 um PMOS in series charge four cmim units), and the channel settles in 1.10 ms.

**Start-up transient stopped at the release.** The transient stopped with 'timestep too small'
in a well diode at the moment of release with a 20 us step limit; a 5 us limit carries it
through at tt.

**A mismatch sample stalls.** One mismatch sample of the CMRR bench, whose Newton operating
point fails, stalled for more than 15 minutes in ngspice's transient operating point, also with
a 10 ns fallback window. The CMRR bench carries a 5 minute time-out, which ends such a sample as
a failed one.

**Measures on two-node dB expressions.** `meas ... vdb(outp,outn)` fails in ngspice; the
benches measure a vector made with `let gain = db(v(outp)-v(outn))`.

**Vectors renamed by `write`.** A vector made by `let name = v(node)` is written to the raw
file as `v(name)`, and one made from a current as `i(name)`; the post-processing names them so.

## Channel

**Spike gain lost under a large LFP in the AP range.** With a 100 Hz LFP under a 1.25 kHz spike
tone in the AP range at tt (`make overload`), the spike gain holds within 1 dB up to 1 mVpp of
LFP (about 1.8 mVpp interpolated), falls 1.5 dB at 2 mVpp and 7.5 dB at 8 mVpp. The PGA's
output common mode is 0.40 V, only 0.21 V above its fold nodes, so a downward swing of about
0.2 V puts its NMOS cascodes into triode. 8 mVpp at a gain of 400 is 3.2 Vpp differential,
more than one stage on 1.2 V can deliver, so the AP range must attenuate the LFP, for example
with the PGA's high-pass near the 300 Hz band edge. Not fixed yet.

## Signoff

**Kit diode refused in a leaf cell.** The sign-off tool's schematic check refused the kit's
well diode (`ddnwpsub`) inside `pseudores`, a leaf cell, although ngspice loads the kit's
diode library. The well-to-substrate diodes of the stacks sit in `lna.spice` and `pga.spice`
instead, one per well, so every bench simulates them.
