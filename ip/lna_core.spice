* lna core
* op at tt: 2.0 uA through each inverter, outputs at vcm; every input gate is ac-coupled from its summing node

.subckt lna_core inp inn xp xn odp odn outp outn vcm ib ibcm hold vdd_lna vss

* bias mirrors
xpb ib ib vdd_lna vdd_lna sg13_lv_pmos w=3u l=4u              ; 200 nA reference, long L for tail accuracy, wide for a low Vdsat in the tail
xptf tp ib vdd_lna vdd_lna sg13_lv_pmos w=36u l=4u ng=12      ; 2.4 uA fixed share of the pmos tail
xpnr nr ib vdd_lna vdd_lna sg13_lv_pmos w=3u l=4u             ; 200 nA into the nmos tail reference
xnr nr nr vss vss sg13_lv_nmos w=2u l=2u                      ; tail reference unit
xnt tn nr vss vss sg13_lv_nmos w=40u l=2u ng=20               ; 4.0 uA nmos tail, twenty units
xpc ibcm ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA cmfb reference
xpcr ncr ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA into the cmfb tail reference
xncr ncr ncr vss vss sg13_lv_nmos w=1u l=4u
xncp cp ncr vss vss sg13_lv_nmos w=2u l=4u ng=2               ; 200 nA tail of cmfb pair p
xncn cn ncr vss vss sg13_lv_nmos w=2u l=4u ng=2               ; 200 nA tail of cmfb pair n

* input gate and cascode references
xpgr gnr ibcm vdd_lna vdd_lna sg13_lv_pmos w=0.5u l=4u        ; 50 nA into the nmos gate reference
xngr gnr gnr tr vss sg13_lv_nmos w=10u l=0.5u                 ; input nmos at 1/40 of its width: same Vgs
xntr tr tr vss vss sg13_lv_nmos w=1u l=2u                     ; tail stand-in: puts tn near 0.2 V
xpbn vbn ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA into the cascode bias
xnbc vbn vbn kb vss sg13_lv_nmos w=0.3u l=12u                  ; cascode replica at about 60 times its current density: about 150 mV above tn
xnbk kb kb vss vss sg13_lv_nmos w=2u l=2u                      ; tail stand-in as xntr at twice the current: kb follows tn over the corners

* followers: each pmos gate bias tracks its summing node at dc
xfp tp xp fop vss sg13_lv_nmos w=1u l=0.5u                    ; 20 nA at about 0.1 V Vgs: gate leak in femtoamperes
xfn tp xn fon vss sg13_lv_nmos w=1u l=0.5u
xpfr nfr ibcm vdd_lna vdd_lna sg13_lv_pmos w=0.5u l=4u        ; 50 nA into the follower sink reference
xnfr nfr nfr vss vss sg13_lv_nmos w=15u l=4u ng=15
xnfp fop nfr vss vss sg13_lv_nmos w=6u l=4u ng=6              ; 20 nA follower sink: its Vgs takes up the elements' drop
xnfn fon nfr vss vss sg13_lv_nmos w=6u l=4u ng=6

* gate bias elements: one pmos each, diode-connected toward the bias node, so its current is
* exponential in one direction and limited to its zero-Vsg current in the other; an anti-parallel
* pair lost the Newton operating point of the ac bench at tt
xepp gpp mpp mpp gpp sg13_lv_pmos w=2u l=8u                  ; two in series: each carries the gate current, so their noise and
xepq mpp fop fop mpp sg13_lv_pmos w=2u l=8u                  ; conductance are half of one; narrow, so their reverse current stays small at ff_hot
xepn gpn mpn mpn gpn sg13_lv_pmos w=2u l=8u
xepr mpn fon fon mpn sg13_lv_pmos w=2u l=8u
xenp gnp gnr gnr gnp sg13_lv_pmos w=0.15u l=20u                ; one each way: the nmos gate current changes sign over the corners
xenq gnr gnp gnp gnr sg13_lv_pmos w=0.15u l=20u                ; weak, so that their noise stays near 2qI (about 2 pA at ff_hot)
xenn gnn gnr gnr gnn sg13_lv_pmos w=0.15u l=20u
xenr gnr gnn gnn gnr sg13_lv_pmos w=0.15u l=20u

