* lna core
* op at tt: 2.0 uA through each inverter, outputs at vcm; every input gate is ac-coupled from its summing node;
* the input pmos are thick-oxide devices, which draw no gate current (the thin-oxide pmos tunnelled 30 to 120 pA a side)

.subckt lna_core inp inn xp xn odp odn outp outn vcm vg ib ibcm hold vdd_lna vss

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
xngr gnr gnr tr vss sg13_lv_nmos w=5u l=1u                    ; input nmos at 1/40 of its width: same Vgs
xntr tr gnr vss vss sg13_lv_nmos w=0.3u l=3.5u                   ; self-cascode with xngr: tr is UT ln(1 + K), so tn rises with temperature as the
*                                                                tail's Vdsat does (0.15 / 0.17 / 0.21 V at ss_cold / tt / ff_hot)
xpbn vbn ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA into the cascode bias
xnbc vbn vbn tr vss sg13_lv_nmos w=0.3u l=18u                  ; cascode replica at high current density on tr: dnn about 180 mV above tn

* followers: each pmos gate bias tracks its summing node at dc, one thick-oxide Vgs below it, so that the
* tail node sits a thick-oxide pmos Vsg minus a thick-oxide nmos Vgs above x; at ss_cold their sinks
* are left 5 mV short of saturation, since x sits at 0.54 V (design notes)
xfp tp xp fop vss sg13_hv_nmos w=80u l=0.5u ng=16           ; thick oxide: no gate current into x; 6.7 nA, wide and short for a low Vgs
xfn tp xn fon vss sg13_hv_nmos w=80u l=0.5u ng=16
xpfr nfr ibcm vdd_lna vdd_lna sg13_lv_pmos w=0.5u l=4u        ; 50 nA into the follower sink reference
xnfr nfr nfr vss vss sg13_lv_nmos w=15u l=4u ng=15
xnfp fop nfr vss vss sg13_lv_nmos w=2u l=4u ng=2              ; 6.7 nA follower sink
xnfn fon nfr vss vss sg13_lv_nmos w=2u l=4u ng=2

* split-gate bias elements. The pmos gates draw no current, so their elements only need a conductance
* that is neither below 1 pS nor above a few tens of pS (element noise grows with it) at any corner;
* the nmos gates must also pass their gate current (0.24 pA at ss_cold, 2.5 pA at ff_hot) with a small drop

* nmos gates: a diode pair carries the gate current (its noise stays near 2qI), and a pmos with its gate
* on tr holds the node where the pair's zero-bias conductance fails (0.02 pS at ss_cold, design notes):
* gnr - tr follows the nmos threshold, so the node holds about 33 / 67 / 331 pS at ss_cold / tt / ff_hot
xenp gnp gnr gnr gnp sg13_lv_pmos w=0.15u l=20u
xenq gnr gnp gnp gnr sg13_lv_pmos w=0.15u l=20u
xenn gnn gnr gnr gnn sg13_lv_pmos w=0.15u l=20u
xenr gnr gnn gnn gnr sg13_lv_pmos w=0.15u l=20u
xesp gnp tr gnr gnr sg13_lv_pmos w=0.6u l=80u                ; 48 um2 for matching: at 0.15u/20u its mismatch cost 15 dB of cmrr
xesn gnn tr gnr gnr sg13_lv_pmos w=0.6u l=80u

