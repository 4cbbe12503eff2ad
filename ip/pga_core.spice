* pga core: nmos-input folded cascode on split input gates, passive cm sense
* op at tt (pga bench): 600 nA tail, 2 x 350 nA fold sources (300 fixed, 50 from the cmfb), 2 x 50 nA output branches,
* 100 nA cmfb; 1.16 uA from vdd with the references; outputs near vdd/2, summing nodes within 15 mV of them

.subckt pga_core inp inn xp xn odp odn outp outn vcm range hold ib ibcm vdd vss

* bias mirrors: every pmos copy from 4u/16u fingers at 50 nA, the reference two of them;
* wide fingers for a low vdss in the fold sources, whose headroom is the tightest
xpb ib ib vdd vdd sg13_lv_pmos w=8u l=16u ng=2                ; 100 nA reference
xsrp fp ib vdd vdd sg13_lv_pmos w=24u l=16u ng=6              ; 300 nA fixed share of the fold source: 384 um2 against flicker
xsrn fn ib vdd vdd sg13_lv_pmos w=24u l=16u ng=6
xptr ntr ib vdd vdd sg13_lv_pmos w=8u l=16u ng=2              ; 100 nA into the tail reference
xpkr nk ib vdd vdd sg13_lv_pmos w=4u l=16u                    ; 50 nA into the sink reference
xnkr nk nk vss vss sg13_lv_nmos w=2u l=16u ng=2               ; sink reference: the sinks are its copies
* tail mirror of self-cascode units: the 12.5u/1u top device runs at 50 times the W/L of the 2u/8u one
* below it, so the lower device keeps about 0.1 V and the tail current does not follow the tail node
xntr nr1 ntr vss vss sg13_lv_nmos w=2u l=8u                   ; tail reference unit
xntq ntr ntr nr1 vss sg13_lv_nmos w=12.5u l=1u
xnt nt1 ntr vss vss sg13_lv_nmos w=12u l=8u ng=6              ; 600 nA tail, six units: input gm against the white noise of the fold sources
xntc tail ntr nt1 vss sg13_lv_nmos w=75u l=1u ng=6
xpbn vbn ib vdd vdd sg13_lv_pmos w=4u l=16u                   ; 50 nA into the nmos cascode bias

* cascode bias
xbn vbn vbn nb vss sg13_lv_nmos w=1u l=4u                     ; same device and current as an nmos cascode: sinks' drains sit at nb
xbt nb vbn vss vss sg13_lv_nmos w=0.15u l=24u                 ; triode under xbn sets nb: sinks about 60 mV above vdss at ss_cold
xbs vbs vbn bs vss sg13_lv_nmos w=1u l=4u                     ; copy of the nmos stack: 50 nA out of the pmos stack
xbu bs vbn vss vss sg13_lv_nmos w=0.15u l=24u
xbpt pb vbs vdd vdd sg13_lv_pmos w=0.15u l=5.9u               ; triode from vdd sets the fold nodes at pb
xbpc vbs vbs pb vdd sg13_lv_pmos w=2u l=2u                    ; same device and current as a pmos cascode

* input pair on split gates: nmos, as it tunnels about a fifth of the pmos gate current and
* flickers about 2.5 times less per um2; the gate sits near the fold node, so little drain-overlap current
xmp fn gp tail vss sg13_lv_nmos w=8u l=4u ng=2               ; 32 um2, narrow: the overlap current grows with width
xmn fp gn tail vss sg13_lv_nmos w=8u l=4u ng=2

* gate bias: each gate follows its summing node at dc through a pmos follower (well on its source:
* no body effect) and an anti-parallel pair of diode-connected pmos that carries the gate current
xfp tail xp fwp fwp sg13_lv_pmos w=0.3u l=2u                  ; drain on the tail, about 0.1 V from its gate: femtoamperes into x
xfn tail xn fwn fwn sg13_lv_pmos w=0.3u l=2u
xfsp fwp ib vdd vdd sg13_lv_pmos w=0.15u l=40u                ; about 1 nA follower current
xfsn fwn ib vdd vdd sg13_lv_pmos w=0.15u l=40u
xgpa gp gp fwp fwp sg13_lv_pmos w=0.15u l=30u                 ; forward when the gate draws current; 30 um long: its zero-bias noise stays near the gate current's at ff_hot, and the gate node keeps enough conductance at ss_cold for a Newton operating point
xgpb fwp fwp gp fwp sg13_lv_pmos w=0.15u l=30u                ; forward when the gate sources current
xgna gn gn fwn fwn sg13_lv_pmos w=0.15u l=30u
xgnb fwn fwn gn fwn sg13_lv_pmos w=0.15u l=30u