* power-up reset: summing nodes to their outputs, split gates to their bias
* the summing-node switches are pmos with the well on the output, so their junctions see no bias;
* their gate swings only up to tp, since at vdd it tunnels half a picoampere into x at ff_hot
xhi holdb hold tp tp sg13_lv_pmos w=0.3u l=0.5u
xhn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.5u
xrxp xp holdb mxp mxp sg13_lv_pmos w=0.3u l=0.5u                ; a T-switch: two in series, about 2 MOhm at ss_cold, and when open
xrxq mxp holdb outn outn sg13_lv_pmos w=0.3u l=0.5u             ; the middle node is held at vcm, so their leakage goes to an ac ground
xrxm mxp hold vcm vcm sg13_lv_pmos w=0.3u l=0.5u                ; (harmless at the virtual ground) instead of across Cf, where it set f_L at ff_hot
xrxn xn holdb mxn mxn sg13_lv_pmos w=0.3u l=0.5u
xrxr mxn holdb outp outp sg13_lv_pmos w=0.3u l=0.5u
xrxo mxn hold vcm vcm sg13_lv_pmos w=0.3u l=0.5u
xrpp gpp hold fop vss sg13_lv_nmos w=0.15u l=0.5u
xrpn gpn hold fon vss sg13_lv_nmos w=0.15u l=0.5u
xrnp gnp hold gnr vss sg13_lv_nmos w=0.15u l=5u
xrnn gnn hold gnr vss sg13_lv_nmos w=0.15u l=5u

* current-reuse inverters, nmos side cascoded
xmpp odn gpp tp tp sg13_lv_pmos w=150u l=2u ng=15             ; 300 um2 on flicker; its gate current goes with W (overlap), so W is traded against flicker at ff_hot
xcnp odn vbn dnn vss sg13_lv_nmos w=40u l=1u ng=4
xmnp dnn gnp tn vss sg13_lv_nmos w=400u l=0.5u ng=40          ; 200 um2: nmos flickers a third as much per um2
xmpn odp gpn tp tp sg13_lv_pmos w=150u l=2u ng=15

* neutralisation: each pmos gate sees the opposite output through a dummy's two overlaps,
* so the Cgd of the uncascoded input carries almost no Miller multiple of the differential swing;
* the pmos dummy is kept 10 % short of full cancellation, since a gate node driven past it peaks;
* the nmos dummies cancel the Cgd to the cascode sources, which follow the outputs at 1/35.
* dummy transistors rather than cmim: their gate tunnelling also cancels that of the input's
* drain overlap, and with cmim in their place the lower band edge rose fourfold
xzp odp gpp odp odp sg13_lv_pmos w=70u l=0.13u ng=14
xzn odn gpn odn odn sg13_lv_pmos w=70u l=0.13u ng=14
xzq dnp gnp dnp vss sg13_lv_nmos w=200u l=0.13u ng=20
xzr dnn gnn dnn vss sg13_lv_nmos w=200u l=0.13u ng=20
xcnn odp vbn dnp vss sg13_lv_nmos w=40u l=1u ng=4
xmnn dnp gnn tn vss sg13_lv_nmos w=400u l=0.5u ng=40

* tail-current cmfb on the pmos tail
xcp1 s1 outp cp vss sg13_lv_nmos w=1u l=4u                    ; each output against vcm in its own pair, so dm cancels
xcp2 s2 vcm cp vss sg13_lv_nmos w=1u l=4u
xcn1 s1 outn cn vss sg13_lv_nmos w=1u l=4u
xcn2 s2 vcm cn vss sg13_lv_nmos w=1u l=4u
xcd1 s1 s1 vdd_lna vdd_lna sg13_lv_pmos w=1u l=2u             ; dumps the output-side current, sized as xcd2
xcd2 s2 s2 vdd_lna vdd_lna sg13_lv_pmos w=1u l=2u             ; falls as the output cm rises
xptc tp s2 vdd_lna vdd_lna sg13_lv_pmos w=8u l=2u ng=8        ; 1.6 uA controlled share of the pmos tail

