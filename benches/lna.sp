vierec lna: the lna inside the channel, loaded by the pga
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
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct
let lna_current = -i(vlna)
write lna.raw lna_current
set appendwrite

* summing nodes: the inputs' gate current stays on the split gates; x sees the follower gate and the reset switch
let hold_v = v(xdut.xopen.hold) - v(vss)
let vcm_lna_v = v(xdut.xopen.vcm_lna) - v(vss)
let vg_lna_v = v(xdut.xopen.vg_lna) - v(vss)
let i_replica_pa = 1e12*@n.xdut.xopen.xprb.xrl.nsg13_lv_pmos[ids]
print hold_v vcm_lna_v vg_lna_v i_replica_pa
let ig_gross_p_pa = 1e12*(abs(@n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos[igs]) + abs(@n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos[igd]) + abs(@n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos[igb]) + abs(@n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[igs]) + abs(@n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[igd]) + abs(@n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[igb]))
let ig_net_p_pa = 1e12*(@n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos[ige] + @n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[ige])
let ix_p_pa = -1e12*(@n.xdut.xopen.xlna.xcore.xfp.nsg13_hv_nmos[ige] + @n.xdut.xopen.xlna.xcore.xrxp.nsg13_lv_pmos[ide])
let i_stack_p_pa = 1e12*@n.xdut.xopen.xlna.xrp.xa1.nsg13_lv_pmos[ids]
let dx_p_mv = 1000*(v(xdut.xopen.xlna.xp) - v(xdut.lout_n))
print ig_gross_p_pa ig_net_p_pa ix_p_pa i_stack_p_pa dx_p_mv
let ig_gross_n_pa = 1e12*(abs(@n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos[igs]) + abs(@n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos[igd]) + abs(@n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos[igb]) + abs(@n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos[igs]) + abs(@n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos[igd]) + abs(@n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos[igb]))
let ig_net_n_pa = 1e12*(@n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos[ige] + @n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos[ige])
let ix_n_pa = -1e12*(@n.xdut.xopen.xlna.xcore.xfn.nsg13_hv_nmos[ige] + @n.xdut.xopen.xlna.xcore.xrxn.nsg13_lv_pmos[ide])
let i_stack_n_pa = 1e12*@n.xdut.xopen.xlna.xrn.xa1.nsg13_lv_pmos[ids]
let dx_n_mv = 1000*(v(xdut.xopen.xlna.xn) - v(xdut.lout_p))
print ig_gross_n_pa ig_net_n_pa ix_n_pa i_stack_n_pa dx_n_mv

* headroom at the operating point: Vds above the model's Vdsat, mV (sign of vds as the model prints it)
let vdsat_margin_in_p_mv = abs(1000*@n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos[vds]) - abs(1000*@n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos[vdss])
let vdsat_margin_in_n_mv = 1000*(@n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[vds] - @n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[vdss])
let vdsat_margin_casc_n_mv = 1000*(@n.xdut.xopen.xlna.xcore.xcnp.nsg13_lv_nmos[vds] - @n.xdut.xopen.xlna.xcore.xcnp.nsg13_lv_nmos[vdss])
let vdsat_margin_tail_n_mv = 1000*(@n.xdut.xopen.xlna.xcore.xnt.nsg13_lv_nmos[vds] - @n.xdut.xopen.xlna.xcore.xnt.nsg13_lv_nmos[vdss])
let vdsat_margin_tail_p_mv = abs(1000*@n.xdut.xopen.xlna.xcore.xptf.nsg13_lv_pmos[vds]) - abs(1000*@n.xdut.xopen.xlna.xcore.xptf.nsg13_lv_pmos[vdss])
* drop across each split gate's bias element: pmos gate (the xgpa chain) to its follower, nmos gate (xenp, xenq, xesp) to gnr
let v_epp_mv = 1000*(v(xdut.xopen.xlna.xcore.gpp) - v(xdut.xopen.xlna.xcore.fop))
let v_enp_mv = 1000*(v(xdut.xopen.xlna.xcore.gnp) - v(xdut.xopen.xlna.xcore.gnr))
let ig_n_p_pa = 1e12*@n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos[ige]
print v_epp_mv v_enp_mv ig_n_p_pa

* dc conductance of the high-impedance nodes at the operating point, pS: each is the sum of the gds of
* the elements on it at their near-zero Vds (gate tunnelling and junctions add femtosiemens and are left out)
set lc = xdut.xopen.xlna.xcore
let g_gpp_ps = 1e12*@n.{$lc}.xgpa1.nsg13_lv_nmos[gds]
let g_gpn_ps = 1e12*@n.{$lc}.xgna1.nsg13_lv_nmos[gds]
let g_chain = unitvec(32)
let k = 0
foreach d xgpa xgna
  foreach m 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let g_chain[k] = @n.{$lc}.{$d}{$m}.nsg13_lv_nmos[gds]
    let k = k + 1
  end
