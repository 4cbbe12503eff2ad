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

**Hold ends before a slow supply is up.** The delay is set by the bias current, not by the
supply. Channel transients with vdd and vdd_lna ramped together in 1 ms (AP range, 1 kHz 50 uVpp
differential tone through 100 kOhm per input, 2 pF per output; 2026-12-24, not kept): at ff_hot the
hold peaks at 0.39 V at 0.30 ms and ends there, the LNA summing nodes are 0.50 V from their outputs
at 20 ms and the AP gain over 15 to 20 ms is 28.9 dB; at tt the hold peaks at 0.84 V at 0.70 ms, and
at 6 ms the LNA summing node is 0.39 V off with 49.2 dB of gain. The summing nodes return only
through the stacks, over about a second. Those runs are not kept, so the cause stands as a guess
until a kept run shows it. Not fixed: the startup bench ramps the supply in 10 us, where the hold
outlasts the ramp, and start-up is claimed from that ramp only.

**Replica current floored at ff_hot.** A 54 pA copy made by 0.15 um devices of unequal width came
out at 0.94 nA at ff_hot. Rebuilt from equal 0.2 um fingers with the last pair 0.2u/40u, the LNA's
replica still read 381 pA at ff_hot against 96 pA at tt, and lna_f_low was 0.75 Hz (lna bench,
ff_hot, 2026-12-24 00:39 UTC). An operating-point print of every pr_bias device in a copy of that
deck (not kept) showed where the current came from: the diode xnl2 sat at Vgs = Vds = 15 mV and
carried 157 pA, while its saturated copy xnl3 at the same Vgs carried 459 pA; the sink reference
sat at 55 mV, and its one-finger copy gave 3.86 nA against 2.6 nA a finger. A device deck (not
kept) gave 310 pA for a 0.2u/40u NMOS at zero Vgs and 0.5 V at ff_hot, and still 65 pA for six
0.15u/40u in series, so no long NMOS of a practical size is off at 80 pA when hot: the diode works
in triode and its copy does not. Short devices have a higher threshold in this kit: eight 0.15u/0.13u
in series carried 16 pA at zero Vgs and needed 78 mV for 100 pA at ff_hot, sixteen carried 8 pA and
needed 107 mV. Fix: each 80 pA or 133 pA pair is two stacks of sixteen 0.2u/0.13u, the sink
reference and its copies are 40 um long (97 mV at ff_hot), and the followers are 4u/1u at 20 nA,
so that ql keeps the stack under it above 4 UT at ss_cold (ql 0.103 V against 0.07 V before; copy of
the lna deck, 02:17, not kept). Attempt 10 on lna_f_low, with the
start-up changes below and a boost switch that leaked: 1.00 Hz at ff_hot (next entry). Attempt 11:
i_replica_pa 78.8 / 66.8 / 77.5 and f_low_hz 0.146 / 0.196 / 0.284 at tt / ss_cold / ff_hot (lna
bench, 01:14 UTC), 0.292 at ff_hot_low and 0.223 at ff_passive_high (`signoff sim
sweeps/crossings.toml lna`, 01:33 UTC).

**Stack gates overshot after the hold (RC-4).** A copy of the startup deck at ss_cold with more
nodes saved (00:37 UTC, not kept) showed the replica node ql at vcm_lna (0.54 V) through the whole
hold: the clamp held vg_lna at vss, and the replica, its gate at vss, pulled ql up to its source. At
the release the follower lifted vg_lna to ql plus its own Vsg, 0.905 V at 2.5 ms against 0.42 V at
the operating point, and the 60 pA sink needed milliseconds to bring ql down; the replica's 10 pF
gate was slewed by the follower's 10 nA only. Fix: each replica loop runs on its own node (vgl,
vgp) behind an NMOS pass switch, and the clamp holds only the stack gates (0.2 pF) at vss. The
power-up winds the loop up as well, since vgl starts at vss, so during the hold a boost device
sinks about 0.5 nA more from ql and qp; vgl then settles about 60 mV below its final value within
0.5 ms at ss_cold, and after the release it rises without overshoot, since the replica's excess
current stays below what the 20 nA follower can follow (copy of the startup deck at ss_cold, 01:05,
not kept). Two failures on the way: with the clamps on hb, which falls slowly with dly, the pass
switch closed while the clamp still conducted and pulled vgl to 0.08 V (tt copy, 00:55), so the
clamps now take hold and the pass switches holdn, one inverter later; and the first boost, through
an NMOS switch, passed 0.48 nA into ql at ff_hot with the switch off at zero Vgs (replica 543 pA,
lna f_low 1.00 Hz; lna bench, ff_hot, 01:01), so each boost device now has its gate at vss and its
source at vdd when off.

**Summing-node reset without effect at ss_cold (RC-4).** The same ss_cold copy (00:37) showed the
LNA output at 0.03 to 0.045 V and x at 0.30 V through the hold, so the T-switch devices had about
0.3 V of Vsg (9 nS and 64 pS). The core was away from its operating point: the power-up had carried
the thick-oxide PMOS gates up to 0.3 V, their only DC path is their elements (0.4 pS a device at
ss_cold), and the starved PMOS let the NMOS side pull the outputs to vss. The switch itself is
adequate: one 0.3u/0.5u PMOS with its gate at vss and both ends at 0.54 V measured 142 kOhm at
ss_cold and 43 kOhm at ff_hot (device deck, not kept), so the T-switch is about 0.3 MOhm and its
time constant with about 100 pF on x near 30 us. Fix: an NMOS switch joins each PMOS gate to its
follower output during the hold (xrpp, xrpn). The gate must then take Cc times the follower's Vgs,
11 to 17 pC, through the follower sink alone (gpp fell from 0.43 to 0.20 V between 0.2 and 1.1 ms
at tt with its 10 nA; copy of 00:46), so during the hold a boost device adds 30 nA to each sink.
Its gate is passed by an NMOS: a PMOS pass at 0.25 V of Vsg did not conduct at ss_cold, and gpp was
still at 0.23 V after 1 ms (copy of 01:05). The cost is a common-mode step on both PMOS gates: the
boost and the gate reset end together, so the gates leave the hold about nUT ln 4 low and return
through their elements over seconds. At tt gpp was 0.139 V from 0.6 to 3 ms after the start
against 0.183 V at the operating point, and tp 43 mV low (copy of 01:34, not kept); the start-up
criteria do not see it.

**Hold timing.** With the pass switches and boosts the hold must cover the replica loops' recovery
from the power-up (about 0.5 ms at ss_cold) and the PMOS gates' slew (the LNA summing nodes are
within 50 mV from 0.25 ms at ss_cold); three time constants of the summing-node reset take under
0.1 ms. The delay capacitor is two cmim units (about 1 pF): the hold releases at 0.53, 0.98 and 0.26 ms at tt, ss_cold and ff_hot, and
the channel settles in 0.754 ms (tt) and 0.404 ms (ff_hot), with gain_after_start_db 51.98 and
51.90 dB (startup, 01:12 UTC).

**Start-up at ss_cold: the supply current settles 7 % away (closed since by the LNA core's NMOS-gate holding elements, LNA section; on the merged channel it settles at 0.98 ms, startup, ss_cold, 04:06 UTC).** After the release at ss_cold
the supply current settles at 5.76 uA against 5.39 uA at the operating point (limit 5 %) and stays
there to the end of the record (startup, ss_cold, 01:12 UTC); the other criteria settle by 1.43 ms,
the PGA's output common mode last. The cause is the operating point of the LNA's NMOS split gates:
the lna bench prints v_enp_mv -145.6 at ss_cold, each gate sitting 145 mV under its reference gnr
because its 0.12 pA of gate current flows through elements of about 0.8 pS. The reset puts each
gate at gnr, and with 32 pF the element would take about 40 s to let it down. An operating-point
copy with each NMOS gate joined to gnr (not kept, 01:08) gives an LNA supply current of 4.282 uA,
the value after the start (4.283 uA), against 3.906 uA with the elements. A reset cannot reproduce
an element's drop; NMOS-gate elements that keep the drop small at ss_cold (about 1.2 pS or more for
5 %, scaled from the 0.38 uA) would. The PGA's split gates show the same at a smaller scale (pga
bench gate_drop_mv -200 at ss_cold, 01:20), which is the guess, not measured, for the PGA's output
common mode staying 20 to 30 mV low until 1.43 ms.