* power-up reset of the split gates to their bias while the hold lasts
xhi holdb hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xhn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.5u
xrgp gp holdb fwp fwp sg13_lv_pmos w=0.15u l=0.5u
xrgn gn holdb fwn fwn sg13_lv_pmos w=0.15u l=0.5u
* cm sense bypassed during the hold, cm on both outputs and cmref on vcm: their strings alone charge
* them with 6.7 pS at ss_cold, a time constant near 0.2 s; wells on the sense nodes, so their
* junctions see no bias (nmos switches cost newton operating points, design notes)
xrcp cm holdb outp cm sg13_lv_pmos w=0.15u l=0.5u
xrcn cm holdb outn cm sg13_lv_pmos w=0.15u l=0.5u
xrcr cmref holdb vcm cmref sg13_lv_pmos w=0.15u l=0.5u

* folded cascode
xcpn odn vbs fn vdd sg13_lv_pmos w=2u l=2u                    ; 50 nA pmos cascode
xcpp odp vbs fp vdd sg13_lv_pmos w=2u l=2u
xcnn odn vbn kn vss sg13_lv_nmos w=1u l=4u                    ; 50 nA nmos cascode
xcnp odp vbn kp vss sg13_lv_nmos w=1u l=4u
xkn kn nk vss vss sg13_lv_nmos w=2u l=16u ng=2                ; 50 nA sink
xkp kp nk vss vss sg13_lv_nmos w=2u l=16u ng=2
xqrn fn s2 vdd vdd sg13_lv_pmos w=4u l=16u                    ; 50 nA controlled share of the fold source: the cm loop sets it
xqrp fp s2 vdd vdd sg13_lv_pmos w=4u l=16u

* cm sense: from each output two diode-connected pmos pairs in series meet at the dc mean of the
* outputs, and capacitors carry it above a few hertz; the reference gate gets the same from vcm, so
* the gate currents and the capacitive division of both cmfb inputs match
* 1u/2u pairs, as a zero-bias 0.15u/8u pair held cm with only 0.17 pS at ss_cold; two in series halve each
* pair's swing, so a string loads its output with about 1.7 nS at ff_hot (0.05 dB of ap gain)
xmap mp mp outp outp sg13_lv_pmos w=1u l=2u                   ; wells on the output side of each pair
xmbp outp outp mp outp sg13_lv_pmos w=1u l=2u
xmcp cm cm mp mp sg13_lv_pmos w=1u l=2u
xmdp mp mp cm mp sg13_lv_pmos w=1u l=2u
xman mn mn outn outn sg13_lv_pmos w=1u l=2u
xmbn outn outn mn outn sg13_lv_pmos w=1u l=2u
xmcn cm cm mn mn sg13_lv_pmos w=1u l=2u
xmdn mn mn cm mn sg13_lv_pmos w=1u l=2u
xmar mr mr vcm vcm sg13_lv_pmos w=1u l=2u                     ; two strings from vcm: cmref sees what cm sees from both outputs
xmbr vcm vcm mr vcm sg13_lv_pmos w=1u l=2u
xmcr cmref cmref mr mr sg13_lv_pmos w=1u l=2u
xmdr mr mr cmref mr sg13_lv_pmos w=1u l=2u
xmer ms ms vcm vcm sg13_lv_pmos w=1u l=2u
xmfr vcm vcm ms vcm sg13_lv_pmos w=1u l=2u
xmgr cmref cmref ms ms sg13_lv_pmos w=1u l=2u
xmhr ms ms cmref ms sg13_lv_pmos w=1u l=2u

