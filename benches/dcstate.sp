vierec dcstate: the operating point found from the held state, which must be the released one (FC-7)
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

* supplies and range pin
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss {vdd}
rrange range_drive range 10k

* electrodes
vsp sp vss dc 0
vsn sn vss dc 0
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

* start the solver in the state that a power-up passes through: the delay capacitor empty, the
* hold asserted, both stack gate biases at vss and the lna outputs near the upper rail (the state
* that a tt start reached at ss_cold on the first channel); node 0 is at mid-supply (datum.inc)
.nodeset v(xdut.xopen.xprb.dly)={-0.5*vdd} v(xdut.xopen.hold)={0.5*vdd}
+ v(xdut.xopen.vg_lna)={-0.5*vdd} v(xdut.xopen.vg_pga)={-0.5*vdd}
+ v(xdut.lout_p)={0.37*vdd} v(xdut.lout_n)={0.37*vdd}

.control
op
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
let lna_cm_pct = 50*(v(xdut.lout_p) + v(xdut.lout_n) - 2*v(vss))/(v(vdd) - v(vss))
print hold_pct lna_cm_pct
.endc
.end
