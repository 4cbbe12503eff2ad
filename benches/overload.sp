vierec overload: ap range, 1.25 kHz 400 uVpp differential on a 100 Hz lfp of lfp_mvpp mVpp
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
* the default reltol: with 1e-4 the Newton operating point fails at ss_cold, and tran solves its own
* operating point with the same tolerance (design notes, Simulation)
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20
.param lfp_mvpp=0

* supplies and range pin (ap)
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss {vdd}
rrange range_drive range 10k

* electrodes, lfp in series with the spike tone
vlfpp sp spike_p dc 0 sin(0 {lfp_mvpp*0.25m} 100)
vlfpn sn spike_n dc 0 sin(0 {-lfp_mvpp*0.25m} 100)
vspikep spike_p vss dc 0 sin(0 100u 1250)
vspiken spike_n vss dc 0 sin(0 -100u 1250)
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
save v(outp) v(outn) v(sp) v(sn) v(vss)
* 20 ms to settle, then a 20 ms window of 2 lfp and 25 spike periods
tran 2u 40m 0 10u
write overload.raw v(outp) v(outn) v(sp) v(sn)
* swing per side in the window
let out_p = v(outp) - v(vss)
let out_n = v(outn) - v(vss)
meas tran out_p_low_v min out_p from=20m to=40m
meas tran out_p_high_v max out_p from=20m to=40m
meas tran out_n_low_v min out_n from=20m to=40m
meas tran out_n_high_v max out_n from=20m to=40m
let swing_p_mvpp = (out_p_high_v - out_p_low_v) * 1e3
let swing_n_mvpp = (out_n_high_v - out_n_low_v) * 1e3
print swing_p_mvpp swing_n_mvpp
.endc
.end
