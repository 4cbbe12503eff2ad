* pseudo-resistor gate bias and common-mode references
* op at tt: 100 nA in, vcm_lna and vcm_pga at 0.40 V, each vg 58 mV above its vcm (1.6 TOhm stacks), about 0.3 uA in all;
* the hold releases the stack gates about 1 ms after power-up

.subckt pr_bias ib vg_lna vg_pga vcm_lna vcm_pga vdd vss

* current mirrors
xpi ib ib vdd vdd sg13_lv_pmos w=1u l=4u                     ; 100 nA reference
xpcl vcm_lna ib vdd vdd sg13_lv_pmos w=0.5u l=4u             ; 50 nA into the lna cm reference
xpcp vcm_pga ib vdd vdd sg13_lv_pmos w=0.5u l=4u             ; 50 nA into the pga cm reference
xpal pl ib vdd vdd sg13_lv_pmos w=1u l=20u                   ; about 20 nA follower current, lna
xpap pp ib vdd vdd sg13_lv_pmos w=1u l=20u                   ; about 20 nA follower current, pga
xpsk sink ib vdd vdd sg13_lv_pmos w=1u l=20u                 ; about 20 nA into the sink reference
xnsk sink sink vss vss sg13_lv_nmos w=2u l=10u ng=10         ; sink reference, ten fingers of 0.2 um
xnrl ql sink vss vss sg13_lv_nmos w=0.2u l=10u               ; 2 nA replica current, lna
xnbl vg_lna sink vss vss sg13_lv_nmos w=0.2u l=10u           ; 2 nA level-shift current, lna
xnrp qp sink vss vss sg13_lv_nmos w=0.2u l=10u               ; 2 nA replica current, pga
xnbp vg_pga sink vss vss sg13_lv_nmos w=0.2u l=10u           ; 2 nA level-shift current, pga

* cm references: a replica of the lna input nmos on a weak nmos that stands for its tail
xcl1 vcm_lna vcm_lna cls vss sg13_lv_nmos w=0.15u l=4u       ; input-like Vgs, about 0.3 V
xcl2 cls vcm_lna vss vss sg13_lv_nmos w=0.15u l=20u          ; weak: about 0.15 V of tail headroom under it
xcp1 vcm_pga vcm_pga cps vss sg13_lv_nmos w=0.15u l=4u
xcp2 cps vcm_pga vss vss sg13_lv_nmos w=0.15u l=20u

* gate bias: vg = vcm - Vsg(replica) + Vsg(follower) - Vsg(shift), all at L = 10 um like the stack
* so the stack's Vth drops out and only a PTAT log of the current densities is left
xrl ql ql vcm_lna vcm_lna sg13_lv_pmos w=6u l=10u            ; replica: 2 nA at 40x the stack device's W/L
xfl vss ql pl pl sg13_lv_pmos w=0.15u l=10u                  ; follower: 20 nA at the stack device's W/L
xsl vg_lna vg_lna pl pl sg13_lv_pmos w=24u l=10u ng=4        ; shift: 2 nA at 160x
xrp qp qp vcm_pga vcm_pga sg13_lv_pmos w=6u l=10u
xfp vss qp pp pp sg13_lv_pmos w=0.15u l=10u
xsp vg_pga vg_pga pp pp sg13_lv_pmos w=24u l=10u ng=4

* power-up hold: a cmim charged by a mirrored bias current times the release
* the gates stay at vss about 1 ms, so the summing nodes charge to their outputs through the
* stacks (a few hundred microseconds at tt) before they turn into TOhm
xpd1 dly ib pd1 vdd sg13_lv_pmos w=0.15u l=40u              ; two in series: about 0.8 nA
xpd2 pd1 ib vdd vdd sg13_lv_pmos w=0.15u l=40u
xcd1 dly vss cap_cmim w=18u l=18u                            ; four units, about 2 pF
xcd2 dly vss cap_cmim w=18u l=18u
xcd3 dly vss cap_cmim w=18u l=18u
xcd4 dly vss cap_cmim w=18u l=18u
xi1p hb dly vdd vdd sg13_lv_pmos w=0.15u l=4u                ; long devices: little crowbar current on the slow edge
xi1n hb dly vss vss sg13_lv_nmos w=0.15u l=4u
xi2p hc hb vdd vdd sg13_lv_pmos w=0.15u l=4u
xi2n hc hb vss vss sg13_lv_nmos w=0.15u l=4u
xi3p hold hc vdd vdd sg13_lv_pmos w=0.15u l=4u
xi3n hold hc vss vss sg13_lv_nmos w=0.15u l=4u
xhl vg_lna hold vss vss sg13_lv_nmos w=1u l=0.5u             ; holds the lna stack gates at vss
xhp vg_pga hold vss vss sg13_lv_nmos w=1u l=0.5u             ; holds the pga stack gates at vss
.ends pr_bias