**Attempts on the startup row.** Each run with `signoff sim signoff/vierec.toml startup` on
2026-12-24 (t_start_ms, or the criterion that did not settle within the 3 ms that the post reads):

| attempt | change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | as found (00:35) | gate_lna | gate_lna (x_lna 0.25 V off) | 1.92 ms (CI run of 2026-12-23 22:44 UTC) |
| 1 | PMOS gates reset to their followers (00:42) | not run | gate_lna (x_lna settled) | not run |
| 2 | replica loops behind pass switches, clamps on hb, loop and follower boosts (00:49, 00:55) | gate_lna (0.85 V) | gate_lna | not run |
| 3 | clamps on hold, pass switches on holdn (00:57 to 01:00) | 1.169 ms | supply | 0.558 ms |
| 4 | boosts off by gate and source; four delay units (01:03, 01:04) | 1.264 ms | supply | 0.688 ms |
| 5 | NMOS pass for the follower boost; two delay units (01:06 to 01:09) | 0.757 ms | supply | 0.402 ms |
| 6 | pass switches 0.15u/2u (01:12, kept) | 0.754 ms | supply (other criteria 1.43 ms) | 0.404 ms |

Attempts 2 and 3 still had the leaking loop boost ('Stack gates overshot after the hold'). The row
stays missed at ss_cold for the cause in 'Start-up at ss_cold', which lies outside the hold.

**Hold state at ss_cold without a Newton operating point.** With pass switches of 0.3u/0.5u the
dcstate bench at ss_cold found no Newton operating point from the held state (01:10 UTC). Removing
any one of the short stacks, the boosts or the pass switches, or changing one device's size
(boost devices 40 um long, the boost gate's pull-down 10 um long, the pass switches 0.15u/2u),
each converged (copies of the deck, not kept): the margin is numerical and thin, as in the
entries under Simulation. The pass switches are now 0.15u/2u, which also leak less into the held
gates, and dcstate converges at every corner (01:11 UTC).

**Mismatch samples without a Newton operating point (see also Channel, 'Mismatch samples of the merged channel').** With the start-up changes the cmrr
bench at tt (20 samples) lost the Newton operating point in samples 8, 12 and 16 (01:49 UTC); the
other 17 gave at worst 74.8 dB of CMRR, 10.7 mV of LNA output offset and 12.7 and 40.5 mV on the
LNA and PGA summing nodes. The CI run of 2026-12-23 22:44 UTC had converged in all 20, and the run of 22:07 UTC had lost sample 9.
Operating-point copies of the failing samples (not kept) converged or failed on changes that leave
the circuit's function alone: the previous pr_bias converged in all three, and so did stacks of
eight in place of sixteen; but with stacks of eight the whole cmrr run lost samples 1 and 5 (02:01)
and the ac bench lost tt (02:08), so the stacks stay sixteen long. In samples 1 and 5 one pass switch
resized from 0.15u/2u to 0.3u/0.5u converged sample 1 but not 5, the sink reference at 10 um sample
5 but not 1, and tying the boost devices off or the previous followers changed nothing. Each change
to the netlist also redraws the mismatch of every later instance. No kept run shows a cause in
pr_bias, whose every node has at least 2.4 nS (next entry); the sub-picosiemens nodes of the LNA
core (RC-5) are the guess.

**DC conductance of the pr_bias nodes.** A copy of the lna deck (not kept) with an AC current
source on each of the 81 nodes of pr_bias, driven one at a time at 1 uHz after the operating point,
gave each node's conductance to the rest of the circuit: the least is 2.4 nS (the stack diode's top
node nl2, ss_cold), against the 1 pS of the architecture's DC conditioning, at tt, ss_cold and
ff_hot (2026-12-24, 01:31 to 01:40 UTC). With the hold released every switch node is driven: the
boost gate and the clamped ports by conducting devices, dly by its charging device.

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

**Open at ff_hot: noise (first split-gate cut).** The lna bench at ff_hot printed 177 pA of gross gate current a side
(3.9 times tt) and gate shot noise of 8.2 uVrms, against 2.96 uVrms at tt; each summing node sits
within 5 mV of its output and carries 0.37 pA from the follower gate and the reset switch. The
source-overlap current scales with the input PMOS width at a given Vsg, and forward body bias
(0.25 V, a block run not kept) cut it only to 0.63 times for 3 nA of well current, so the fix
left is a PMOS that carries less of the current than the NMOS, or larger coupling capacitors.

