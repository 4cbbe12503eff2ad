vierec lna_stab: phase margin of the LNA's common-mode loop on the drawn core, by Tian double injection at od/out
* the configuration of the drawn core lists lna_core alone, so this deck reads the other cells'
* schematics itself; the core is the one the configuration supplies: its schematic while
* signoff/lna_core.toml has no layout, the extracted core once it has one
.include ../ip/bias.spice
.include ../ip/pr_bias.spice
.include ../ip/pseudores.spice
.include ../ip/pga_core.spice
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20
* AP range: with the extracted core (each 16 pF coupling unit drawn as two cmim pieces) the LFP
* range (range_ap=0) found no Newton operating point at tt, so only the AP range is run here
.param range_ap=1

* supplies and range pin
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss {range_ap*vdd}
rrange range_drive range 10k

* electrodes
vsp sp vss 0
vsn sn vss 0
rep sp inp 100k
ren sn inn 100k

xdut inp inn lodp lodn loutp loutn podp podn outp outn range vdd_lna vdd vss vierec_open
cloadp outp vss 2p
cloadn outn vss 2p

* probes: series source from od to out, current injected at out (the source's + node)
vlp loutp lodp dc 0 ac 0
vln loutn lodn dc 0 ac 0
ilp vss loutp dc 0 ac 0
iln vss loutn dc 0 ac 0
* the pga loop is closed through zero-volt sources, as in the channel's stab bench
vpp outp podp dc 0 ac 0
vpn outn podn dc 0 ac 0

.control
* the pair is driven in phase (cm), once with a series voltage (v run) and once with a shunt
* current (i run); with A the probe current and D the out voltage,
* T = -1 / (1 - 1 / (2 (Av Di - Dv Ai) + Dv + Ai))
op
let hold_pct = 100*(v(xdut.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
alter vlp acmag=1
alter vln acmag=1
ac dec 20 1 100meg
let av = (i(vlp) + i(vln))/2
let dv = (v(loutp) + v(loutn))/2
set vplot = $curplot
alter vlp acmag=0
alter vln acmag=0
alter ilp acmag=1
alter iln acmag=1
ac dec 20 1 100meg
let ai = (i(vlp) + i(vln))/2
let di = (v(loutp) + v(loutn))/2
alter ilp acmag=0
alter iln acmag=0
let av = {$vplot}.av
let dv = {$vplot}.dv
let loop_gain = -1/(1 - 1/(2*(av*di - dv*ai) + dv + ai))
meas ac f_unity when vdb(loop_gain)=0 fall=last
let phase_deg = 180/pi*cph(loop_gain)
meas ac phase_at_unity find phase_deg at=$&f_unity
let pm_lna_cm_deg = 180 + phase_at_unity - 360*floor((phase_at_unity + 180)/360)
print pm_lna_cm_deg
.endc
.end