end
let g_chain_min_ps = 1e12*vecmin(g_chain)
let g_gnp_ps = 1e12*(@n.{$lc}.xenp.nsg13_lv_pmos[gds] + @n.{$lc}.xenq.nsg13_lv_pmos[gds] + @n.{$lc}.xesp.nsg13_lv_pmos[gds])
let g_gnn_ps = 1e12*(@n.{$lc}.xenn.nsg13_lv_pmos[gds] + @n.{$lc}.xenr.nsg13_lv_pmos[gds] + @n.{$lc}.xesn.nsg13_lv_pmos[gds])
let g_stack = unitvec(8)
let k = 0
foreach r xrp xrn
  foreach d xa1 xa2 xb2 xb1
    let g_stack[k] = @n.xdut.xopen.xlna.{$r}.{$d}.nsg13_lv_pmos[gds]
    let k = k + 1
  end
end
let g_stack_min_ps = 1e12*vecmin(g_stack)
print g_gpp_ps g_gpn_ps g_chain_min_ps g_gnp_ps g_gnn_ps g_stack_min_ps

print vdsat_margin_in_p_mv vdsat_margin_in_n_mv vdsat_margin_casc_n_mv vdsat_margin_tail_n_mv vdsat_margin_tail_p_mv

ac dec 20 1m 1meg
let gain = db(v(xdut.lout_p)-v(xdut.lout_n))
meas ac gain_db find gain at=1k
let edge = gain_db - 3
meas ac f_low_hz when gain=$&edge rise=1
meas ac f_high_hz when gain=$&edge fall=last

* noise split over 300 Hz to 5 kHz, referred to the input: input flicker, the inputs' gate-current
* shot noise, the split gates' bias elements, the nmos cascodes and the rest
noise v(xdut.lout_p,xdut.lout_n) vin dec 20 300 5000 1
setplot noise1
let g2 = (onoise_spectrum/inoise_spectrum)^2
let total = integ(inoise_spectrum^2)
let flicker = integ((onoise_n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos_flicker^2 + onoise_n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos_flicker^2 + onoise_n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos_flicker^2 + onoise_n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos_flicker^2)/g2)
let shot = integ((onoise_n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos_igs^2 + onoise_n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos_igd^2 + onoise_n.xdut.xopen.xlna.xcore.xmpp.nsg13_hv_pmos_igig^2 + onoise_n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos_igs^2 + onoise_n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos_igd^2 + onoise_n.xdut.xopen.xlna.xcore.xmpn.nsg13_hv_pmos_igig^2 + onoise_n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos_igs^2 + onoise_n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos_igd^2 + onoise_n.xdut.xopen.xlna.xcore.xmnp.nsg13_lv_nmos_igig^2 + onoise_n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos_igs^2 + onoise_n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos_igd^2 + onoise_n.xdut.xopen.xlna.xcore.xmnn.nsg13_lv_nmos_igig^2)/g2)
let elements_p = integ((onoise_n.xdut.xopen.xlna.xcore.xgpa1.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa2.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa3.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa4.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa5.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa6.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa7.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa8.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa9.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa10.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa11.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa12.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa13.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa14.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa15.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgpa16.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna1.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna2.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna3.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna4.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna5.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna6.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna7.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna8.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna9.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna10.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna11.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna12.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna13.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna14.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna15.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xgna16.nsg13_lv_nmos^2)/g2)
let elements_n = integ((onoise_n.xdut.xopen.xlna.xcore.xenp.nsg13_lv_pmos^2 + onoise_n.xdut.xopen.xlna.xcore.xenq.nsg13_lv_pmos^2 + onoise_n.xdut.xopen.xlna.xcore.xenn.nsg13_lv_pmos^2 + onoise_n.xdut.xopen.xlna.xcore.xenr.nsg13_lv_pmos^2 + onoise_n.xdut.xopen.xlna.xcore.xesp.nsg13_lv_pmos^2 + onoise_n.xdut.xopen.xlna.xcore.xesn.nsg13_lv_pmos^2)/g2)
let elements = elements_p + elements_n
let cascodes = integ((onoise_n.xdut.xopen.xlna.xcore.xcnp.nsg13_lv_nmos^2 + onoise_n.xdut.xopen.xlna.xcore.xcnn.nsg13_lv_nmos^2)/g2)
let n_last = length(total) - 1
let noise_total_uvrms = 1e6*sqrt(total[n_last])
let noise_flicker_uvrms = 1e6*sqrt(flicker[n_last])
let noise_shot_uvrms = 1e6*sqrt(shot[n_last])
let noise_cascode_uvrms = 1e6*sqrt(cascodes[n_last])
let noise_elements_uvrms = 1e6*sqrt(elements[n_last])
let noise_elements_p_uvrms = 1e6*sqrt(elements_p[n_last])
let noise_elements_n_uvrms = 1e6*sqrt(elements_n[n_last])
let noise_rest_uvrms = 1e6*sqrt(total[n_last] - flicker[n_last] - shot[n_last] - elements[n_last] - cascodes[n_last])
print noise_total_uvrms noise_flicker_uvrms noise_shot_uvrms noise_elements_uvrms noise_elements_p_uvrms noise_elements_n_uvrms noise_cascode_uvrms noise_rest_uvrms

noise v(xdut.lout_p,xdut.lout_n) vin dec 20 100 10k
setplot noise3
write lna.raw inoise_spectrum
.endc
.end
