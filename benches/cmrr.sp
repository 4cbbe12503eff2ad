vierec cmrr: lfp range at 50 Hz, differential and common-mode drive through equal electrodes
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
let lna_offset_mv = 1000*abs(v(xdut.lout_p) - v(xdut.lout_n))
let dx_lna_mv = 1000*max(abs(v(xdut.xopen.xlna.xp) - v(xdut.lout_n)), abs(v(xdut.xopen.xlna.xn) - v(xdut.lout_p)))
let dx_pga_mv = 1000*max(abs(v(xdut.xopen.xpga.xp) - v(outn)), abs(v(xdut.xopen.xpga.xn) - v(outp)))
print lna_offset_mv dx_lna_mv dx_pga_mv

ac lin 1 50 50
let gdm = mag(v(outp) - v(outn))
alter vsp acmag=1
alter vsn acmag=1
alter vsn acphase=0
ac lin 1 50 50
let gcm = mag(v(outp) - v(outn))
let cmrr_50hz_db = 20*log10(ac1.gdm/gcm)
print cmrr_50hz_db
.endc
.end