**Newton operating point depends on the netlist order (found: cmim series resistor).** The
whole channel found a Newton operating point in one deck and lost it in a near-equal one (the ac
bench's LFP range at tt and every corner of ac, 2026-12-23). Operating-point-only copies of that
deck (not kept) converged at all three corners and in both ranges when the kit's cap_cmim series
resistor (55 mOhm on its top plate) was raised to 10 Ohm or 1 kOhm in a local copy of the model,
and failed with the kit's own. Each top plate on a summing node puts an 18 S branch on a node
whose only DC path is TOhm; 48 of them sum to about 870 S, and the solver's rounding when it
eliminates them is of the order of the stacks' own conductance. Every cmim unit on a summing node
now has its bottom plate (MINUS) there, so the 18 S branches sit on the driven side. With that
and the bench ground at mid-supply (Simulation, below) the ac bench converges at all three corners
(ac, 2026-12-23). With the bench ground at node 0 instead, three of the six operating points
(ac, both ranges, three corners) still failed, so a second cause remains on other TOhm nodes
(the split gates and the stacks' inner nodes are the guess; no kept run shows it).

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

**Headroom of the input NMOS and the NMOS tail.** The lna bench printed Vds above the model's
Vdsat at the operating point: the input NMOS had 11 mV at tt and -26 mV at ff_hot (the input PMOS
28 mV there), and the NMOS tail -10 mV at ss_cold, against 50 mV wanted with the output swing on
top. The NMOS gate reference put the tail near 0.18 V at every corner while the cascode reference
(a 1u/10u diode) tracked another device. The cascode reference now stands on a copy of the tail
(a stand-in diode like the gate reference's) with a cascode replica at about 60 times its current
density on it: input NMOS 67 / 166 / 13 mV and NMOS tail 64 / 29 / 50 mV at tt / ss_cold / ff_hot,
cascodes 145 / 64 / 222 mV (lna, 2026-12-23). Still short of 50 mV: the input NMOS and the input
PMOS (30 mV) at ff_hot, the NMOS tail at ss_cold; not yet with the output swing on top.

**Redesigned LNA at ff_hot: three attempts on noise and the lower band edge.** Per-device .noise
contributions (an lna deck with each source integrated over 300 Hz to 5 kHz at ff_hot, not kept;
the lna bench now prints the same split with the bias elements apart) gave 84.5 uV2 in all: the
PMOS-gate bias elements 30, the NMOS-gate elements 23, the input PMOS gate-current shot noise 14,
flicker 4.4. The NMOS-gate reset switches (0.15/0.5 um, off) showed 213 pS each at ff_hot against
49 pS for the element. Attempts, each run with the lna bench at tt, ss_cold and ff_hot
(2026-12-23; LNA noise over 300 Hz to 5 kHz, uVrms, and the LNA's f_low_hz):

| attempt | change | noise tt / ss_cold / ff_hot | f_low tt / ss_cold / ff_hot |
|---|---|---|---|
| 0 | split-gate first cut | 3.7 (about) / 2.65 / 9.14 | 0.99 / 0.70 / 22.1 |
| 1 | both gate elements weaker (PMOS 0.5/20, NMOS 0.15/20 um) | 3.57 / 2.63 / 6.68 | 3.43 / 1.07 / 20.3 |
| 2 | NMOS-gate reset switches 0.15/5 um only | 3.77 / 2.65 / 9.14 | 0.99 / 0.70 / 22.1 |
| 3 | as 2, NMOS-gate elements an anti-parallel pair of 0.15/20 um, PMOS-gate element kept | 3.74 / 2.66 / 7.89 | 1.16 / 0.64 / 20.3 |

Attempt 3 is kept (with the cascode reference above): the weak PMOS-gate element of attempt 1
raised the edge at tt fourfold. The lower edge at ff_hot is the PMOS gate path: below about 10 Hz
the gate follows the summing node only through the follower and its element, whose conductance
is the gate current over n UT whatever its size (about 3 nS at 110 pA), against the gate's own
tunnelling conductance to the tail node; an ac run of the lna deck at ff_hot (not kept) put the
PMOS gate at -16.5 dB and the NMOS gate at -14 dB of the summing node at 1 Hz. The element's noise
is the gate current's shot noise a second time (at tt its reverse current is about 1/40 of the
forward one), so what is left is less PMOS gate current, which scales with the PMOS width at a
given Vsg, or larger coupling capacitors. Channel figures of attempt 3: ap_noise 4.16 / 3.15 /
8.27 uVrms, band_lfp_low 0.85 / 0.52 / 8.66 Hz, gain_lfp 33.97 / 34.14 / 31.38 dB (noise and ac
benches, 2026-12-23).

**Redesigned LNA at ff_hot: attempts 4 to 8.** Each run with the lna bench at tt, ss_cold and
ff_hot (2026-12-23); channel figures of the kept netlist from the ac, noise and stab benches.

*Gate current is overlap current.* A sweep of single input PMOS at the LNA's operating point (a
device deck, not kept) gave a gross gate current (|igs| + |igd|) at 2.6 uA and ff_hot of 220 pA for
400u/1u, 220 pA for 400u/0.5u and 400u/0.25u, 108 pA for 200u/1u, 111 pA for 200u/2u and 54 pA
for 100u/1u: it goes with the width and hardly with Vsg or L. At tt, 48 pA (400u/1u) and 40 pA
(200u/2u). Attempt 4, input PMOS 200u/2u (same area): LNA noise 3.47 / 2.57 / 7.20 uVrms, f_low
0.51 / 0.39 / 7.35 Hz.

*Elements in series.* The PMOS-gate bias element's noise was 2.3 times the gate's own shot noise
at ff_hot, where its reverse current is no longer small. Two elements in series each carry the
gate current, so their noise and conductance are half of one. Attempt 5, two 2u/8u in series:
3.13 / 2.46 / 6.09 uVrms, f_low 1.42 / 0.38 / 7.31 Hz; their larger drop lifts the PMOS tail node,
whose margin fell to -29 mV at ss_cold; a wider PMOS tail (3u/4u fingers) brought it to -7 mV.

*What set the lower edge.* The stack devices conduct 15 pS each at tt and 28 to 35 pS at ff_hot
(operating-point print, not kept): the stacks alone put the edge near 0.3 Hz (tt) and 0.64 Hz
(ff_hot). An ac deck of the lna bench (not kept) showed the loop gain at 1 Hz falling to 43 dB
(tt) and 33 dB (ff_hot) from 55 and 51 dB at 100 Hz. Taking the PMOS neutralising dummies out
dropped it to 26 dB at tt: the input PMOS's gate-drain overlap tunnels to its own drain, the
output, and that conductance is negative feedback around the gate at low frequency; the dummies'
overlaps, on the opposite output, cancel it as far as their width matches. With dummies of 95,
100 and 105 % of the input's drain overlap the loop gain at 1 Hz was 47, 53 and 59 dB at tt (the
last above its midband value, a positive feedback), 36, 42 and 56 dB at ff_hot. 95 % is kept:
at 100 % a mismatch or corner shift could turn the gate loop regenerative. A T-switch for the
summing-node resets (its middle node held at vcm when open) moved the ff_hot edge from 9.55 to
8.99 Hz only; raising the NMOS-gate coupling to 48 pF moved the 1 Hz gain 1.4 dB. Attempt 6,
dummies at 95 %, the T-switch, the stack replica current at 0.6 times, 96 pF on each PMOS gate
and 32 pF on each NMOS gate: LNA noise 2.87 / 2.36 / 5.13 uVrms, f_low 0.72 / 0.25 / 3.97 Hz;
channel band_lfp_low 0.74 / 0.25 / 4.77 Hz and gain_lfp 34.09 / 34.17 / 33.62 dB (met).

*Coupling against Cin.* With the gate current referred through 1/Cin + 1/Cc, 144 pF on each PMOS
gate (attempt 7) gave 2.80 / 2.33 / 4.93 uVrms: the Cin term now dominates. Attempt 8, input
PMOS 150u/2u (300 um2, less gate current, more flicker): 2.84 / 2.44 / 4.81 uVrms, f_low 0.81 /
0.27 / 4.18 Hz. Kept. Channel (ac, noise, stab, 2026-12-23): ap_noise 3.39 / 3.00 / 5.32 uVrms,
with the first-cut PGA's share about 1.9 (tt) and 2.3 uVrms (ff_hot); gain_ap 51.95 / 52.02 /
51.49 dB, gain_lfp 34.06 / 34.14 / 33.64 dB, band_lfp_low 0.82 / 0.27 / 4.82 Hz, every phase
margin at or above 78 deg. The cost is area: 22 coupling units of 16 pF and 88 units of 1 pF,
about 0.29 mm2 of cmim plate in the LNA core against the plan's 0.12 mm2.

*Open.* The lna_f_low row (0.1 to 0.5 Hz) misses at tt (0.81 Hz) and ff_hot (4.18 Hz): the gate
paths, not the stacks. At the operating point the input NMOS has 13 mV above Vdsat at ff_hot and
the PMOS tail -10 mV at ss_cold: the PMOS gate bias follows the summing node (vdd/2) while the
PMOS tail needs a level from vdd, and a cascode reference on long devices (80u/4u cascodes,
tried) did not move the input NMOS margin at ff_hot.

**A mismatch sample latched the LNA's stack bias.** The cmrr bench at tt (20 samples,
2026-12-23) gave 82 to 92 dB in most samples, but sample 8 gave 28 dB with the LNA summing nodes
362 mV from their outputs: its operating point (a deck of that sample, not kept) had vcm_lna at
0.34 V instead of 0.60 V and vg_lna at vss. The cm reference was two 0.15u/20u diode PMOS, tens
of nanoamperes, and the replica of 500 stack devices, whose source is vcm_lna, pulled it down
once its gate sat at vss. With 1u/5u diodes (0.63 uA at tt, 1.28 uA at ff_hot, measured at the
operating point) sample 8 finds the released state; 0.5u/10u (0.17 uA) gave no Newton operating
point in that sample. Samples 3, 5, 11 and 17 still find no Newton operating point (first-cut PGA,
whose summing nodes sit up to 226 mV from their outputs in the other samples).

**A cascode reference on 1 um devices lost the ss_cold operating point.** Eight or twelve 0.3u/1u
in series in place of the 0.3u/12u cascode replica, so that its threshold follows the 1 um
cascodes, raised the input NMOS margin at ff_hot from 13 to 19 or 40 mV (lna, 2026-12-23), but
the lna bench then found no Newton operating point at ss_cold; put back.

**LNA distortion at ff_hot.** The thd bench with the default reltol (2026-12-23) gave lna_thd
-85.9 / -82.3 / -58.1 dB and lfp_thd -72.3 / -80.0 / -47.7 dB at tt / ss_cold / ff_hot: at ff_hot
the input NMOS has 13 mV above Vdsat at rest, so the +-40 mV of signal per side takes it into
triode. The channel figure at ff_hot also carries the first-cut PGA.