* cmfb: sensed output cm against vcm in an nmos pair, whose gate current is a few fA and so drops
* about 2 mV across the sense strings at ss_cold; the vcm side's diode sets the controlled share of the fold sources
* its tail is the bias block's 100 nA sink on ibcm (flat down to 0.21 V on the pin)
xca s1 cm ibcm vss sg13_lv_nmos w=2u l=1u                     ; weak inversion, 2 um2
xcb s2 cmref ibcm vss sg13_lv_nmos w=2u l=1u
xcd1 s1 s1 vdd vdd sg13_lv_pmos w=4u l=16u                    ; dumps the output-side current
xcd2 s2 s2 vdd vdd sg13_lv_pmos w=4u l=16u                    ; 50 nA, falls as the output cm rises

* range inverter
xrip range_b range vdd vdd sg13_lv_pmos w=0.3u l=0.5u         ; static: small and slow
xrin range_b range vss vss sg13_lv_nmos w=0.3u l=0.5u

* range switches on the free plates of the lfp feedback units
xslp fbp range_b outn vss sg13_lv_nmos w=1u l=0.5u            ; lfp: units join cf through a transmission gate, as the output swings near vdd/2
xtlp fbp range outn vdd sg13_lv_pmos w=1u l=0.5u
xsap fbp range vcm vss sg13_lv_nmos w=1u l=0.5u               ; ap: units to ac ground
xsln fbn range_b outp vss sg13_lv_nmos w=1u l=0.5u
xtln fbn range outp vdd sg13_lv_pmos w=1u l=0.5u
xsan fbn range vcm vss sg13_lv_nmos w=1u l=0.5u

* input capacitors, 200 fF units (11.55 um square): the gate-current noise is referred through Cin; every unit on a summing node has its bottom plate (MINUS) there
xcip1 inp xp cap_cmim w=11.55u l=11.55u
xcip2 inp xp cap_cmim w=11.55u l=11.55u
xcip3 inp xp cap_cmim w=11.55u l=11.55u
xcip4 inp xp cap_cmim w=11.55u l=11.55u
xcip5 inp xp cap_cmim w=11.55u l=11.55u
xcip6 inp xp cap_cmim w=11.55u l=11.55u
xcip7 inp xp cap_cmim w=11.55u l=11.55u
xcip8 inp xp cap_cmim w=11.55u l=11.55u
xcip9 inp xp cap_cmim w=11.55u l=11.55u
xcip10 inp xp cap_cmim w=11.55u l=11.55u
xcip11 inp xp cap_cmim w=11.55u l=11.55u
xcip12 inp xp cap_cmim w=11.55u l=11.55u
xcip13 inp xp cap_cmim w=11.55u l=11.55u
xcip14 inp xp cap_cmim w=11.55u l=11.55u
xcip15 inp xp cap_cmim w=11.55u l=11.55u
xcip16 inp xp cap_cmim w=11.55u l=11.55u
xcip17 inp xp cap_cmim w=11.55u l=11.55u
xcip18 inp xp cap_cmim w=11.55u l=11.55u
xcip19 inp xp cap_cmim w=11.55u l=11.55u
xcip20 inp xp cap_cmim w=11.55u l=11.55u
xcin1 inn xn cap_cmim w=11.55u l=11.55u
xcin2 inn xn cap_cmim w=11.55u l=11.55u
xcin3 inn xn cap_cmim w=11.55u l=11.55u
xcin4 inn xn cap_cmim w=11.55u l=11.55u
xcin5 inn xn cap_cmim w=11.55u l=11.55u
xcin6 inn xn cap_cmim w=11.55u l=11.55u
xcin7 inn xn cap_cmim w=11.55u l=11.55u
xcin8 inn xn cap_cmim w=11.55u l=11.55u
xcin9 inn xn cap_cmim w=11.55u l=11.55u
xcin10 inn xn cap_cmim w=11.55u l=11.55u
xcin11 inn xn cap_cmim w=11.55u l=11.55u
xcin12 inn xn cap_cmim w=11.55u l=11.55u
xcin13 inn xn cap_cmim w=11.55u l=11.55u
xcin14 inn xn cap_cmim w=11.55u l=11.55u
xcin15 inn xn cap_cmim w=11.55u l=11.55u
xcin16 inn xn cap_cmim w=11.55u l=11.55u
xcin17 inn xn cap_cmim w=11.55u l=11.55u
xcin18 inn xn cap_cmim w=11.55u l=11.55u
xcin19 inn xn cap_cmim w=11.55u l=11.55u
xcin20 inn xn cap_cmim w=11.55u l=11.55u

