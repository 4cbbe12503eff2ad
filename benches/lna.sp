vierec lna: the lna inside the channel, loaded by the pga
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
.option gmin=1e-15 itl1=2000

* supplies and range pin
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss {vdd}
rrange range_drive range 10k

* electrodes, silent in .noise
vin sp sn dc 0 ac 1
vref sn vss dc 0
rep sp inp 100k noisy=0
ren sn inn 100k noisy=0

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let hold_pct = 100*(v(xdut.xopen.xprb.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
let lna_current = -i(vlna)
write lna.raw lna_current
set appendwrite

ac dec 20 1m 1meg
let gain = db(v(xdut.lout_p)-v(xdut.lout_n))
meas ac gain_db find gain at=1k
let edge = gain_db - 3
meas ac f_low_hz when gain=$&edge rise=1
meas ac f_high_hz when gain=$&edge fall=last

noise v(xdut.lout_p,xdut.lout_n) vin dec 20 100 10k
setplot noise1
write lna.raw inoise_spectrum
.endc
.end
