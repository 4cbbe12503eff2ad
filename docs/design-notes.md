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
of the hold, in the well diode of a summing node. On the netlist of 2026-12-23 the transient
stopped on the datum source's branch (`vdatum#branch`) at 0.19 ms at tt, 0.72 ms at ss_cold and
0.089 ms at ff_hot (`signoff sim signoff/vierec.toml startup --corner tt,ss_cold,ff_hot`), and at
5 to 7 us when vss was ramped to half a supply below node 0 with the supplies. The cause is
probably the convergence test on that branch: its current is nearly zero, so it must settle to
abstol (1e-15 A) while it sums every device current on vss. The datum is now a current into a
1 kOhm resistor, which has no branch: a 2 ms run at tt (not kept) passed the release of the hold
without a stop, in 8.5 minutes, and showed gate_lna rising to 0.81 V at 1.5 ms against 0.557 V
at the operating point, not settled at 2 ms. The whole 18 ms transient ran past the sign-off
tool's 30-minute time-out at every corner, so the bench now allows 75 minutes.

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

**Transient benches without an operating point at ss_cold.** The thd, tone, power and overload
decks set `reltol=1e-4` for the whole deck. With it the Newton operating point failed at ss_cold
(thd) and at tt and ss_cold (tone, power: AP range), and ngspice fell back to its transient
operating point. Setting 1e-4 with `option` only after the first `op` did not help: `tran`
solves its own operating point with the tolerance in force, and thd at ss_cold stopped the same
way ('Transient op failed'). The fix is the default reltol for the operating point and the
transient alike (`gmin=1e-15 method=gear itl1=2000`, as in the ac bench); the figures agree with
those of reltol 1e-4 wherever both ran (`signoff sim signoff/vierec.toml thd --corner
tt,ss_cold,ff_hot`, likewise tone and power, 2026-12-23): thd_lfp_db -66.957 against -66.949 at
tt and -41.291 against -41.301 at ff_hot, thd_lna_db -71.360 against -71.369 and -43.718 against
-43.729, gain_ap_db 50.958 against 50.957 and p_uw 11.593 against 11.593 at ff_hot.

## Channel

**Spike gain lost under a large LFP in the AP range.** With a 100 Hz LFP under a 1.25 kHz spike
tone in the AP range at tt (`make overload`), the spike gain holds within 1 dB up to 1 mVpp of
LFP (about 1.8 mVpp interpolated), falls 1.5 dB at 2 mVpp and 7.5 dB at 8 mVpp. The PGA's
output common mode is 0.40 V, only 0.21 V above its fold nodes, so a downward swing of about
0.2 V puts its NMOS cascodes into triode. 8 mVpp at a gain of 400 is 3.2 Vpp differential,
more than one stage on 1.2 V can deliver, so the AP range must attenuate the LFP, for example
with the PGA's high-pass near the 300 Hz band edge. Not fixed yet.

**Headroom short in six device groups.** The headroom bench (`make headroom`, 2026-12-23) takes
the least Vds - Vdsat of each group over the operating point, an AP tone sized for 200 mV per side
at the PGA output and an LFP tone sized for 60 mV per side at the LNA output (half the
differential excursion; the PGA compresses there, so the tone is rescaled until the swing is
reached). Six groups miss 50 mV (worst of the three analyses; at rest in brackets):

| group | tt | ss_cold | ff_hot |
|---|---|---|---|
| LNA input PMOS | 82.5 (148.5) | 150.9 (227.3) | -34.0 (28.0) |
| LNA input NMOS | 9.0 (11.2) | 136.4 (139.1) | -28.5 (-25.9) |
| LNA NMOS tail | 52.9 (52.9) | -9.6 (-9.6) | 15.4 (15.4) |
| PGA fold sinks | -34.3 (27.5) | 22.3 (32.1) | -85.8 (28.9) |
| PGA NMOS cascodes | -139.3 (79.8) | -55.2 (161.2) | -200.9 (-17.9) |
| PGA CMFB | 105.3 (325.5) | 34.7 (127.9) | 44.8 (247.2) |

The LNA misses are set at rest (the entry 'Headroom of the input NMOS and the NMOS tail' above
gives the cause); the PGA misses come with the swing: its output CM sits at 0.40 V at tt (see the
entry on the spike gain above), and 200 mV down puts the NMOS cascodes into triode, the fold nodes
fall with them, and the CMFB tail sources and sense devices lose 90 to 220 mV of Vds. Not fixed
yet: the PGA needs its output CM higher in its window or its fold nodes lower, and the LNA a
cascode reference that copies the tail node.

## Signoff

**Kit diode refused in a leaf cell.** The sign-off tool's schematic check refused the kit's
well diode (`ddnwpsub`) inside `pseudores`, a leaf cell, although ngspice loads the kit's
diode library. The well-to-substrate diodes of the stacks sit in `lna.spice` and `pga.spice`
instead, one per well, so every bench simulates them.
