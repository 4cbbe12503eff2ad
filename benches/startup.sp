vierec startup: 10 us supply ramp from 0 V, then a 1 kHz tone through the started channel
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

* ground held half a supply below node 0 for the operating point only (as in datum.inc); the
* transient's ramp starts from 0 V everywhere with the ground back on node 0. The datum is a
* current through a resistor, not a voltage source: a source's branch current is nearly zero
* here and must converge to abstol (1e-15 A) while it sums every device current on vss, and the
* transient stopped on it (timestep too small on vdatum#branch) at every corner. The resistor is
* 1 ohm, as stiff as a source: with 1 kohm the operating point at ss_cold found no Newton solution.
rdatum vss 0 1
idatum vss 0 dc {0.5*vdd} pwl(0 0 1 0)

* supplies: dc value for the operating point, ramp from 0 V for the transient
vdd vdd vss dc {vdd} pwl(0 0 10u {vdd})
vlna vdd_lna vss dc {vdd} pwl(0 0 10u {vdd})
vrange range_drive vss dc {vdd} pwl(0 0 10u {vdd})
rrange range_drive range 10k

* electrodes: the tone starts at 3 ms, where the settling criteria stop reading, a whole number of periods
vsp sp vss dc 0 sin(0 100u 1k 3m)
vsn sn vss dc 0 sin(0 -100u 1k 3m)
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let supply = i(vdd) + i(vlna)
let out_cm = (v(outp) + v(outn))/2 - v(vss)
let x_lna_p = v(xdut.xopen.xlna.xp) - v(xdut.lout_n)
let x_lna_n = v(xdut.xopen.xlna.xn) - v(xdut.lout_p)
let x_pga_p = v(xdut.xopen.xpga.xp) - v(outn)
let x_pga_n = v(xdut.xopen.xpga.xn) - v(outp)
let gate_lna = v(xdut.xopen.vg_lna) - v(vss)
let gate_pga = v(xdut.xopen.vg_pga) - v(vss)
write startup.raw supply out_cm gate_lna gate_pga x_lna_p x_lna_n x_pga_p x_pga_n
set appendwrite

save v(vss) i(vdd) i(vlna) v(outp) v(outn) v(sp) v(sn) v(xdut.lout_p) v(xdut.lout_n)
+ v(xdut.xopen.xlna.xp) v(xdut.xopen.xlna.xn) v(xdut.xopen.xpga.xp) v(xdut.xopen.xpga.xn)
+ v(xdut.xopen.vg_lna) v(xdut.xopen.vg_pga)
* the operating point takes the default tolerances; the transient needs tighter ones to pass the
* well diodes of the summing nodes at the release of the hold, with a 5 us step limit
option reltol=1e-4 abstol=1e-15 chgtol=1e-17
tran 2u 14m 0 5u uic
let supply = i(vdd) + i(vlna)
let out_cm = (v(outp) + v(outn))/2 - v(vss)
let x_lna_p = v(xdut.xopen.xlna.xp) - v(xdut.lout_n)
let x_lna_n = v(xdut.xopen.xlna.xn) - v(xdut.lout_p)
let x_pga_p = v(xdut.xopen.xpga.xp) - v(outn)
let x_pga_n = v(xdut.xopen.xpga.xn) - v(outp)
let gate_lna = v(xdut.xopen.vg_lna) - v(vss)
let gate_pga = v(xdut.xopen.vg_pga) - v(vss)
write startup.raw supply out_cm gate_lna gate_pga x_lna_p x_lna_n x_pga_p x_pga_n v(outp) v(outn) v(sp) v(sn)
.endc
.end
