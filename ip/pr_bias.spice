* pseudo-resistor gate bias and common-mode references
* op at tt: 100 nA in; each stage's stacks carry a replica's current at that stage's cm reference;
* the hold holds the stack gates at vss while each replica loop settles behind a pass switch

.subckt pr_bias ib vg_lna vg_pga vcm_lna vcm_pga hold vdd vss

* current mirrors
xpi ib ib vdd vdd sg13_lv_pmos w=1u l=4u                     ; 100 nA reference
xpsk sink ib vdd vdd sg13_lv_pmos w=1u l=20u                 ; about 20 nA into the sink reference
xnsk sink sink vss vss sg13_lv_nmos w=2u l=40u ng=10         ; ten fingers of 0.2 um, 40 um long: Vgs 0.1 V at ff_hot (55 mV at 10 um)

* lna cm reference: half the supply, centred between the tail limits of the core
xcl1 vdd vcm_lna vcm_lna vdd sg13_lv_pmos w=1u l=5u          ; two equal diode pmos, each well on its own source: vcm at vdd/2;
xcl2 vcm_lna vss vss vcm_lna sg13_lv_pmos w=1u l=5u          ; 0.6 uA at tt: with 0.15u/20u a mismatch sample held vcm at 0.34 V and the stack gates at vss

* lna stack current: a ptat fraction of ib forced through a replica of 500 stack devices
* every ratio is built from equal fingers, since narrow devices do not scale with W. the 80 pA pair
* is two stacks of short devices, whose threshold is higher: at ff_hot and zero Vgs a 0.2u/40u nmos
* carries 310 pA, sixteen 0.15u/0.13u in series 8 pA
xnl1 pl1 sink vss vss sg13_lv_nmos w=0.2u l=40u              ; 2 nA, one finger of the sink reference
xpl1 pl1 pl1 vdd vdd sg13_lv_pmos w=5u l=10u ng=25
xpl2 nl2 pl1 vdd vdd sg13_lv_pmos w=0.2u l=10u               ; 80 pA
xnl2a nl2 nl2 nl21 vss sg13_lv_nmos w=0.2u l=0.13u            ; diode: 16 in series
xnl2b nl21 nl2 nl22 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2c nl22 nl2 nl23 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2d nl23 nl2 nl24 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2e nl24 nl2 nl25 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2f nl25 nl2 nl26 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2g nl26 nl2 nl27 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2h nl27 nl2 nl28 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2i nl28 nl2 nl29 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2j nl29 nl2 nl210 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2k nl210 nl2 nl211 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2l nl211 nl2 nl212 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2m nl212 nl2 nl213 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2n nl213 nl2 nl214 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2o nl214 nl2 nl215 vss sg13_lv_nmos w=0.2u l=0.13u
xnl2p nl215 nl2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl3a ql nl2 nl31 vss sg13_lv_nmos w=0.2u l=0.13u             ; 80 pA: 0.16 pA a stack device
xnl3b nl31 nl2 nl32 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3c nl32 nl2 nl33 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3d nl33 nl2 nl34 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3e nl34 nl2 nl35 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3f nl35 nl2 nl36 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3g nl36 nl2 nl37 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3h nl37 nl2 nl38 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3i nl38 nl2 nl39 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3j nl39 nl2 nl310 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3k nl310 nl2 nl311 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3l nl311 nl2 nl312 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3m nl312 nl2 nl313 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3n nl313 nl2 nl314 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3o nl314 nl2 nl315 vss sg13_lv_nmos w=0.2u l=0.13u
xnl3p nl315 nl2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrl ql vgl vcm_lna vcm_lna sg13_lv_pmos w=150u l=10u ng=500  ; 0.3 um fingers as in the stack
xfl vss ql vgl vgl sg13_lv_pmos w=4u l=1u                    ; follower closes the loop: ql high lifts vgl; wide for a low Vsg, so ql stays clear of vss at ss_cold
xpfl vgl ib vdd vdd sg13_lv_pmos w=1u l=20u                  ; 20 nA: slews the replica's 10 pF gate at 2 mV/us
xcql ql vss cap_cmim w=18.2u l=18.2u                         ; dominant pole of the replica loop

* pga cm reference: half the supply, the middle of the folded cascode's output window
xcp1 vdd vcm_pga vcm_pga vdd sg13_lv_pmos w=0.3u l=22u        ; pmos diodes, each well on its own source; the longer one on top puts vcm a few mV under vdd/2,
* where the pmos and nmos halves of the output stack keep equal margins at ss_cold
xcp2 vcm_pga vss vss vcm_pga sg13_lv_pmos w=0.3u l=20u        ; a few nA: stiff against the 133 pA of the replica