* coupling capacitors, 16 pF units: 144 pF on each PMOS gate, whose gate current's shot noise (and its
* bias elements') is referred to the input through 1/Cin + 1/Cc; 32 pF on each NMOS gate, whose gate current is small
* every cmim unit on a summing node has its bottom plate (MINUS) there: the kit puts 55 mOhm in
* series with the top plate, and 48 such 18 S branches on one TOhm node cost the channel its
* Newton operating point (ac, LFP range at tt); with the bottom plates there it converges
xccpp1 gpp xp cap_cmim w=103u l=103u
xccpp2 gpp xp cap_cmim w=103u l=103u
xccpp3 gpp xp cap_cmim w=103u l=103u
xccpp4 gpp xp cap_cmim w=103u l=103u
xccpp5 gpp xp cap_cmim w=103u l=103u
xccpp6 gpp xp cap_cmim w=103u l=103u
xccpp7 gpp xp cap_cmim w=103u l=103u
xccpp8 gpp xp cap_cmim w=103u l=103u
xccpp9 gpp xp cap_cmim w=103u l=103u
xccnp1 gnp xp cap_cmim w=103u l=103u
xccnp2 gnp xp cap_cmim w=103u l=103u
xccpn1 gpn xn cap_cmim w=103u l=103u
xccpn2 gpn xn cap_cmim w=103u l=103u
xccpn3 gpn xn cap_cmim w=103u l=103u
xccpn4 gpn xn cap_cmim w=103u l=103u
xccpn5 gpn xn cap_cmim w=103u l=103u
xccpn6 gpn xn cap_cmim w=103u l=103u
xccpn7 gpn xn cap_cmim w=103u l=103u
xccpn8 gpn xn cap_cmim w=103u l=103u
xccpn9 gpn xn cap_cmim w=103u l=103u
xccnn1 gnn xn cap_cmim w=103u l=103u
xccnn2 gnn xn cap_cmim w=103u l=103u
* the pmos gates tunnel about 45 pA each through their source overlap, so they get 48 pF; the
* units are few and large because every cmim unit on a node adds to the solver's rounding
* conductance there, and 64 small units a gate cost the Newton operating point at tt

