vierec headroom: least Vds - Vdsat of each device group of both OTAs and CMFBs, at rest and at full swing
.include ../ip/lna.spice
.include ../ip/pga.spice
.include ../ip/vierec.spice
.include datum.inc
* the options under which the ac bench finds its Newton operating point at every corner
.option gmin=1e-15 method=gear itl1=2000 pivtol=1e-20

* supplies and range pin (ap first)
vdd vdd vss {vdd}
vlna vdd_lna vss {vdd}
vrange range_drive vss dc {vdd}
rrange range_drive range 10k

* electrodes: 1 V differential for the ac runs; each tone's amplitude is set below from the
* gain that the ac run measures at its frequency, so the swing is the same at every corner
vsp sp vss dc 0 ac 0.5 sin(0 0 1k)
vsn sn vss dc 0 ac 0.5 180 sin(0 0 1k)
rep sp inp 100k
ren sn inn 100k

xdut inp inn outp outn range vdd_lna vdd vss vierec
cloadp outp vss 2p
cloadn outn vss 2p

.control
* Device groups: each list names the devices of one group under its core. Every device that
* carries signal current or sets a bias current from its drain is listed; diode-connected
* devices (Vds = Vgs), the pga cmfb degeneration and the cascode-bias stack bottoms (triode by
* design), the reset switches (off) and the neutralising dummies (no drain current) are not.
set lna = xdut.xopen.xlna.xcore
set pga = xdut.xopen.xpga.xcore
* lna: input pmos, input nmos, nmos cascodes, pmos tail (fixed and cmfb-controlled shares),
* nmos tail, cmfb sense pairs and their tails; bias: the pmos sources that feed the tail,
* cmfb, gate and cascode references, the gate followers and their sinks, and the sources, follower
* and sink of the gate elements' replica (the elements sit at zero Vds and are not listed)
set lna_in_p = ( xmpp xmpn )
* thick-oxide devices of the lna (their own model name): the input pmos above and the gate followers
set lna_bias_hv = ( xfp xfn xfg )
set lna_in_n = ( xmnp xmnn )
set lna_casc_n = ( xcnp xcnn )
set lna_tail_p = ( xptf xptc )
set lna_tail_n = ( xnt )
set lna_cmfb_n = ( xcp1 xcp2 xcn1 xcn2 xncp xncn )
set lna_bias_p = ( xpnr xpcr xpgr xpbn xpfr xpgf )
set lna_bias_n = ( xnfp xnfn xnfg xnkd xnsf xnfv )
* pga: nmos input pair, its tail (with its cascode), fold sinks, nmos cascodes, pmos cascodes with
* the fold sources, cmfb pair; bias: the cascode-bias source and copy stack, the tail and sink
* reference sources, the gate followers and their current sources
set pga_in_n = ( xmp xmn )
set pga_tail_n = ( xnt xntc )
set pga_sink_n = ( xkn xkp )
set pga_casc_n_n = ( xcnn xcnp )
set pga_casc_p_p = ( xcpn xcpp xsrp xsrn xqrn xqrp )
set pga_cmfb_n = ( xca xcb )
set pga_bias_p = ( xpbn xptr xpkr xfp xfn xfsp xfsn )
set pga_bias_n = ( xbs )

* Vds and Vdsat of every listed device in every analysis
foreach d $lna_tail_p $lna_bias_p
  save @n.{$lna}.{$d}.nsg13_lv_pmos[vds] @n.{$lna}.{$d}.nsg13_lv_pmos[vdss]
end
foreach d $lna_in_p
  save @n.{$lna}.{$d}.nsg13_hv_pmos[vds] @n.{$lna}.{$d}.nsg13_hv_pmos[vdss]
end
foreach d $lna_bias_hv
  save @n.{$lna}.{$d}.nsg13_hv_nmos[vds] @n.{$lna}.{$d}.nsg13_hv_nmos[vdss]
end
foreach d $lna_in_n $lna_casc_n $lna_tail_n $lna_cmfb_n $lna_bias_n
  save @n.{$lna}.{$d}.nsg13_lv_nmos[vds] @n.{$lna}.{$d}.nsg13_lv_nmos[vdss]
end
foreach d $pga_casc_p_p $pga_bias_p
  save @n.{$pga}.{$d}.nsg13_lv_pmos[vds] @n.{$pga}.{$d}.nsg13_lv_pmos[vdss]
end
foreach d $pga_in_n $pga_tail_n $pga_sink_n $pga_casc_n_n $pga_cmfb_n $pga_bias_n
  save @n.{$pga}.{$d}.nsg13_lv_nmos[vds] @n.{$pga}.{$d}.nsg13_lv_nmos[vdss]
end
save v(vss) v(xdut.xopen.hold) v(vdd) v(xdut.lout_p) v(xdut.lout_n) v(outp) v(outn)

* 1: operating point (ap range)
op
let hold_pct = 100*(v(xdut.xopen.hold) - v(vss))/(v(vdd) - v(vss))
print hold_pct

