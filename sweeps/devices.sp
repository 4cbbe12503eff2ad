vierec devices: candidate lna input pmos at 2.0 uA, gate and drain at mid-supply
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vd d mid dc 0

* candidates, each fed 2.0 uA into its source and well, its gate current read in its own source
ilv150 vdd slv150 2u
xlv150 d glv150 slv150 slv150 sg13_lv_pmos w=150u l=2u ng=15
vglv150 glv150 mid dc 0

ilv75 vdd slv75 2u
xlv75 d glv75 slv75 slv75 sg13_lv_pmos w=75u l=4u ng=15
vglv75 glv75 mid dc 0

ilv20 vdd slv20 2u
xlv20 d glv20 slv20 slv20 sg13_lv_pmos w=20u l=4u ng=15
vglv20 glv20 mid dc 0

ihv75 vdd shv75 2u
xhv75 d ghv75 shv75 shv75 sg13_hv_pmos w=75u l=4u ng=15
vghv75 ghv75 mid dc 0

* method check: 10 pS between the drain and a gate source of its own
rref d gref 100g
vgref gref mid dc 0

.control
* gate-drain conductance: the drain stepped 40 mV up
dc vd 0 0.04 0.04
let g_lv150 = (i(vglv150)[1] - i(vglv150)[0])/0.04
let g_lv75 = (i(vglv75)[1] - i(vglv75)[0])/0.04
let g_lv20 = (i(vglv20)[1] - i(vglv20)[0])/0.04
let g_hv75 = (i(vghv75)[1] - i(vghv75)[0])/0.04
let g_ref = (i(vgref)[1] - i(vgref)[0])/0.04

* vsg and gross gate current at rest
op
let vsg_lv150_v = v(slv150) - v(glv150)
let vsg_lv75_v = v(slv75) - v(glv75)
let vsg_lv20_v = v(slv20) - v(glv20)
let vsg_hv75_v = v(shv75) - v(ghv75)
let ig_lv150_pa = 1e12*(abs(@n.xlv150.nsg13_lv_pmos[igs]) + abs(@n.xlv150.nsg13_lv_pmos[igd]) + abs(@n.xlv150.nsg13_lv_pmos[igb]))
let ig_lv75_pa = 1e12*(abs(@n.xlv75.nsg13_lv_pmos[igs]) + abs(@n.xlv75.nsg13_lv_pmos[igd]) + abs(@n.xlv75.nsg13_lv_pmos[igb]))
let ig_lv20_pa = 1e12*(abs(@n.xlv20.nsg13_lv_pmos[igs]) + abs(@n.xlv20.nsg13_lv_pmos[igd]) + abs(@n.xlv20.nsg13_lv_pmos[igb]))
let ig_hv75_pa = 1e12*(abs(@n.xhv75.nsg13_hv_pmos[igs]) + abs(@n.xhv75.nsg13_hv_pmos[igd]) + abs(@n.xhv75.nsg13_hv_pmos[igb]))
let g_lv150_ps = 1e12*dc1.g_lv150
let g_lv75_ps = 1e12*dc1.g_lv75
let g_lv20_ps = 1e12*dc1.g_lv20
let g_hv75_ps = 1e12*dc1.g_hv75
let g_ref_ps = 1e12*dc1.g_ref

* lna lower edge that each conductance gives across cf = 2 pF
let f_lv150_hz = dc1.g_lv150/(2*pi*2p)
let f_lv75_hz = dc1.g_lv75/(2*pi*2p)
let f_lv20_hz = dc1.g_lv20/(2*pi*2p)
let f_hv75_hz = dc1.g_hv75/(2*pi*2p)

echo "device                 Vsg V      gross Ig pA   g_gd pS    f_L Hz (Cf 2 pF)"
echo "sg13_lv_pmos 150u/2u   $&vsg_lv150_v   $&ig_lv150_pa   $&g_lv150_ps   $&f_lv150_hz"
echo "sg13_lv_pmos 75u/4u    $&vsg_lv75_v   $&ig_lv75_pa   $&g_lv75_ps   $&f_lv75_hz"
echo "sg13_lv_pmos 20u/4u    $&vsg_lv20_v   $&ig_lv20_pa   $&g_lv20_ps   $&f_lv20_hz"
echo "sg13_hv_pmos 75u/4u    $&vsg_hv75_v   $&ig_hv75_pa   $&g_hv75_ps   $&f_hv75_hz"
echo "100 GOhm reference     g $&g_ref_ps pS"
print vsg_lv150_v vsg_lv75_v vsg_lv20_v vsg_hv75_v
print ig_lv150_pa ig_lv75_pa ig_lv20_pa ig_hv75_pa
print g_lv150_ps g_lv75_ps g_lv20_ps g_hv75_ps g_ref_ps
print f_lv150_hz f_lv75_hz f_lv20_hz f_hv75_hz
.endc
.end