* input and feedback capacitors, 1 pF units
* units beyond 40 recover the loss from finite A0 and the input Cgd across Cf
xcinp1 inp xp cap_cmim w=25.8u l=25.8u
xcinp2 inp xp cap_cmim w=25.8u l=25.8u
xcinp3 inp xp cap_cmim w=25.8u l=25.8u
xcinp4 inp xp cap_cmim w=25.8u l=25.8u
xcinp5 inp xp cap_cmim w=25.8u l=25.8u
xcinp6 inp xp cap_cmim w=25.8u l=25.8u
xcinp7 inp xp cap_cmim w=25.8u l=25.8u
xcinp8 inp xp cap_cmim w=25.8u l=25.8u
xcinp9 inp xp cap_cmim w=25.8u l=25.8u
xcinp10 inp xp cap_cmim w=25.8u l=25.8u
xcinp11 inp xp cap_cmim w=25.8u l=25.8u
xcinp12 inp xp cap_cmim w=25.8u l=25.8u
xcinp13 inp xp cap_cmim w=25.8u l=25.8u
xcinp14 inp xp cap_cmim w=25.8u l=25.8u
xcinp15 inp xp cap_cmim w=25.8u l=25.8u
xcinp16 inp xp cap_cmim w=25.8u l=25.8u
xcinp17 inp xp cap_cmim w=25.8u l=25.8u
xcinp18 inp xp cap_cmim w=25.8u l=25.8u
xcinp19 inp xp cap_cmim w=25.8u l=25.8u
xcinp20 inp xp cap_cmim w=25.8u l=25.8u
xcinp21 inp xp cap_cmim w=25.8u l=25.8u
xcinp22 inp xp cap_cmim w=25.8u l=25.8u
xcinp23 inp xp cap_cmim w=25.8u l=25.8u
xcinp24 inp xp cap_cmim w=25.8u l=25.8u
xcinp25 inp xp cap_cmim w=25.8u l=25.8u
xcinp26 inp xp cap_cmim w=25.8u l=25.8u
xcinp27 inp xp cap_cmim w=25.8u l=25.8u
xcinp28 inp xp cap_cmim w=25.8u l=25.8u
xcinp29 inp xp cap_cmim w=25.8u l=25.8u
xcinp30 inp xp cap_cmim w=25.8u l=25.8u
xcinp31 inp xp cap_cmim w=25.8u l=25.8u
xcinp32 inp xp cap_cmim w=25.8u l=25.8u
xcinp33 inp xp cap_cmim w=25.8u l=25.8u
xcinp34 inp xp cap_cmim w=25.8u l=25.8u
xcinp35 inp xp cap_cmim w=25.8u l=25.8u
xcinp36 inp xp cap_cmim w=25.8u l=25.8u
xcinp37 inp xp cap_cmim w=25.8u l=25.8u
xcinp38 inp xp cap_cmim w=25.8u l=25.8u
xcinp39 inp xp cap_cmim w=25.8u l=25.8u
xcinp40 inp xp cap_cmim w=25.8u l=25.8u
xcinp41 inp xp cap_cmim w=25.8u l=25.8u
xcinp42 inp xp cap_cmim w=25.8u l=25.8u
xcinn1 inn xn cap_cmim w=25.8u l=25.8u
xcinn2 inn xn cap_cmim w=25.8u l=25.8u
xcinn3 inn xn cap_cmim w=25.8u l=25.8u
xcinn4 inn xn cap_cmim w=25.8u l=25.8u
xcinn5 inn xn cap_cmim w=25.8u l=25.8u
xcinn6 inn xn cap_cmim w=25.8u l=25.8u
xcinn7 inn xn cap_cmim w=25.8u l=25.8u
xcinn8 inn xn cap_cmim w=25.8u l=25.8u
xcinn9 inn xn cap_cmim w=25.8u l=25.8u
xcinn10 inn xn cap_cmim w=25.8u l=25.8u
xcinn11 inn xn cap_cmim w=25.8u l=25.8u
xcinn12 inn xn cap_cmim w=25.8u l=25.8u
xcinn13 inn xn cap_cmim w=25.8u l=25.8u
xcinn14 inn xn cap_cmim w=25.8u l=25.8u
xcinn15 inn xn cap_cmim w=25.8u l=25.8u
xcinn16 inn xn cap_cmim w=25.8u l=25.8u
xcinn17 inn xn cap_cmim w=25.8u l=25.8u
xcinn18 inn xn cap_cmim w=25.8u l=25.8u
xcinn19 inn xn cap_cmim w=25.8u l=25.8u
xcinn20 inn xn cap_cmim w=25.8u l=25.8u
xcinn21 inn xn cap_cmim w=25.8u l=25.8u
xcinn22 inn xn cap_cmim w=25.8u l=25.8u
xcinn23 inn xn cap_cmim w=25.8u l=25.8u
xcinn24 inn xn cap_cmim w=25.8u l=25.8u
xcinn25 inn xn cap_cmim w=25.8u l=25.8u
xcinn26 inn xn cap_cmim w=25.8u l=25.8u
xcinn27 inn xn cap_cmim w=25.8u l=25.8u
xcinn28 inn xn cap_cmim w=25.8u l=25.8u
xcinn29 inn xn cap_cmim w=25.8u l=25.8u
xcinn30 inn xn cap_cmim w=25.8u l=25.8u
xcinn31 inn xn cap_cmim w=25.8u l=25.8u
xcinn32 inn xn cap_cmim w=25.8u l=25.8u
xcinn33 inn xn cap_cmim w=25.8u l=25.8u
xcinn34 inn xn cap_cmim w=25.8u l=25.8u
xcinn35 inn xn cap_cmim w=25.8u l=25.8u
xcinn36 inn xn cap_cmim w=25.8u l=25.8u
xcinn37 inn xn cap_cmim w=25.8u l=25.8u
xcinn38 inn xn cap_cmim w=25.8u l=25.8u
xcinn39 inn xn cap_cmim w=25.8u l=25.8u
xcinn40 inn xn cap_cmim w=25.8u l=25.8u
xcinn41 inn xn cap_cmim w=25.8u l=25.8u
xcinn42 inn xn cap_cmim w=25.8u l=25.8u
xcfp1 outn xp cap_cmim w=25.8u l=25.8u
xcfp2 outn xp cap_cmim w=25.8u l=25.8u
xcfn1 outp xn cap_cmim w=25.8u l=25.8u
xcfn2 outp xn cap_cmim w=25.8u l=25.8u

* wire loads
xwxp xp vss cparasitic c=10f
xwxn xn vss cparasitic c=10f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
.ends lna_core
