vierec overload: ap range, 1.25 kHz 400 uVpp differential on a 100 Hz lfp of lfp_mvpp mVpp
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
.option gmin=1e-15 method=gear reltol=1e-4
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
save v(outp) v(outn) v(sp) v(sn) v(vdd) v(vss)
tran 2u 60m 0 10u
write overload.raw v(outp) v(outn) v(sp) v(sn) v(vdd) v(vss)
.endc
.end