**Thick-oxide input PMOS: attempt 9 on noise at ff_hot, the lower band edge and the PMOS headroom.**
The drawn core must hold under the kit DRC deck's recommended total MIM area (MIM.gR, 174,800 um2),
and the 144 pF on each PMOS gate (22 units of 16 pF with Cin and Cf: 319,931 um2) did not. With the
coupling cut to 64 pF a PMOS gate and 16 pF an NMOS gate, the lna bench (2026-12-23) gave 3.03 /
2.52 / 5.64 uVrms at tt / ss_cold / ff_hot; at ff_hot a per-device split of its .noise run (deck not
kept) gave 31.8 uV2 in all: the PMOS-gate elements 9.4, the input PMOS gate-current shot noise 7.7,
PMOS flicker 3.3. An input PMOS of 75u/4u (same area, narrower) raised the gross gate current at
ff_hot from 122 to 153 pA (channel part at the larger Vsg), so narrowing the thin-oxide device does
not help. Single-device runs (not kept) at 2.5 uA, 150u/2u: the thin-oxide PMOS drew 20 pA of gate
current at tt with 0.6 V across it, the thick-oxide sg13_hv_pmos below 1e-17 A at every corner, and
its input-referred noise was 3.3e-7 V/rtHz at 10 Hz (thin: 4.2e-7) and 3.1e-8 at 10 kHz (thin:
2.8e-8). The thick-oxide NMOS flickers twice as much as the thin one (4.4e-7 against 2.2e-7 at
10 Hz, 400u/0.5u), so the NMOS inputs stay thin-oxide. Fix: thick-oxide input PMOS (75u/4u, whose
Vsg of 0.71 / 0.79 / 0.61 V tracks that of a thick-oxide NMOS follower, 40u/0.5u at 10 nA: 0.45 /
0.54 / 0.34 V, so the tail node sits 0.26 V above x at every corner), followers of that kind (no
gate current into x), a two-device pseudo-resistor as each PMOS gate's element, its gate at the
stack gate shifted by an equal follower, and 32 pF on each gate. lna bench of the whole run of
22:07 UTC: LNA noise 2.07 / 1.95 / 3.10 uVrms (flicker 1.65 / 1.51 / 1.80, gate shot 0.69 / 0.66 /
1.09, elements 0.19 / 0.10 / 1.49), f_low 0.18 / 0.20 / 0.75 Hz, input PMOS margin 152 / 162 / 109 mV
and PMOS tail 194 / 137 / 262 mV at rest. The total cmim is then 88 units of 1 pF and four of 32 pF,
about 143,000 um2 of plate before dummies. Channel, same run: ap_noise 2.20 / 2.07 / 3.24 uVrms,
lna_thd -84.4 / -77.7 / -75.7 dB, NEF 2.69 at tt. The lower edge at ff_hot (0.75 Hz) is now the
stacks' own: the replica current reads 381 pA there against 96 pA at tt (lna bench), see 'Replica
current floored at ff_hot'.

**Newton operating point with floating PMOS gates.** The thick-oxide gates have no DC path but
their elements (0.4 pS a device at ss_cold, 41 pS at ff_hot). Operating-point copies of the
channel's decks (not kept; each ran only the first operating point) were run on candidate netlists:
thick-oxide PMOS dummies on the gates, or a 12 fF cmim from each gate to the opposite output (either
plate on the gate), lost ss_cold in the ac bench, so the PMOS gates have no neutralisation (their
12.8 fF gate-drain overlap against 32 pF); with the coupling units' top plates (the kit's 55 mOhm
series branch) on the gates the lna bench failed at ss_cold and ff_hot; with two 16 pF units a gate,
top plates on the summing node, 3 of 20 cmrr samples and the stab bench (LFP, ff_hot) failed;
gmin=1e-14, klu, pivrel=0.1, itl1=10000, srcsteps or gminsteps each moved the failures to other
decks. One 32 pF unit a gate with its top plate on the summing node for the PMOS gates and on the
gate for the NMOS gates (which tunnel, so they have a DC path) converged in all 36 decks tried;
a whole run (21:53 UTC) then lost one cmrr sample (9), whose first operating point converged in a
copy with two-device elements in place of four, as did 26 other decks. With two-device elements
in the netlist the whole run of 22:07 UTC still lost sample 9 (same devices, other instance and node
names than in the copy), so the convergence of a sample depends on the netlist's order and names;
that run listed the row with the other 19 samples' figures (RP-4). Without the core's four
estimated 10 fF wire loads, which left the schematic when the core was drawn, every one of the 20
samples converged in the CI run of 22:44 UTC (74.3 dB worst, LNA offset 9.9 mV worst). Kept: one
32 pF unit a gate, two-device elements.

**The gate followers' sinks at ss_cold (first thick-oxide cut; see the entries below).** The headroom bench at ss_cold (run of 22:07 UTC) puts
the follower sinks xnfp/xnfn 26 mV and xnfg 92 mV below saturation (Vds - Vdsat): x sits at 0.54 V above vss
and the thick-oxide follower takes 0.54 V of it, and vg_lna (0.42 V) lies below the follower's Vgs,
so vgg sits on vss. The PMOS-gate elements then conduct 0.4 pS a device against 10.7 pS for a
stack device (operating-point print of the lna deck at ss_cold, not kept). Not fixed yet: a follower of lower
Vgs at ss_cold needs a PMOS of higher Vsg to keep the tail node where it is.
Sinks of one finger (3.3 nA, so a lower follower Vgs) lost the Newton operating point of the ac,
thd and headroom benches at ff_hot in a whole run (22:23 UTC) and were put back.

