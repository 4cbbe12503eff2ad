vierec pga: the pga alone on the channel's bias, driven as from the lna, each output into 2 pF
.include ../ip/pga.spice
.include datum.inc
.option gmin=1e-15 itl1=2000

* supplies and range pin; the pga has its own supply source
vdd vdd vss {vdd}
vpga vdd_pga vss {vdd}
vrange range_drive vss {vdd}
rrange range_drive range 10k

* drive at the lna output cm, through the lna's output resistance stand-in
vdp sp vss dc {0.5*vdd} ac 0.5
vdn sn vss dc {0.5*vdd} ac 0.5 180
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
* headroom at the operating point: vds above vdss, mV
let m_in = 1000*(abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xmp.nsg13_lv_nmos[vdss]))
let m_tail = 1000*(abs(@n.xdut.xcore.xntc.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xntc.nsg13_lv_nmos[vdss]))
let m_src = 1000*(abs(@n.xdut.xcore.xsrn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xsrn.nsg13_lv_pmos[vdss]))
let m_pcas = 1000*(abs(@n.xdut.xcore.xcpn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xcpn.nsg13_lv_pmos[vdss]))
let m_ncas = 1000*(abs(@n.xdut.xcore.xcnn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xcnn.nsg13_lv_nmos[vdss]))
let m_sink = 1000*(abs(@n.xdut.xcore.xkn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcore.xkn.nsg13_lv_nmos[vdss]))
let m_ctail = 1000*(abs(@n.xdut.xcore.xct.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xct.nsg13_lv_pmos[vdss]))
let m_cpair = 1000*(abs(@n.xdut.xcore.xca.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xca.nsg13_lv_pmos[vdss]))
let m_fol = 1000*(abs(@n.xdut.xcore.xfp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcore.xfp.nsg13_lv_pmos[vdss]))
print m_in m_tail m_src m_pcas m_ncas m_sink m_ctail m_cpair m_fol

* ap range
ac dec 20 1m 1meg
let gain = db(v(outp)-v(outn))
meas ac pga_gain_ap_db find gain at=1.22k
let edge = pga_gain_ap_db - 3
meas ac pga_f_low_ap_hz when gain=$&edge rise=1
meas ac pga_f_high_ap_hz when gain=$&edge fall=last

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