* pmos gates: each tied to its follower by sixteen nmos in series, held at the Vgs of a replica whose
* current (13 pA a finger) sets their conductance whatever the corner: about 43 / 41 / 140 pS for the
* chain at tt / ss_cold / ff_hot (stack-biased pairs gave 0.3 pS at ss_cold, a single element 1 nS
* and 2.7 uVrms of noise at ff_hot). The replica stands on vgg, the output of a third follower on vcm
* equal to xfp, and the follower xnsf keeps it saturated, since its Vgs falls below zero at ff_hot.
* vg is no longer used in the core; during the hold xhgf (power-up reset, below) pulls vgf to tp.
xfg tp vcm vgg vss sg13_hv_nmos w=80u l=0.5u ng=16           ; as xfp
xnfg vgg nfr vss vss sg13_lv_nmos w=2u l=4u ng=2              ; as xnfp
xnkd kd ncr vss vss sg13_lv_nmos w=1u l=4u                    ; 100 nA into the replica reference
xpkd kd kd vdd_lna vdd_lna sg13_lv_pmos w=50u l=4u ng=50
xpgf rd kd vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u             ; 2 nA, one fiftieth
xngf rd vgf vgg vss sg13_lv_nmos w=22.5u l=20u ng=150         ; fingers as the elements
xnsf vdd_lna rd vgf vss sg13_lv_nmos w=0.15u l=40u            ; narrow and long, for a Vgs that keeps xngf saturated
xnfv vgf nfr vss vss sg13_lv_nmos w=3u l=4u ng=3              ; 10 nA
xcrd vss rd cap_cmim w=25.8u l=25.8u                          ; dominant pole of the replica loop; top plate on vss
xgpa1 gpp vgf ep1 vss sg13_lv_nmos w=0.15u l=20u
xgpa2 ep1 vgf ep2 vss sg13_lv_nmos w=0.15u l=20u
xgpa3 ep2 vgf ep3 vss sg13_lv_nmos w=0.15u l=20u
xgpa4 ep3 vgf ep4 vss sg13_lv_nmos w=0.15u l=20u
xgpa5 ep4 vgf ep5 vss sg13_lv_nmos w=0.15u l=20u
xgpa6 ep5 vgf ep6 vss sg13_lv_nmos w=0.15u l=20u
xgpa7 ep6 vgf ep7 vss sg13_lv_nmos w=0.15u l=20u
xgpa8 ep7 vgf ep8 vss sg13_lv_nmos w=0.15u l=20u
xgpa9 ep8 vgf ep9 vss sg13_lv_nmos w=0.15u l=20u
xgpa10 ep9 vgf ep10 vss sg13_lv_nmos w=0.15u l=20u
xgpa11 ep10 vgf ep11 vss sg13_lv_nmos w=0.15u l=20u
xgpa12 ep11 vgf ep12 vss sg13_lv_nmos w=0.15u l=20u
xgpa13 ep12 vgf ep13 vss sg13_lv_nmos w=0.15u l=20u
xgpa14 ep13 vgf ep14 vss sg13_lv_nmos w=0.15u l=20u
xgpa15 ep14 vgf ep15 vss sg13_lv_nmos w=0.15u l=20u
xgpa16 ep15 vgf fop vss sg13_lv_nmos w=0.15u l=20u
xgna1 gpn vgf en1 vss sg13_lv_nmos w=0.15u l=20u
xgna2 en1 vgf en2 vss sg13_lv_nmos w=0.15u l=20u
xgna3 en2 vgf en3 vss sg13_lv_nmos w=0.15u l=20u
xgna4 en3 vgf en4 vss sg13_lv_nmos w=0.15u l=20u
xgna5 en4 vgf en5 vss sg13_lv_nmos w=0.15u l=20u
xgna6 en5 vgf en6 vss sg13_lv_nmos w=0.15u l=20u
xgna7 en6 vgf en7 vss sg13_lv_nmos w=0.15u l=20u
xgna8 en7 vgf en8 vss sg13_lv_nmos w=0.15u l=20u
xgna9 en8 vgf en9 vss sg13_lv_nmos w=0.15u l=20u
xgna10 en9 vgf en10 vss sg13_lv_nmos w=0.15u l=20u
xgna11 en10 vgf en11 vss sg13_lv_nmos w=0.15u l=20u
xgna12 en11 vgf en12 vss sg13_lv_nmos w=0.15u l=20u
xgna13 en12 vgf en13 vss sg13_lv_nmos w=0.15u l=20u
xgna14 en13 vgf en14 vss sg13_lv_nmos w=0.15u l=20u
xgna15 en14 vgf en15 vss sg13_lv_nmos w=0.15u l=20u
xgna16 en15 vgf fon vss sg13_lv_nmos w=0.15u l=20u

* power-up reset: summing nodes to their outputs, each split gate to its bias
* the summing-node switches are pmos with the well on the output, so their junctions see no bias;
* their gate swings only up to tp, since at vdd it tunnels half a picoampere into x at ff_hot
xhi holdb hold tp tp sg13_lv_pmos w=0.3u l=0.5u
xhn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.5u
xrxp xp holdb mxp mxp sg13_lv_pmos w=0.3u l=0.5u                ; a T-switch: two in series, about 0.3 MOhm at ss_cold, and when open
xrxq mxp holdb outn outn sg13_lv_pmos w=0.3u l=0.5u             ; the middle node is held at vcm, so their leakage goes to an ac ground
xrxm mxp hold vcm vcm sg13_lv_pmos w=0.3u l=0.5u                ; (harmless at the virtual ground) instead of across Cf, where it set f_L at ff_hot
xrxn xn holdb mxn mxn sg13_lv_pmos w=0.3u l=0.5u
xrxr mxn holdb outp outp sg13_lv_pmos w=0.3u l=0.5u
xrxo mxn hold vcm vcm sg13_lv_pmos w=0.3u l=0.5u
xrnp gnp hold gnr vss sg13_lv_nmos w=0.15u l=5u
xrnn gnn hold gnr vss sg13_lv_nmos w=0.15u l=5u
* pmos gates to their followers: during the hold the gate chains are driven hard on, since their 40 pS
* alone left the gates 0.3 V high at ss_cold; switches of their own on each gate cost the newton
* operating point of every bench at ff_hot (design notes)
xhgf vgf holdb tp tp sg13_lv_pmos w=0.3u l=0.5u
* follower sinks boosted during the hold: the coupling units need 11 to 17 pC from the sinks, 1.7 ms at 10 nA.
* off, each boost device has its gate at vss and its source at holdb, so it passes nothing into fop
xbg bgate hold nfr vss sg13_lv_nmos w=0.15u l=10u               ; boost gate: the sink reference's during the hold (a pmos pass did not conduct at ss_cold)
xbz bgate holdb vss vss sg13_lv_nmos w=0.15u l=10u              ; vss after it
xbfp fop bgate holdb vss sg13_lv_nmos w=9u l=4u ng=9            ; 30 nA, three times xnfp
xbfn fon bgate holdb vss sg13_lv_nmos w=9u l=4u ng=9