* 2: ap range, 1 kHz tone for 200 mV per side at the pga output: the amplitude starts from the
* small-signal gain and is rescaled by the measured swing until it is reached (the stage
* compresses near full swing); the swing is half the differential output's excursion.
* Values that cross plots are kept in shell variables.
ac lin 1 1k 1k
let amp = 0.202/(abs(v(outp)) + abs(v(outn)))
set amp = "$&amp"
repeat 6
  alter @vsp[sin] = [ 0 $amp 1k ]
  alter @vsn[sin] = [ 0 -$amp 1k ]
  tran 2u 3m 0 5u
  let half = (v(outp) - v(outn))/2
  let swing = 1000*vecmax(abs(half - half[0]))
  echo "ap tone of $amp V a side: $&swing mV a side"
  if swing >= 200
    break
  end
  let amp = $amp*204/swing
  set amp = "$&amp"
end
set ap_plot = $curplot
let swing_pga_mv = swing
print swing_pga_mv

* 3: lfp range, 100 Hz tone for 60 mV per side at the lna output, sized in the same way
alter vrange dc=0
alter @vsp[sin] = [ 0 0 100 ]
alter @vsn[sin] = [ 0 0 100 ]
ac lin 1 100 100
let amp = 0.0606/(abs(v(xdut.lout_p)) + abs(v(xdut.lout_n)))
set amp = "$&amp"
repeat 6
  alter @vsp[sin] = [ 0 $amp 100 ]
  alter @vsn[sin] = [ 0 -$amp 100 ]
  tran 20u 20m 0 50u
  let half = (v(xdut.lout_p) - v(xdut.lout_n))/2
  let swing = 1000*vecmax(abs(half - half[0]))
  echo "lfp tone of $amp V a side: $&swing mV a side at the lna"
  if swing >= 60
    break
  end
  let amp = $amp*61.2/swing
  set amp = "$&amp"
end
set lfp_plot = $curplot
let swing_lna_mv = swing
print swing_lna_mv

* |Vds| - |Vdsat| of each device in the three analyses, as hr_GROUP__DEVICE (V)
foreach p op1 $ap_plot $lfp_plot
  setplot $p
  set hr = ( )
  foreach d $lna_in_p
    let hr_lna_in_p__{$d} = abs(@n.{$lna}.{$d}.nsg13_hv_pmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_hv_pmos[vdss])
    set hr = ( $hr hr_lna_in_p__{$d} )
  end
  foreach d $lna_in_n
    let hr_lna_in_n__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_lna_in_n__{$d} )
  end
  foreach d $lna_casc_n
    let hr_lna_casc_n__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_lna_casc_n__{$d} )
  end
  foreach d $lna_tail_p
    let hr_lna_tail_p__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_pmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_pmos[vdss])
    set hr = ( $hr hr_lna_tail_p__{$d} )
  end
  foreach d $lna_tail_n
    let hr_lna_tail_n__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_lna_tail_n__{$d} )
  end
  foreach d $lna_cmfb_n
    let hr_lna_cmfb__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_lna_cmfb__{$d} )
  end
  foreach d $lna_bias_p
    let hr_lna_bias__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_pmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_pmos[vdss])
    set hr = ( $hr hr_lna_bias__{$d} )
  end
  foreach d $lna_bias_n
    let hr_lna_bias__{$d} = abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_lna_bias__{$d} )
  end
  foreach d $lna_bias_hv
    let hr_lna_bias__{$d} = abs(@n.{$lna}.{$d}.nsg13_hv_nmos[vds]) - abs(@n.{$lna}.{$d}.nsg13_hv_nmos[vdss])
    set hr = ( $hr hr_lna_bias__{$d} )
  end
  foreach d $pga_in_n
    let hr_pga_in__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_pga_in__{$d} )
  end
  foreach d $pga_tail_n
    let hr_pga_tail__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_pga_tail__{$d} )
  end
  foreach d $pga_sink_n
    let hr_pga_sink__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_pga_sink__{$d} )
  end
  foreach d $pga_casc_n_n
    let hr_pga_casc_n__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_pga_casc_n__{$d} )
  end
  foreach d $pga_casc_p_p
    let hr_pga_casc_p__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_pmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_pmos[vdss])
    set hr = ( $hr hr_pga_casc_p__{$d} )
  end
  foreach d $pga_cmfb_n
    let hr_pga_cmfb__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_pga_cmfb__{$d} )
  end
  foreach d $pga_bias_p
    let hr_pga_bias__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_pmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_pmos[vdss])
    set hr = ( $hr hr_pga_bias__{$d} )
  end
  foreach d $pga_bias_n
    let hr_pga_bias__{$d} = abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vds]) - abs(@n.{$pga}.{$d}.nsg13_lv_nmos[vdss])
    set hr = ( $hr hr_pga_bias__{$d} )
  end
  write headroom.raw $hr
  set appendwrite
end
.endc
.end
