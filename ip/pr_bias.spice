* pseudo-resistor gate bias and common-mode references
* op at tt: 100 nA in; the lna stacks carry a replica's current, the pga half copies a voltage;
* the hold joins the lna summing nodes to their outputs and holds the stack gates at vss for about 1 ms

.subckt pr_bias ib vg_lna vg_pga vcm_lna vcm_pga hold vdd vss

* current mirrors
xpi ib ib vdd vdd sg13_lv_pmos w=1u l=4u                     ; 100 nA reference
xpcp vcm_pga ib vdd vdd sg13_lv_pmos w=0.5u l=4u             ; 50 nA into the pga cm reference
xpap pp ib vdd vdd sg13_lv_pmos w=1u l=20u                   ; about 20 nA follower current, pga
xpsk sink ib vdd vdd sg13_lv_pmos w=1u l=20u                 ; about 20 nA into the sink reference
xnsk sink sink vss vss sg13_lv_nmos w=2u l=10u ng=10         ; sink reference, ten fingers of 0.2 um
xnrp qp sink vss vss sg13_lv_nmos w=0.2u l=10u               ; 2 nA replica current, pga
xnbp vg_pga sink vss vss sg13_lv_nmos w=0.2u l=10u           ; 2 nA level-shift current, pga

* lna cm reference: half the supply, centred between the tail limits of the core
xcl1 vdd vcm_lna vcm_lna vdd sg13_lv_pmos w=1u l=5u          ; two equal diode pmos, each well on its own source: vcm at vdd/2;
xcl2 vcm_lna vss vss vcm_lna sg13_lv_pmos w=1u l=5u          ; 0.6 uA at tt: with 0.15u/20u a mismatch sample held vcm at 0.34 V and the stack gates at vss

* lna stack current: a ptat fraction of ib forced through a replica of 500 stack devices
* every ratio is built from equal 0.2 um fingers, since narrow devices do not scale with W;
* the last pair is 40 um long so that its zero-Vgs current stays below the copy at ff_hot
xnl1 pl1 sink vss vss sg13_lv_nmos w=0.2u l=10u              ; 2 nA, one finger of the sink reference
xpl1 pl1 pl1 vdd vdd sg13_lv_pmos w=5u l=10u ng=25
xpl2 nl2 pl1 vdd vdd sg13_lv_pmos w=0.2u l=10u               ; 80 pA
xnl2 nl2 nl2 vss vss sg13_lv_nmos w=0.2u l=40u
xnl3 ql nl2 vss vss sg13_lv_nmos w=0.2u l=40u                ; 80 pA: 0.16 pA a stack device, f_L near 0.15 Hz at tt
xrl ql vg_lna vcm_lna vcm_lna sg13_lv_pmos w=150u l=10u ng=500 ; 0.3 um fingers as in the stack
xfl vss ql vg_lna vg_lna sg13_lv_pmos w=1u l=2u                ; follower closes the loop: ql high lifts vg_lna
xpfl vg_lna ib vdd vdd sg13_lv_pmos w=1u l=40u               ; 10 nA follower current
xcql ql vss cap_cmim w=18.2u l=18.2u                         ; dominant pole of the replica loop

* pga cm reference: a replica of the pga input nmos on a weak nmos that stands for its tail
xcp1 vcm_pga vcm_pga cps vss sg13_lv_nmos w=0.15u l=4u       ; input-like Vgs, about 0.3 V
xcp2 cps vcm_pga vss vss sg13_lv_nmos w=0.15u l=20u          ; weak: about 0.15 V of tail headroom under it

* pga gate bias: vg = vcm - Vsg(replica) + Vsg(follower) - Vsg(shift), all at L = 10 um like the stack
xrp qp qp vcm_pga vcm_pga sg13_lv_pmos w=6u l=10u
xfp vss qp pp pp sg13_lv_pmos w=0.15u l=10u
xsp vg_pga vg_pga pp pp sg13_lv_pmos w=24u l=10u ng=4

* power-up hold: a cmim charged by a mirrored bias current times the release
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