* gate coupling capacitors, 4 pF units: the gate current's shot noise is referred through (Cin + Cf + Cc) / Cc;
* few and large, as four 2 pF units a gate lost the Newton operating point of the ac bench (ss_cold, gmin/10)
xccp1 gp xp cap_cmim w=51.6u l=51.6u
xccp2 gp xp cap_cmim w=51.6u l=51.6u
xccn1 gn xn cap_cmim w=51.6u l=51.6u
xccn2 gn xn cap_cmim w=51.6u l=51.6u

* feedback capacitors: one fixed unit, seven more in lfp
xcfp outn xp cap_cmim w=11.55u l=11.55u
xcfn outp xn cap_cmim w=11.55u l=11.55u
xcsp1 fbp xp cap_cmim w=11.55u l=11.55u
xcsp2 fbp xp cap_cmim w=11.55u l=11.55u
xcsp3 fbp xp cap_cmim w=11.55u l=11.55u
xcsp4 fbp xp cap_cmim w=11.55u l=11.55u
xcsp5 fbp xp cap_cmim w=11.55u l=11.55u
xcsp6 fbp xp cap_cmim w=11.55u l=11.55u
xcsp7 fbp xp cap_cmim w=11.55u l=11.55u
xcsn1 fbn xn cap_cmim w=11.55u l=11.55u
xcsn2 fbn xn cap_cmim w=11.55u l=11.55u
xcsn3 fbn xn cap_cmim w=11.55u l=11.55u
xcsn4 fbn xn cap_cmim w=11.55u l=11.55u
xcsn5 fbn xn cap_cmim w=11.55u l=11.55u
xcsn6 fbn xn cap_cmim w=11.55u l=11.55u
xcsn7 fbn xn cap_cmim w=11.55u l=11.55u

* cm sense capacitors, 100 fF units, bottom plates on the sense nodes
xcmp1 outp cm cap_cmim w=8.16u l=8.16u
xcmp2 outp cm cap_cmim w=8.16u l=8.16u
xcmp3 outp cm cap_cmim w=8.16u l=8.16u
xcmn1 outn cm cap_cmim w=8.16u l=8.16u
xcmn2 outn cm cap_cmim w=8.16u l=8.16u
xcmn3 outn cm cap_cmim w=8.16u l=8.16u
xcmr1 vcm cmref cap_cmim w=8.16u l=8.16u
xcmr2 vcm cmref cap_cmim w=8.16u l=8.16u
xcmr3 vcm cmref cap_cmim w=8.16u l=8.16u
xcmr4 vcm cmref cap_cmim w=8.16u l=8.16u
xcmr5 vcm cmref cap_cmim w=8.16u l=8.16u
xcmr6 vcm cmref cap_cmim w=8.16u l=8.16u
* to ground: halve the cm loop gain above a few hertz, for cm loop margin
xcmg1 vss cm cap_cmim w=8.16u l=8.16u
xcmg2 vss cm cap_cmim w=8.16u l=8.16u
xcmg3 vss cm cap_cmim w=8.16u l=8.16u
xcmg4 vss cm cap_cmim w=8.16u l=8.16u
xcmg5 vss cm cap_cmim w=8.16u l=8.16u
xcmg6 vss cm cap_cmim w=8.16u l=8.16u
xcrg1 vss cmref cap_cmim w=8.16u l=8.16u
xcrg2 vss cmref cap_cmim w=8.16u l=8.16u
xcrg3 vss cmref cap_cmim w=8.16u l=8.16u
xcrg4 vss cmref cap_cmim w=8.16u l=8.16u
xcrg5 vss cmref cap_cmim w=8.16u l=8.16u
xcrg6 vss cmref cap_cmim w=8.16u l=8.16u

* wire loads
xwxp xp vss cparasitic c=5f
xwxn xn vss cparasitic c=5f
xwgp gp vss cparasitic c=5f
xwgn gn vss cparasitic c=5f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
.ends pga_core
