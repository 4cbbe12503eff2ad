vierec pga: the pga alone on the channel's bias, driven as from the lna, each output into 2 pF
.include ../ip/pga.spice
.include datum.inc
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

* supplies and range pin; the pga has its own supply source
vdd vdd vss {vdd}
vpga vdd_pga vss {vdd}
vrange range_drive vss {vdd}
rrange range_drive range 10k

* drive at the lna output cm, through the lna's output resistance stand-in
* ac, and a 1 kHz sine that swings each ap output by about 200 mV in the transient
vdp sp vss dc {0.5*vdd} ac 0.5 sin({0.5*vdd} 10.3m 1k)
vdn sn vss dc {0.5*vdd} ac 0.5 180 sin({0.5*vdd} -10.3m 1k)
rdp sp inp 100k
rdn sn inn 100k

xbias ib_lna ib_lcm ib_pga ib_pcm ib_pr vdd vss bias
xprb ib_pr vg_lna vg_pga vcm_lna vcm_pga hold vdd vss pr_bias
xdut inp inn outp outn outp outn range vg_pga vcm_pga hold ib_pga ib_pcm vdd_pga vss pga
rlna ib_lna vdd 1meg
rlcm ib_lcm vdd 1meg
cloadp outp vss 2p
cloadn outn vss 2p

.control
op
let hold_pct = 100*(v(hold) - v(vss))/(v(vdd) - v(vss))
let pga_current_ua = -1e6*i(vpga)
let dx_p_mv = 1000*(v(xdut.xp) - v(outn))
let dx_n_mv = 1000*(v(xdut.xn) - v(outp))
let out_cm_v = (v(outp) + v(outn))/2 - v(vss)
let cm_error_mv = 1000*(out_cm_v - v(vcm_pga) + v(vss))
let out_dm_mv = 1000*(v(outp) - v(outn))
print hold_pct pga_current_ua dx_p_mv dx_n_mv out_cm_v cm_error_mv out_dm_mv
* levels: gate, follower, tail, fold, sink drain, each against vss
let x_v = v(xdut.xp) - v(vss)
let fw_v = v(xdut.xcore.fwp) - v(vss)
let g_v = v(xdut.xcore.gp) - v(vss)
let gate_drop_mv = 1000*(v(xdut.xcore.gp) - v(xdut.xcore.fwp))
let tail_v = v(xdut.xcore.tail) - v(vss)
let fold_v = v(xdut.xcore.fn) - v(vss)
let sink_v = v(xdut.xcore.kn) - v(vss)
let vg_v = v(vg_pga) - v(vss)
let vcm_v = v(vcm_pga) - v(vss)
print x_v fw_v g_v gate_drop_mv tail_v fold_v sink_v vg_v vcm_v
* gate currents: the input's (gross, net), the follower's into x, the stack's
let ig_gross_pa = 1e12*(abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[igs]) + abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[igd]) + abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[igb]))
let ig_net_pa = 1e12*(@n.xdut.xcore.xmp.nsg13_lv_nmos[igs] + @n.xdut.xcore.xmp.nsg13_lv_nmos[igd] + @n.xdut.xcore.xmp.nsg13_lv_nmos[igb])
let ix_fa = 1e15*(@n.xdut.xcore.xfp.nsg13_lv_pmos[igs] + @n.xdut.xcore.xfp.nsg13_lv_pmos[igd] + @n.xdut.xcore.xfp.nsg13_lv_pmos[igb])
let i_stack_fa = 1e15*@n.xdut.xrp.xa1.nsg13_lv_pmos[ids]
let i_replica_pa = 1e12*@n.xprb.xrp.nsg13_lv_pmos[ids]
print ig_gross_pa ig_net_pa ix_fa i_stack_fa i_replica_pa
* headroom at the operating point and over the swing: vds above the model's vdss, V, by group
let hr_pga_input__xmp = abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[vdss])
let hr_pga_input__xmn = abs(@n.xdut.xcore.xmn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmn.nsg13_lv_nmos[vdss])
let hr_pga_tail__xntc = abs(@n.xdut.xcore.xntc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xntc.nsg13_lv_nmos[vdss])
let hr_pga_source__xsrp = abs(@n.xdut.xcore.xsrp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsrp.nsg13_lv_pmos[vdss])
let hr_pga_source__xsrn = abs(@n.xdut.xcore.xsrn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsrn.nsg13_lv_pmos[vdss])
let hr_pga_pcascode__xcpp = abs(@n.xdut.xcore.xcpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcpp.nsg13_lv_pmos[vdss])
let hr_pga_pcascode__xcpn = abs(@n.xdut.xcore.xcpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcpn.nsg13_lv_pmos[vdss])
let hr_pga_ncascode__xcnp = abs(@n.xdut.xcore.xcnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcnp.nsg13_lv_nmos[vdss])
let hr_pga_ncascode__xcnn = abs(@n.xdut.xcore.xcnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcnn.nsg13_lv_nmos[vdss])
let hr_pga_sink__xkp = abs(@n.xdut.xcore.xkp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xkp.nsg13_lv_nmos[vdss])
let hr_pga_sink__xkn = abs(@n.xdut.xcore.xkn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xkn.nsg13_lv_nmos[vdss])
let hr_pga_cmfb__xca = abs(@n.xdut.xcore.xca.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xca.nsg13_lv_nmos[vdss])
let hr_pga_cmfb__xcb = abs(@n.xdut.xcore.xcb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcb.nsg13_lv_nmos[vdss])
let hr_pga_follower__xfp = abs(@n.xdut.xcore.xfp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfp.nsg13_lv_pmos[vdss])
let hr_pga_follower__xfn = abs(@n.xdut.xcore.xfn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfn.nsg13_lv_pmos[vdss])
write pga.raw hr_pga_input__xmp hr_pga_input__xmn hr_pga_tail__xntc hr_pga_source__xsrp hr_pga_source__xsrn hr_pga_pcascode__xcpp hr_pga_pcascode__xcpn hr_pga_ncascode__xcnp hr_pga_ncascode__xcnn hr_pga_sink__xkp hr_pga_sink__xkn hr_pga_cmfb__xca hr_pga_cmfb__xcb hr_pga_follower__xfp hr_pga_follower__xfn
set appendwrite

