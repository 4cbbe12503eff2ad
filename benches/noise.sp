vierec noise: input-referred noise, ap and lfp ranges, electrodes noiseless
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

* electrodes: a floating differential source, the electrode resistance itself silent
vin sp sn dc 0 ac 1
vref sn vss dc 0
rep sp inp 100k noisy=0
ren sn inn 100k noisy=0

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
* ap range with each device's output noise in the first plot, for the pga's share
noise v(outp,outn) vin dec 20 1 10k 1
alter vrange dc=0
noise v(outp,outn) vin dec 20 1 10k
setplot noise1
write noise.raw all
set appendwrite
setplot noise3
write noise.raw inoise_spectrum
.endc
.end
