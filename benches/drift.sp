vierec drift: lfp range, 8 mVpp differential 100 Hz for 10 s from the operating point
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

* supplies and range pin (lfp)
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss 0
rrange range_drive range 10k

* electrodes
vsp sp vss dc 0 sin(0 2m 100)
vsn sn vss dc 0 sin(0 -2m 100)
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
save v(outp) v(outn) v(sp) v(sn) v(xdut.xopen.xpga.xp) v(xdut.xopen.xpga.xn)
+ v(xdut.xopen.xlna.xp) v(xdut.xopen.xlna.xn) v(xdut.lout_p) v(xdut.lout_n)
tran 20u 10 0 50u
let x_pga = (v(xdut.xopen.xpga.xp) - v(outn) + v(xdut.xopen.xpga.xn) - v(outp))/2
let x_lna = (v(xdut.xopen.xlna.xp) - v(xdut.lout_n) + v(xdut.xopen.xlna.xn) - v(xdut.lout_p))/2
* mean summing-node offset over 10 periods after 20, and over the last 10
meas tran x_pga_start avg x_pga from=0.2 to=0.3
meas tran x_pga_end avg x_pga from=9.9 to=10
meas tran x_lna_start avg x_lna from=0.2 to=0.3
meas tran x_lna_end avg x_lna from=9.9 to=10
let drift_pga_mv = 1000*(x_pga_end - x_pga_start)
let drift_lna_mv = 1000*(x_lna_end - x_lna_start)
let x_pga_end_mv = 1000*x_pga_end
print drift_pga_mv drift_lna_mv x_pga_end_mv
write drift.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end