* ap range
ac dec 20 1m 1meg
let gain = db(v(outp)-v(outn))
meas ac pga_gain_ap_db find gain at=1.22k
let edge = pga_gain_ap_db - 3
meas ac pga_f_low_ap_hz when gain=$&edge rise=1
meas ac pga_f_high_ap_hz when gain=$&edge fall=last

* swing: about +-200 mV a side at the ap outputs, from the operating point
save @n.xdut.xcore.xmp.nsg13_lv_nmos[vds] @n.xdut.xcore.xmp.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xmn.nsg13_lv_nmos[vds] @n.xdut.xcore.xmn.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xntc.nsg13_lv_nmos[vds] @n.xdut.xcore.xntc.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xsrp.nsg13_lv_pmos[vds] @n.xdut.xcore.xsrp.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xsrn.nsg13_lv_pmos[vds] @n.xdut.xcore.xsrn.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xcpp.nsg13_lv_pmos[vds] @n.xdut.xcore.xcpp.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xcpn.nsg13_lv_pmos[vds] @n.xdut.xcore.xcpn.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xcnp.nsg13_lv_nmos[vds] @n.xdut.xcore.xcnp.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xcnn.nsg13_lv_nmos[vds] @n.xdut.xcore.xcnn.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xkp.nsg13_lv_nmos[vds] @n.xdut.xcore.xkp.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xkn.nsg13_lv_nmos[vds] @n.xdut.xcore.xkn.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xca.nsg13_lv_nmos[vds] @n.xdut.xcore.xca.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xcb.nsg13_lv_nmos[vds] @n.xdut.xcore.xcb.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xfp.nsg13_lv_pmos[vds] @n.xdut.xcore.xfp.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xfn.nsg13_lv_pmos[vds] @n.xdut.xcore.xfn.nsg13_lv_pmos[vdss]
save v(outp) v(outn) v(vss)
tran 5u 3m 0 5u
let hr_pga_input__xmp = abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[vdss])
let hr_pga_input__xmn = abs(@n.xdut.xcore.xmn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmn.nsg13_lv_nmos[vdss])
let hr_pga_tail__xntc = abs(@n.xdut.xcore.xntc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xntc.nsg13_lv_nmos[vdss])
let hr_pga_source__xsrp = abs(@n.xdut.xcore.xsrp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsrp.nsg13_lv_pmos[vdss])
let hr_pga_source__xsrn = abs(@n.xdut.xcore.xsrn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsrn.nsg13_lv_pmos[vdss])
let hr_pga_pcascode__xcpp = abs(@n.xdut.xcore.xcpp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcpp.nsg13_lv_pmos[vdss])
let hr_pga_pcascode__xcpn = abs(@n.xdut.xcore.xcpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcpn.nsg13_lv_pmos[vdss])
let hr_pga_ncascode__xcnp = abs(@n.xdut.xcore.xcnp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcnp.nsg13_lv_nmos[vdss])
let hr_pga_ncascode__xcnn = abs(@n.xdut.xcore.xcnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcnn.nsg13_lv_nmos[vdss])
let hr_pga_sink__xkp = abs(@n.xdut.xcore.xkp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xkp.nsg13_lv_nmos[vdss])
let hr_pga_sink__xkn = abs(@n.xdut.xcore.xkn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xkn.nsg13_lv_nmos[vdss])
let hr_pga_cmfb__xca = abs(@n.xdut.xcore.xca.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xca.nsg13_lv_nmos[vdss])
let hr_pga_cmfb__xcb = abs(@n.xdut.xcore.xcb.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcb.nsg13_lv_nmos[vdss])
let hr_pga_follower__xfp = abs(@n.xdut.xcore.xfp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfp.nsg13_lv_pmos[vdss])
let hr_pga_follower__xfn = abs(@n.xdut.xcore.xfn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfn.nsg13_lv_pmos[vdss])
let out_p = v(outp) - v(vss)
meas tran out_p_max max out_p from=1m to=3m
meas tran out_p_min min out_p from=1m to=3m
let swing_mv = 500*(out_p_max - out_p_min)
print swing_mv
write pga.raw hr_pga_input__xmp hr_pga_input__xmn hr_pga_tail__xntc hr_pga_source__xsrp hr_pga_source__xsrn hr_pga_pcascode__xcpp hr_pga_pcascode__xcpn hr_pga_ncascode__xcnp hr_pga_ncascode__xcnn hr_pga_sink__xkp hr_pga_sink__xkn hr_pga_cmfb__xca hr_pga_cmfb__xcb hr_pga_follower__xfp hr_pga_follower__xfn

* lfp range
alter vrange dc=0
ac dec 20 1m 1meg
let gain = db(v(outp)-v(outn))
meas ac pga_gain_lfp_db find gain at=31.6
let edge = pga_gain_lfp_db - 3
meas ac pga_f_low_lfp_hz when gain=$&edge rise=1
meas ac pga_f_high_lfp_hz when gain=$&edge fall=last

.endc
.end