* current-reuse inverters, nmos side cascoded
xmpp odn gpp tp tp sg13_hv_pmos w=75u l=4u ng=15             ; 300 um2 on flicker (thick oxide flickers less than thin here); L=4u raises its Vsg to track the follower's Vgs
xcnp odn vbn dnn vss sg13_lv_nmos w=40u l=1u ng=4
xmnp dnn gnp tn vss sg13_lv_nmos w=200u l=1u ng=20            ; 200 um2: nmos flickers a third as much per um2; 400u/0.5u drew twice the
*                                                               gate-drain overlap current (10 pA at ff_hot), which dropped 46 mV across the gate elements
xmpn odp gpn tp tp sg13_hv_pmos w=75u l=4u ng=15

* neutralisation: the nmos dummies cancel the Cgd to the cascode sources, which follow the outputs
* at 1/35. The thick-oxide pmos gates have none: their 12.8 fF gate-drain overlap (tt) against
* 32 pF of coupling costs little, and a cmim from each gate to the opposite output (either plate
* on the gate) cost the Newton operating point of the ac bench at ss_cold
xzq dnp gnp dnp vss sg13_lv_nmos w=100u l=0.13u ng=10
xzr dnn gnn dnn vss sg13_lv_nmos w=100u l=0.13u ng=10
xcnn odp vbn dnp vss sg13_lv_nmos w=40u l=1u ng=4
xmnn dnp gnn tn vss sg13_lv_nmos w=200u l=1u ng=20

* tail-current cmfb on the pmos tail
xcp1 s1 outp cp vss sg13_lv_nmos w=1u l=4u                    ; each output against vcm in its own pair, so dm cancels
xcp2 s2 vcm cp vss sg13_lv_nmos w=1u l=4u
xcn1 s1 outn cn vss sg13_lv_nmos w=1u l=4u
xcn2 s2 vcm cn vss sg13_lv_nmos w=1u l=4u
xcd1 s1 s1 vdd_lna vdd_lna sg13_lv_pmos w=1u l=2u             ; dumps the output-side current, sized as xcd2
xcd2 s2 s2 vdd_lna vdd_lna sg13_lv_pmos w=1u l=2u             ; falls as the output cm rises
xptc tp s2 vdd_lna vdd_lna sg13_lv_pmos w=8u l=2u ng=8        ; 1.6 uA controlled share of the pmos tail

* coupling capacitors, one 32 pF unit on each gate (drawn as equal pieces under the kit's largest
* MIM device): about 20 times the gate's capacitance, since neither input draws enough gate current
* for its shot noise to need more (the thin-oxide pmos needed 144 pF a gate, over the kit's
* recommended total cmim area for a chip).
* Plates: the kit puts 55 mOhm in series with the top plate (PLUS). The pmos gates have no DC path
* but their TOhm elements, so their units have the top plate on the summing node; the nmos gates
* tunnel, so theirs have it on the gate. With both top plates on the summing node (two 16 pF units
* a gate) the Newton operating point failed in 3 of 20 cmrr samples and in the stab bench (LFP, ff_hot);
* with all top plates on the gates, in the lna bench at ss_cold and ff_hot (operating-point copies of
* the channel's decks, 2026-12-23)
xccpp xp gpp cap_cmim w=145.6u l=145.6u
xccnp gnp xp cap_cmim w=145.6u l=145.6u
xccpn xn gpn cap_cmim w=145.6u l=145.6u
xccnn gnn xn cap_cmim w=145.6u l=145.6u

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

.ends lna_core