**DC conductance of every node (RC-5).** Measured on 2026-12-24 at the operating point of the headroom
bench, which carries the ac bench's circuit and sources, in each range (`signoff sim signoff/vierec.toml
headroom`, 00:36 UTC at tt and ss_cold, 00:39 UTC at ff_hot). Each MOS's gds, gm, gmb and junction
conductances, each well diode's conductance and each rppd's were read at the operating point and summed
per node (drain gds, source gm + gds + gmb, bulk the junctions), with the nodes of the kit's cmim series
resistor joined. Gate tunnelling is not counted, so every figure is a lower bound. ngspice's `mdump` was
tried first and is not usable here: after `op` its matrix holds only the linear elements, because the
kit's OSDI devices do not load it in the small-signal pass. The reduction script was run outside the
project and is not kept; the lna bench prints the conductance of the core's own high-impedance nodes
(`g_*_ps`) at every corner. Nodes below 10 pS (pS; both ranges agree within 1 %; every other node of
the channel, pr_bias and bias included, lies above 10 pS at every corner):

| node | devices on it | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LNA nmos split gates gnp, gnn | xenp, xenq (xenn, xenr), xrnp (xrnn), xmnp (xmnn) gate, xzq (xzr) | 0.87 | 0.019 | above 10 |
| LNA pmos split gates gpp, gpn | xgpa (xgna), thick-oxide gate of xmpp (xmpn) | 7.5 | 0.75 | above 10 |
| LNA element middle nodes mgp, mgn | xgpa, xgpb (xgna, xgnb) | above 10 | 1.55 | above 10 |
| PGA split gates gp, gn | xgpa, xgpb, xrgp (xgna, xgnb, xrgn), xmp (xmn) gate | 0.21 | 0.029 | above 10 |
| PGA cm sense nodes cm, cmref | xman, xmap, xmbn, xmbp; xmar, xmbr, xmcr, xmdr | 5.7 | 0.09 | above 10 |
| PGA summing nodes and stack inner nodes | pseudores xa1 to xb1 | 3.3 to 7.6 | 1.8 to 4.0 | above 10 |

The same runs showed what the weak LNA elements did to the bias: the nmos gate current (0.12 pA at
ss_cold, 4.7 pA at ff_hot) dropped 146 mV across the diode pairs at ss_cold (gnp 0.311 V against gnr
0.457 V) and 40 mV the other way at ff_hot, which moved the nmos tail node and the input nmos drain:
that is the cause of the headroom_lna_tail_n (ss_cold) and headroom_lna_in_n (ff_hot) misses. At
ss_cold the pmos-gate elements sat at 0.039 V of Vsg, because vgg (vg_lna less a follower's Vgs) sat on
vss. With the fixes below every node of the LNA holds at least 8 pS at every corner and in both ranges
(the same survey on the headroom runs of 01:37 UTC; lowest the summing nodes, 8.05 pS at ss_cold). The
lna bench of 01:37 UTC prints g_gnp_ps 66.9 / 33.1 / 331, g_gpp_ps 685 / 651 / 2602 (the first device of
a chain of sixteen) and g_stack_min_ps 9.8 / 8.0 / 15.5 at tt / ss_cold / ff_hot. What stays below 1 pS
lies in the PGA: its split gates gp, gn (0.21 pS at tt, 0.029 pS at ss_cold) and its cm sense nodes cm,
cmref (0.09 pS at ss_cold). The script counted only gds at a drain and no gm at a diode-connected device's
gate, so its figures are lower bounds that can read far low: for the PGA's split gates the kept survey
(`make conductance`, PGA section) gives 7.2 pS at ss_cold, and only cm and cmref were below 1 pS.

**Split-gate elements that hold at every corner.** The elements must conduct at least 1 pS at ss_cold,
and their noise, which at 300 Hz to 5 kHz grows with their conductance over the coupling capacitance
squared, must stay small at ff_hot. Attempts (headroom and lna benches, 2026-12-24):

| attempt | change | element conductance tt / ss_cold / ff_hot | result |
|---|---|---|---|
| 1 | nmos gates: an nmos element at the Vgs of a 60u/5u replica diode at 20 nA (00:42) | 0.21 nS at ss_cold, 11 nS at ff_hot | the replica sits at 2 mV of Vgs at ff_hot and is not saturated |
| 2 | elements and replicas of equal 0.15u/20u fingers; pmos replica diode on gnr for the nmos gates, nmos replica in a follower loop for the pmos gates (00:48) | 0.54 / 0.54 / 1.16 nS and 0.72 / 1.0 / 1.3 nS | the replica's sink below gnr (0.16 V at ff_hot) leaves saturation; LNA noise 3.17 / 2.42 / 8.77 uVrms, elements 2.40 / 1.34 / 8.31 (lna, 00:56) |
| 3 | pmos-gate elements a 29th of the replica through a follower at 29 times the current density (00:59) | 21 / 50 / 57 pS | the third follower's sink leaves saturation at tt |
| 4 | pmos gates: sixteen replica-held nmos elements in series; nmos gates: the diode pair plus a 0.15u/20u pmos with its gate on tn (01:04) | chain about 42 / 38 / 140 pS; nmos gate 32 / 8.1 / 211 pS | LNA noise 2.24 / 2.12 / 3.38 uVrms (lna, 01:08); mains_cmrr 59.3 dB worst and sample 7 without a Newton operating point (cmrr, 01:15) |
| 5 (kept) | as 4, the nmos-gate pmos on tr and 0.6u/80u, no hold pull-up on the replica (01:35) | chain about 43 / 41 / 140 pS; nmos gate 67 / 33 / 331 pS | every cmrr sample converges, 69.9 dB worst (cmrr, 01:35); LNA noise 2.32 / 2.17 / 3.65 uVrms (lna, 01:37) |

gnr - tr follows the nmos threshold, so the pmos on tr conducts about 8 pS at ss_cold, where the diode
pair fails, and little more than the pair at ff_hot. At tt its conductance is still 30 times the
pair's, and what matters for the mains row is its mismatch: an element of conductance G against the
32 pF coupling unit (10 nS at 50 Hz) passes the summing node's common mode to its gate with an error
of G / 10 nS, and the two sides' difference of that error is a differential input. A mismatch-sample
copy of the cmrr deck (sample 10, not kept) gave 56.5 dB with the 0.15u/20u device, 87.2 dB without it
and 71.7 dB at 0.6u/80u (same W/L, 16 times the area). With attempt 4 sample 7 of the cmrr bench fell
back to a transient operating point, as did copies with the replica loop's current or the tail
references changed; copies without the hold pull-up on vgf (xhgf, 0.3u/0.5u from holdb) or with a
diode-connected replica converged, so the pull-up was removed. The pmos gates now settle through
their elements only, which at about 40 pS on 32 pF takes about a second; the start-up row was not run. The pull-up came back later for the start-up, with the merged channel's operating points checked
(Channel, 'The merged channel lost its ff_hot operating point').
The nmos elements of the pmos-gate chains leak to the substrate: at ff_hot gpp sits 11 mV below its
follower (lna, 01:37 UTC). A 0.6u/160u holding element (half the conductance) lost the Newton operating
point of cmrr sample 15 (01:44 UTC) and was put back: the margin of the operating point to the netlist is
still thin. The noise split of the lna bench (01:37 UTC) is flicker 1.73 / 1.70 / 1.82, gate shot 0.68 /
0.64 / 1.08, elements 0.96 / 0.63 / 2.67 (pmos gates 0.39 / 0.33 / 0.86, nmos gates 0.88 / 0.54 / 2.53)
uVrms at tt / ss_cold / ff_hot, against 2.07 / 1.95 / 3.10 uVrms in all before (elements 0.19 / 0.10 /
1.49; lna, 00:41 UTC). At ff_hot the nmos gates' elements carry their gate current forward, so their
noise stays near that current's shot noise; the LFP dynamic range (stretch) falls to 50.4 / 54.0 / 41.5
dB (noise, 01:36 UTC), since the elements' corners now lie near 0.3 to 2 Hz.

**Headroom of the nmos half.** The tail stand-in diode (xntr) put the tail node tn at a diode's Vgs,
0.254 V at ss_cold and 0.126 V at ff_hot, while the tail's Vdsat rises with temperature (0.102 to
0.130 V), and the cascode reference followed a second stand-in (headroom probe of the netlist of 00:48,
operating-point prints not kept). With the gate elements fixed the headroom bench gave tail_n 150 / 85 /
25 and casc_n -18 / 82 / 167 mV at ss_cold / tt / ff_hot (00:48, 00:50 UTC). Fix: xntr takes its gate
from gnr (a self-cascode with xngr), so tr is UT ln(1 + K) and rises with temperature, and the cascode
replica stands on tr. Its length and the replica's were set on operating-point copies of the headroom
deck at the three corners (not kept); 0.3u/4u at tt and 0.3u/14u for the replica converged on other
states (a transient operating point, and one with vg_lna on vss), 0.3u/3u with 0.3u/15u did not
(headroom, 00:55 UTC: every nmos row met). The kept pair is 0.3u/3.5u and 0.3u/18u. A cascode reference
on a node of its own (kb, from a second self-cascode device) or on tn converged in the cmrr sample that
attempt 4 lost, but put the cascodes 157 mV below saturation at ff_hot or left the tail short at ss_cold
(operating-point copies, 01:25 to 01:33 UTC, not kept). The
input nmos then drew 10 pA of gate-drain overlap current at ff_hot (lna, 00:56 UTC), which dropped
46 mV across the kept gate elements (headroom, 00:59 UTC); at 200u/1u (same area) it draws 2.2 pA. Headroom bench of the kept
netlist (01:37 UTC), least Vds - Vdsat at rest and at 60 mV of swing, mV:

| group | ss_cold | tt | ff_hot |
|---|---|---|---|
| input pmos | 131.7 | 120.1 | 67.3 |
| input nmos | 61.5 | 70.8 | 68.5 |
| nmos cascodes | 73.6 | 89.2 | 69.1 |
| pmos tail | 103.9 | 153.1 | 232.9 |
| nmos tail | 62.8 | 59.1 | 78.0 |
| cmfb | 114.0 | 199.0 | 279.4 |
| bias | -5.4 | 106.6 | 155.2 |

The input pmos row at ff_hot (47.3 mV before) was met by the followers below: at twice the width and
two thirds of the current their Vgs falls, fop and with it the tail node rise, and so does the input
pmos's Vsd.

Channel figures of the kept netlist (`signoff sim` at tt, ss_cold and ff_hot, 01:36 to 01:41 UTC; cmrr
01:35 UTC): ap_noise 2.43 / 2.27 / 3.77 uVrms, gain_ap 52.06 / 52.09 / 51.99 dB, gain_lfp 34.06 / 34.09 /
33.98 dB, band_lfp_low 0.22 / 0.18 / 0.82 Hz, lna_f_low 0.199 / 0.165 / 0.736 Hz, lfp_thd -69.6 / -71.2 /
-65.5 dB, lna_thd -83.4 / -82.0 / -77.8 dB, phase margins at least 80 deg, power 9.03 uW at tt; mains_cmrr
69.9 dB, LNA output offset 11.4 mV and summing-node drops 7.2 mV (LNA) and 44.8 mV (PGA) worst of 20
samples, every sample a Newton operating point. The NEF (stretch) is 3.04 at tt against 2.69 before (lna,
01:53 UTC): the LNA noise at tt rose from 2.07 to 2.32 uVrms, 0.88 uVrms of it from the nmos gates'
elements, and the replica references add about 0.1 uA to the LNA's supply current.

**Open: the follower sinks at ss_cold (headroom_lna_bias).** At ss_cold the summing nodes sit at half
the supply, 0.54 V, and the thick-oxide input pmos needs 0.77 V of Vsg. The pmos tail needs tp at most
1.08 - 0.113 - 0.05 = 0.917 V and the follower sinks need fop at least 0.098 + 0.05 = 0.148 V, so the
input pmos may take at most 0.769 V between them: there is no margin for both. Attempts (headroom
bench at ss_cold): the first thick-oxide cut, -91.9 mV (22:44 UTC CI run); the elements of attempt 4
above, which took vgg off vss, -29.8 mV (01:02 UTC); followers of twice the width at two thirds of the
current, -3.8 mV (01:04 UTC), kept (-5.4 mV with the final elements, 01:37 UTC); four times the width
at a third of the current (an operating-point copy of the 01:04 deck, not kept) gave the sinks 30 mV at
rest and left the pmos tail 72 mV. The row stays missed at -5.4 mV. It needs the LNA's cm reference above half the supply at ss_cold or an input pmos
of lower Vsg, which the ff_hot input-pmos headroom then limits.

**Coupling units and the core's cmim.** The core holds 88 units of 1 pF, four coupling units of 32 pF
and one 1 pF unit for the replica loop: about 144,000 um2 of plate against the plan's 0.1 mm2. Copies of
the lna deck of 01:37 UTC (not kept) measured what smaller coupling units cost: with 16 pF on each pmos
gate the LNA noise was 2.36 / 3.74 uVrms at tt / ff_hot (2.32 / 3.65 with 32 pF; pmos-gate elements 0.51 /
1.11 against 0.39 / 0.86 uVrms), and with all four units at 15 pF 2.62 / 5.02 uVrms (nmos-gate elements
1.36 / 3.92, gate shot 0.77 / 1.52). The nmos gates' units carry their gate current's shot noise and
their elements' noise, which both grow as the unit shrinks, so they cannot shrink. A netlist with 16 pF
on the pmos gates (122,900 um2) passed the cmrr bench (20 samples, 69.9 dB worst, 01:48 UTC) and the
noise row (3.86 uVrms at ff_hot), but raised the LNA's lower edge at ff_hot to 0.763 Hz against
0.746 Hz before (lna, 01:49 UTC), so the 32 pF units were kept.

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

**CM sense nodes held by 0.17 pS at ss_cold (RC-5).** The node survey (`python3 -m vierec.conductance`,
at the ac bench's operating point in both ranges, 2026-12-24: tt 01:58 UTC, ss_cold and ff_hot 02:01
UTC) found two PGA nodes under 1 pS, cm at 0.171 pS and cmref at 0.197 pS at ss_cold (5.77 and 5.74 pS
at tt, above 10 pS at ff_hot), in both ranges. Each was held only by two zero-bias 0.15u/8u diode pairs
(0.068 pS for a device's gm and gds, 0.018 pS for its twin), since the cmfb pair's gate draws femtoamperes.
A zero-bias pair's conductance spreads by about 5000 from ss_cold to ff_hot (0.049 / 2.8 / 258 pS at
ss_cold / tt / ff_hot for 0.15u/8u, 3.3 / 93 / 3400 pS for 1u/2u; single-pair deck at 0.55 V, not kept),
so a wider pair that holds 1 pS cold would load the swing hot: at 100 mV a 1u/2u pair passes 1.4 nA at
ff_hot against 106 pA for 0.15u/8u. The weak sense also set the output cm at ss_cold: the cmfb pair's
gate currents (4.9 and 6.1 fA) dropped 32 mV across the cm sense and 38 mV across the reference's
(operating-point print of a copy of the ac deck at ss_cold, not kept), and their difference left the
output cm 10.9 mV under vcm_pga (pga bench, 02:12 UTC).

Fix (one attempt): each output reaches cm through two 1u/2u pairs in series, and vcm reaches cmref
through two such strings, so each pair sees half of the output's swing. The survey (`make conductance`,
02:10 to 02:11 UTC) gives cm 6.70 pS, cmref 6.69 pS and the strings' middle nodes 6.69 pS at ss_cold,
in both ranges. No PGA or channel node is below 2.2 pS at any corner; the least are the PGA's summing
nodes (2.20 / 4.28 / 13.2 pS at ss_cold / tt / ff_hot), held by one stack device each. The same sense
drops 1.7 and 2.0 mV, and the output cm error at ss_cold falls to 5.6 mV. Figures of the same benches
on the netlist before the change (ac 01:58 and 02:01 UTC, the others 02:12 to 02:21 UTC) and after it
(02:04 to 02:08 UTC), each at tt / ss_cold / ff_hot:

| figure | before | after |
|---|---|---|
| gain_ap_db (ac) | 52.064 / 52.087 / 51.987 | 52.063 / 52.087 / 51.943 |
| gain_lfp_db (ac) | 34.060 / 34.092 / 33.979 | 34.060 / 34.092 / 33.974 |
| f_low_ap_hz, f_low_lfp_hz (ac) | 0.556 / 0.449 / 2.29, 0.218 / 0.178 / 0.823 | 0.575 / 0.528 / 2.32, 0.219 / 0.184 / 0.827 |
| f_high_ap_hz, f_high_lfp_hz (ac) | 12811 / 11492 / 14426, 25891 / 22582 / 30228 | 12811 / 11487 / 14479, 25890 / 22580 / 30233 |
| dx_pga_p_mv (ac) | 13.54 / 7.79 / 13.81 | 12.82 / 7.27 / 13.72 |
| f_low_gmin_shift_pct (ac) | 0.093 / 0.132 / 0.035 | 0.087 / 0.103 / 0.037 |
| in_ap_uvrms, in_ap_pga_uvrms (noise) | 2.428 / 2.275 / 3.774, 0.634 / 0.587 / 0.898 | 2.428 / 2.275 / 3.774, 0.634 / 0.587 / 0.898 |
| thd_lfp_db (thd) | -69.60 / -71.24 / -65.54 | -69.45 / -67.19 / -65.52 |
| pm_pga_dm_deg, LFP and AP (stab) | 92.8, 93.3 / 93.1, 93.8 / 92.5, 92.8 | 92.8, 93.3 / 93.1, 93.8 / 92.5, 93.1 |
| pm_pga_cm_deg, LFP and AP (stab) | 84.3, 80.4 / 84.6, 80.5 / 83.8, 80.1 | 84.2, 80.3 / 84.7, 80.6 / 82.6, 79.2 |
| gain_ap_db (tone) | 52.076 / 52.102 / 51.994 | 52.074 / 52.102 / 51.949 |
| cm_error_mv, swing_mv (pga) | -10.3, 205.9 / -10.9, 205.6 / -17.4, 200.6 | -9.0, 206.2 / -5.6, 206.1 / -17.2, 202.0 |
| PGA lfp edge (pga) | 0.061 / 0.050 / 0.245 Hz | 0.063 / 0.061 / 0.246 Hz |

The cmrr bench (20 samples at tt, 02:08 to 02:10 UTC, every sample a Newton operating point) gives
mains_cmrr 70.5 dB, LNA output offset 11.3 mV and PGA summing-node drop 40.2 mV worst, against 69.9 dB,
11.4 mV and 44.8 mV before (01:35 UTC). The headroom bench (02:11 to 02:12 UTC) misses only the rows
that were missed before, with the same figures (lna_bias -5.4 mV, pga_tail -16.2 mV, pga_casc_p 45.8 mV);
pga_casc_n is 59.9 mV at ss_cold. The reversed-order run (`make reversed`, 02:27 to 02:29 UTC) finds a Newton
operating point at every corner on both orders, with equal figures, and the ac bench over 20 mismatch
samples at tt (`sweeps/mismatch.toml`, 02:26 to 02:30 UTC) finds one in every sample. Over the same 20
samples the thd bench gives thd_lfp -61.3 dB worst (sample 13; 02:31 to 02:36 UTC), against -62.5 dB
for the same sample before the change (02:38 to 02:42 UTC), every sample a Newton operating point.

Two figures moved. The AP gain at ff_hot lost 0.045 dB: there each string loads its output with about
1.7 nS. The LFP THD at ss_cold rose from -71.2 to -67.2 dB, all of it in the third harmonic (-71.3 to
-67.2 dB of the fundamental; tt and ff_hot within 0.2 dB). With the sense's offset gone the output cm at
ss_cold sits 5.3 mV higher against the fixed vg_pga, which raises the PGA stacks' conductance (the PGA's
LFP edge 0.050 to 0.061 Hz, dx_pga 7.8 to 7.3 mV), and the stacks set the PGA's distortion (entry 'PGA
distortion at full-scale LFP from its stacks' above). That this is the whole cause of the 4 dB is not
shown by a kept run. The row stays met by 12 dB; the channel's -67.2 dB at ss_cold lies 0.8 dB above the
PGA's own budget of -68 dB, with the LNA at -82 dB.

**Split gates gp, gn (RC-5): no change.** The survey puts gp and gn at 7.29 pS at ss_cold and above 10 pS
at tt and ff_hot (02:10 to 02:11 UTC; 7.20 and 22.5 pS at ss_cold and tt before the change), both ranges. Nearly all of it is the gm of xgpa (xgna), the
element that runs forward with the input's gate current (0.21 pA at ss_cold, pga bench): a
diode-connected device holds its node with gm + gds, 7.27 pS here. The earlier figures of 0.21 and 0.029
pS (entry 'DC conductance of every node' in the LNA section) counted only each device's gds at its drain
and nothing at its gate, so they missed that gm; the same reduction run on the kept operating-point print
of the ac bench at ss_cold (02:01 UTC) gives 0.029 pS again. An injection of 10 fA into gp in a copy of
that deck (not kept) moved it by 0.61 mV, 16.4 pS seen from the node. The elements stay as they are.

## Simulation

**No Newton operating point for the whole channel.** On the first channel the ac, tone and
startup benches found no Newton operating point at ss_cold with `.option method=gear
reltol=1e-4`; with `itl1=2000` the ac bench converged at every corner (ac, 2026-12-23: 52.05 dB AP
and 34.16 dB LFP at ss_cold). The benches hold their ground `vss` below node 0
(`benches/datum.inc`): without that offset the first channel's ac bench found no Newton operating
point at tt, ss_cold or ff_hot, also with itl1=2000 and pivtol=1e-20, gminsteps=0, srcsteps=0,
noopiter or itl1=10000. On the redesigned channel the cmim plates were found to be one cause
(LNA, 'Newton operating point depends on the netlist order'): with bottom plates on the summing
nodes and node 0 at mid-supply, where both stages' summing nodes sit, all six operating points of
the ac bench converge; with node 0 at vss three of six still fail, so the offset stays. The first
review's 10 Ohm check that failed was made on the first channel with its plates the other way.

**Newton operating point of the merged channel at ss_cold.** With both redesigned stages the
headroom bench at ss_cold lost its Newton operating point under `gmin=1e-15 method=gear
itl1=2000`; operating-point copies of that deck (not kept) converged with `pivtol=1e-20` or with
`gmin=1e-16`, not with itl1=10000, abstol=1e-13 or vntol=1e-7. The stacks' conductance (about
5e-14 S cold) lies below ngspice's default pivtol (1e-13). With pivtol=1e-20 in every deck the
headroom, stab and thd benches converge at all three corners (2026-12-23), but the noise deck at
ss_cold then failed until it carried `method=gear` like the others; every bench now has the same
line. The margin is thin: a whole run (17:00 UTC, before that last change) still lost the noise
bench at ss_cold, and the 20 CMRR samples converged in the run of 15:30 UTC.

**Transient operating point left the summing nodes unsettled.** When Newton failed, ngspice
fell back to a transient operating point of 10 us, which left the summing nodes hundreds of
millivolts from their DC values and gave a false high-pass response. Every bench now fails
when its log shows that fallback (`python3 -m vierec.oplog`).

**Power-up hold too short.** With the stack gates released after 92 us, the LNA summing nodes
were still 65 mV below their outputs and then crept back with a time constant of seconds, so
the start-up criterion was never met. The gates at vss conduct only nanoamps into the 5.5 pF
of each summing node, which needs a few hundred microseconds. The hold now lasts about 1 ms at
tt (two 0.15/40 um PMOS in series charge four cmim units), and the channel settles in 1.10 ms.
That hold left the stack gates 0.25 V above their operating point after the release and the LNA
summing nodes unreset at ss_cold (RC-4); 'Pseudo-resistor bias and hold' gives the causes and the
present hold of 0.53 ms at tt.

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

**Node conductance survey.** `python3 -m vierec.conductance RUN` reads a signoff run folder of a bench
(cells.spice and run.sp), writes a probe deck that is run.sp with its control block replaced by an
operating point for each state asked for (`--state lfp='alter vrange dc=0'`) and a print of every
device's small-signal conductances, runs it and sums each device's terminal matrix on its nodes: for a
MOS gm, gds, gmb and both junctions (source and drain swapped where the model reports them swapped), for
the well diodes their conductance, for rppd its resistance, for bench resistors theirs. Nodes joined by
more than 1 mS (the cmim's 55 mOhm series resistor, voltage sources) count as one. Gate tunnelling is
not counted, so each figure is a lower bound. It prints every node under 10 pS with each device's
share and terminals, and fails on a missing or unreadable parameter, an element it does not know, or an
operating point that Newton did not find. `make conductance` runs the ac bench at tt, ss_cold and
ff_hot and the survey in both ranges (about a minute). A scratch reduction before it counted a device's
gds at its drain and nothing at its gate, which drops the gm of a diode-connected device; the figures in
the LNA section's table that rest on that reduction are lower bounds only (see 'Split gates gp, gn' in
the PGA section). The survey of 02:10 UTC lists no node under 1 pS; under 10 pS at ss_cold it lists the
PGA's summing nodes (2.20 pS), its stacks' inner nodes (4.36 to 4.88 pS), its cm sense nodes (6.69 to
6.70 pS), its split gates (7.29 pS) and the LNA's summing nodes (8.05 pS); at tt only the PGA's summing
nodes (4.28 pS) and stack inner nodes (6.71 to 7.81 pS); at ff_hot none (least 13.2 pS).

## Channel

**The merged channel lost its ff_hot operating point.** The LNA core's conditioning, the start-up
changes and the PGA's CM sense strings each converged alone, but together every bench that holds
its ground with datum.inc found no Newton operating point at ff_hot (`signoff run
signoff/vierec.toml`, 2026-12-24 02:49 to 03:01 UTC), while the startup deck did. Copies of the ac
deck at ff_hot (03:05 to 03:17 UTC, not kept): the previous pr_bias converged, and so did the core
without its six reset and boost devices, or without only the two PMOS-gate switches xrpp and xrpn;
without only the four boost devices, with the boost devices at a third of their width, with xrpp
and xrpn at 0.15u/10u or 0.3u/1u, or as two in series, it failed. Fix: the PMOS gates are reset
through their own element chains, whose gate vgf a PMOS (xhgf) pulls to tp during the hold, as the
LNA core had it before the start-up changes; every bench then converges at ff_hot (whole run in a
copy of the project, 03:21 UTC). The margin is numerical and thin, as in the entries under
Simulation.

**Start-up at ss_cold held by the PGA's CM sense strings.** With xhgf the startup bench at ss_cold
missed on the output common mode, 40 mV low at the release and still 5 mV low at 14 ms (03:29
UTC). A copy of the bench with the PGA's nodes saved showed cm at 0.24 V and cmref at 0.27 V at
0.5 ms, rising by about 5 mV/ms towards the outputs' common mode: the strings of diode pairs that
sense it hold these nodes with 6.7 pS at ss_cold (PGA, 'CM sense nodes held by 0.17 pS at
ss_cold'), a time constant near 0.2 s with their capacitors, and nothing reset them. A reset of
both nodes to vcm_pga made it worse at every corner, since with cm on vcm the CMFB loses its
sense and the outputs fell to 0.30 V during the hold (03:52 UTC). Fix: during the hold cm is joined
to both outputs and cmref to vcm (xrcp, xrcn, xrcr), so the loop senses the true common mode and
both nodes leave the hold at their DC values. As NMOS switches of 0.15u/0.5u they cost the Newton
operating point of six benches at ss_cold (whole run in a copy, 03:52 UTC), and as NMOS of
0.15u/2u three cmrr samples (4, 9, 10; whole run in a copy, 04:07 UTC). They are PMOS of
0.15u/0.5u, each well on its sense node so that its junctions see no bias: t_start 0.76 / 1.23 /
0.44 ms at tt / ss_cold / ff_hot and every bench converges at every corner, with one cmrr sample
(4) lost (whole run in a copy, 04:07 to 04:19 UTC; the PGA summing nodes move by under 0.2 mV at
ff_hot).

**Startup deck's datum.** The startup deck holds its ground through a current into a resistor
(its comment gives the reason). With 1 kOhm the operating point at ss_cold found no Newton solution
on the merged netlist (02:20 UTC); with 1 ohm, as stiff as the other decks' source, it converges at
every corner. Copies of the operating point (02:25 UTC, not kept): a 1 MOhm resistor failed, a
voltage source converged.

**Node conductance of the merged channel.** `make conductance` on the final netlist (2026-12-24
04:38 UTC, both ranges): the least node is each PGA summing node, 3.97 / 1.97 / 9.74 pS at tt /
ss_cold / ff_hot; every other node lies above them.

**Mismatch samples of the merged channel.** On the merged channel 2 of the 20 cmrr samples lost
their Newton operating point (10 and 18, whole run in a copy, 03:21 UTC); on the netlist before the
PGA's CM sense strings, 12 and 17 (02:24 UTC). The failed samples are numerical, not a second DC
state: sample 10 at gmin=1e-14 converges after dynamic gmin stepping to a normal state (hold
released, LNA outputs 17 mV above vcm_lna, PGA summing node 7 mV from its output; copy, 03:29 UTC,
not kept), and with 1 TOhm across each PGA node below 1 pS samples 12 and 17 converged (a
diagnosis, not a fix; 02:35 UTC). Changes that leave the function alone flip single samples both
ways: without xhgf, with the previous pr_bias or with the previous CM sense both samples converged
(operating-point copies, 03:27 UTC); over all 20 samples xhgf at 0.15u/1u lost one, at 0.3u/2u
three, the CM sense pairs at 1u/4u two and the follower boosts at 6 um three (03:36 to 03:47 UTC).
itl1=10000 or gminsteps=20 on the failing samples' decks did not converge them. With the CM sense
bypass of 'Start-up at ss_cold held by the PGA's CM sense strings' one sample is lost (4). Not fixed: the rows stand in signoff/pending
with the figures of the samples that converge.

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

## Layout

**Drawn core over the recommended MIM total.** The first drawing of the thin-oxide core held
319,931 um2 of cmim against the kit DRC deck's recommended total for a chip (MIM.gR, 174,800 um2),
its only DRC error. With the thick-oxide input (one 32 pF unit a gate) and 6 um dummy strips round
the 8 x 11 array of 1 pF units, the drawing holds 149,254 um2 of MIM and the kit deck reports no
error; each 32 pF unit is four equal pieces, since one MIM device may not exceed 5625 um2 (MIM.g).
Area 528.2 x 495.2 um (0.26 mm2), set by the cmim: about 143,000 um2 of working plate against the
plan's 0.12 mm2 for the whole core (`signoff run signoff/lna_core.toml`, 22:40 UTC: DRC 0 errors,
LVS match, 5,542 fF of wiring capacitance, 0.93 pF on each summing node of which 0.53 pF to vss).

**No Newton operating point on the extracted core.** lna_stab on the extracted core found none at
tt, ss_cold or ff_hot (same run). Copies of the tt deck (not kept): the extracted transistors with
their fingers merged back and the schematic's capacitors converged; the schematic's transistors
with the extracted capacitors converged; the extracted transistors finger by finger failed, with
or without diffusion areas, and the outcome changed with the order of the netlist's lines; removing
the wiring capacitors, a nodeset on the hold delay node, gminsteps, srcsteps, klu, pivrel and rshunt
did not help. So the cause is numerical (the finger-split devices on the TOhm gate and summing
nodes), not a wiring fault; not fixed yet, and the channel's benches keep the schematic core. On
the drawing of the replica-held gate elements (run of 02:41 UTC) lna_stab finds a Newton operating
point at ss_cold, after gmin stepping, with pm_lna_cm at 78.9 deg, and still none at tt and ff_hot.

**Long devices of the split-gate elements.** The PMOS gates' elements are two chains of sixteen
0.15u/20u NMOS in series (xgpa, xgna) held by a 150-finger 0.15u/20u replica (xngf); drawn one
device after another they would be rows of 327 um and 3,070 um. Each chain is one PCell of sixteen
fingers whose inner diffusion strips are shared and carry no wire, so the extraction finds the
sixteen devices in series that the netlist has. The replica is seven PCells of 21 or 22 fingers
wired in parallel: the extraction splits every device into fingers of one and the LVS match merges
parallel devices of one size, so the shares compare as the netlist's single device. Both chains
stand in one ring, one above the other and one strip pitch apart, so that no end strip's via lies
under a wired strip of the other chain; the seven shares stand in one ring with their strips in
columns of one net each, and their gate contacts sit over fingers, never over strips. Stacked so,
the drawing is 531.3 x 545.9 um (290,031 um2, 149,919 um2 of MIM; 531.3 x 545.1 um, 289,606 um2, once xhgf replaced the PMOS-gate switches, `make layout` of 2026-12-24 05:05 UTC) against 531.3 x 605.4 um
(321,642 um2) with a row for each chain and each share. Both drawings were judged by the whole
`signoff run signoff/lna_core.toml`: the row-per-share one from 01:43 to 01:53 UTC, the stacked one
from 02:41 to 02:50 UTC on the netlist as merged at 02:41 (DRC 0 errors, LVS match, 6,665 fF of
wiring capacitance, the planted layout fault caught by LVS). The replica loop's 1 pF unit (xcrd) stands right of
the transistor rows, tapped from the rd and vss tracks of the channel below them. The script
compares its device and capacitor tables with the netlist before it draws, and stops on any
difference in a device, its PCell, w, l, ng or nets, or in a capacitor group.

**Failures while following the netlist** (`signoff run signoff/lna_core.toml --only drc,lvs`, 01:40
to 01:43 UTC). DRC reported 30 M1.d errors: the PCell's Metal1 on an inner strip of a 0.15 um chain
device is under the 0.09 um2 minimum area, so every inner strip gets a Metal1 pad and no via. LVS
found no label for the port vg, which no device of the netlist uses any more; it is drawn as a
labelled Metal4 stub. LVS then found 8 cap_cmim groups against the netlist's 9, since the replica
loop's capacitor was not yet drawn, and after it was drawn DRC reported two M4.d errors on its tap
vias' Metal4 pads (under 0.144 um2), which are now 0.5 um squares.

**Hold wires beside the p-side nodes only.** With the extracted core in the channel (startup
conditions, 10 us ramp; channel decks of 2026-12-24, not kept) the LNA leaves the hold with a
differential output offset of 42.6 mV at tt (0.1 mV with the schematic core in the same deck), 34
mV at ss_cold and 50 mV at ff_hot; the PGA summing nodes are then 170 mV from their outputs at 2 ms
at tt, 94 mV at 20 ms at ss_cold and 198 mV at 2 ms at ff_hot, while the gain holds (51.94 dB at
tt). The extraction puts hold and holdb beside the p-side nodes only: hold to outp 38.6 fF, holdb
to gnp 37.2 fF, holdb to fop 17.3 fF, hold and holdb to odp 16.6 and 16.8 fF, against 0.1 to 2.4 fF
to their n-side partners. Taking those wire capacitors out of the extracted netlist brought the
release offset from 42.7 to 5.9 mV at tt, and taking every wire capacitor out brought it to 0.1 mV.
Those runs are not kept, so the cause stands as a guess until a kept run shows it. Not fixed: the
channel's benches keep the schematic core (pending item `channel_extracted`).

## Signoff

**Kit diode refused in a leaf cell.** The sign-off tool's schematic check refused the kit's
well diode (`ddnwpsub`) inside `pseudores`, a leaf cell, although ngspice loads the kit's
diode library. The well-to-substrate diodes of the stacks sit in `lna.spice` and `pga.spice`
instead, one per well, so every bench simulates them.
