vierec ac: both ranges from 1 mHz, lfp again at a tenth of gmin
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
vsp sp vss dc 0 ac 0.5
vsn sn vss dc 0 ac 0.5 180
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
let dx_lna_p_mv = 1000*abs(v(xdut.xopen.xlna.xp) - v(xdut.lout_n))
let dx_lna_n_mv = 1000*abs(v(xdut.xopen.xlna.xn) - v(xdut.lout_p))
let dx_pga_p_mv = 1000*abs(v(xdut.xopen.xpga.xp) - v(outn))
let dx_pga_n_mv = 1000*abs(v(xdut.xopen.xpga.xn) - v(outp))
print dx_lna_p_mv dx_lna_n_mv dx_pga_p_mv dx_pga_n_mv

* ap range
ac dec 20 1m 1meg
let gain = db(v(outp)-v(outn))
meas ac gain_ap_db find gain at=1.22k
let edge = gain_ap_db - 3
meas ac f_low_ap_hz when gain=$&edge rise=1
meas ac f_high_ap_hz when gain=$&edge fall=last

* lfp range
alter vrange dc=0
ac dec 20 1m 1meg
let gain = db(v(outp)-v(outn))
meas ac gain_lfp_db find gain at=31.6
let edge = gain_lfp_db - 3
meas ac f_low_lfp_hz when gain=$&edge rise=1
meas ac f_high_lfp_hz when gain=$&edge fall=last

* gmin shunts the stacks if it is too large: the edge must not move
option gmin=1e-16
ac dec 20 1m 1meg
let gain = db(v(outp)-v(outn))
meas ac gain_lfp_lowgmin find gain at=31.6
let edge = gain_lfp_lowgmin - 3
meas ac f_low_lfp_lowgmin when gain=$&edge rise=1
let f_low_gmin_shift_pct = 100*abs(f_low_lfp_lowgmin/ac2.f_low_lfp_hz - 1)
print f_low_gmin_shift_pct
.endc
.end