* pga stack current: the same ptat copy as the lna's, forced through its own replica at vcm_pga
xnp1 pp1 sink vss vss sg13_lv_nmos w=0.2u l=40u              ; 2 nA, one finger of the sink reference
xpp1 pp1 pp1 vdd vdd sg13_lv_pmos w=3u l=10u ng=15
xpp2 np2 pp1 vdd vdd sg13_lv_pmos w=0.2u l=10u               ; 133 pA
xnp2a np2 np2 np21 vss sg13_lv_nmos w=0.2u l=0.13u            ; diode: 16 in series, as the lna pair
xnp2b np21 np2 np22 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2c np22 np2 np23 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2d np23 np2 np24 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2e np24 np2 np25 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2f np25 np2 np26 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2g np26 np2 np27 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2h np27 np2 np28 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2i np28 np2 np29 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2j np29 np2 np210 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2k np210 np2 np211 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2l np211 np2 np212 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2m np212 np2 np213 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2n np213 np2 np214 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2o np214 np2 np215 vss sg13_lv_nmos w=0.2u l=0.13u
xnp2p np215 np2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnp3a qp np2 np31 vss sg13_lv_nmos w=0.2u l=0.13u             ; 133 pA: about 1.1 TOhm a stack
xnp3b np31 np2 np32 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3c np32 np2 np33 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3d np33 np2 np34 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3e np34 np2 np35 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3f np35 np2 np36 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3g np36 np2 np37 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3h np37 np2 np38 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3i np38 np2 np39 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3j np39 np2 np310 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3k np310 np2 np311 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3l np311 np2 np312 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3m np312 np2 np313 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3n np313 np2 np314 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3o np314 np2 np315 vss sg13_lv_nmos w=0.2u l=0.13u
xnp3p np315 np2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xrp qp vgp vcm_pga vcm_pga sg13_lv_pmos w=420u l=10u ng=1400 ; 0.3 um fingers as in the stack: 0.1 pA a device at tt,
* little stack current beside Cf's at 100 Hz, against the distortion of the stacks (see the design notes)
xfp vss qp vgp vgp sg13_lv_pmos w=4u l=1u                    ; follower closes the loop: qp high lifts vgp
xpfp vgp ib vdd vdd sg13_lv_pmos w=1u l=20u                  ; 20 nA follower current
xcqp qp vss cap_cmim w=18.2u l=18.2u                         ; dominant pole of the replica loop

* power-up hold: a cmim charged by a mirrored bias current times the release
xpd1 dly ib pd1 vdd sg13_lv_pmos w=0.15u l=40u              ; two in series: about 0.8 nA
xpd2 pd1 ib vdd vdd sg13_lv_pmos w=0.15u l=40u
xcd1 dly vss cap_cmim w=18u l=18u                            ; two units, about 1 pF
xcd2 dly vss cap_cmim w=18u l=18u
xi1p hb dly vdd vdd sg13_lv_pmos w=0.15u l=4u                ; long devices: little crowbar current on the slow edge
xi1n hb dly vss vss sg13_lv_nmos w=0.15u l=4u
xi2p hc hb vdd vdd sg13_lv_pmos w=0.15u l=4u
xi2n hc hb vss vss sg13_lv_nmos w=0.15u l=4u
xi3p hold hc vdd vdd sg13_lv_pmos w=0.15u l=4u
xi3n hold hc vss vss sg13_lv_nmos w=0.15u l=4u
xi4p holdn hold vdd vdd sg13_lv_pmos w=0.15u l=4u
xi4n holdn hold vss vss sg13_lv_nmos w=0.15u l=4u

* stack gates at vss during the hold, each replica loop running behind its pass switch meanwhile;
* the pass switches close one inverter after the clamps open (clamps on hb, which falls slowly with
* dly, still conducted then and pulled vgl to 0.08 V)
xhl vg_lna hold vss vss sg13_lv_nmos w=0.15u l=2u            ; holds the lna stack gates at vss
xhp vg_pga hold vss vss sg13_lv_nmos w=0.15u l=2u            ; holds the pga stack gates at vss
xsl vg_lna holdn vgl vss sg13_lv_nmos w=0.15u l=2u           ; pass switch: the stack gates' 0.2 pF against the loop's 10 pF at the release;
xsp vg_pga holdn vgp vss sg13_lv_nmos w=0.15u l=2u           ; long, so that little of the loop leaks into the held gates

* loop boost during the hold: the power-up leaves ql and qp at their cm reference, and 80 pA alone
* takes milliseconds to pull them down. off, each boost device has its gate at vss and its source at
* vdd, since an nmos switch at zero Vgs passed 0.48 nA into ql at ff_hot
xbg bgate hold sink vss sg13_lv_nmos w=0.15u l=40u           ; boost gate: the sink reference's during the hold
xbz bgate holdn vss vss sg13_lv_nmos w=0.15u l=40u           ; vss after it
xbl ql bgate holdn vss sg13_lv_nmos w=0.2u l=160u            ; a quarter of one sink finger: about six times the replica current
xbp qp bgate holdn vss sg13_lv_nmos w=0.2u l=160u
.ends pr_bias
