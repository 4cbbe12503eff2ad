vierec tone: ap range, 1 kHz 400 uVpp differential through the whole channel
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
* the default reltol: with 1e-4 the Newton operating point fails at ss_cold, and tran solves its own
* operating point with the same tolerance (design notes, Simulation)
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

* supplies and range pin (ap)
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss {vdd}
rrange range_drive range 10k

* electrodes
vsp sp vss dc 0 sin(0 100u 1k)
vsn sn vss dc 0 sin(0 -100u 1k)
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
save v(outp) v(outn) v(sp) v(sn)
tran 2u 15m 0 10u
write tone.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
