* pga core, op at tt: folded cascode with 0.3 uA tail and 2 x 50 nA folds, 0.1 uA cascode bias, 0.3 uA cmfb, 1.0 uA from vdd with both references
* outputs at vcm within 5 mV (about 0.40 V), summing nodes 4 mV above them, fold nodes 0.19 V, A0 71 dB

.subckt pga_core inp inn xp xn odp odn outp outn vcm range ib ibcm vdd vss

* bias mirrors
xpb ib ib vdd vdd sg13_lv_pmos w=2u l=4u ng=2                 ; 100 nA reference, 50 nA a finger
xpt tail ib vdd vdd sg13_lv_pmos w=6u l=4u ng=6               ; 300 nA tail
xplp lp ib vdd vdd sg13_lv_pmos w=1u l=4u                     ; 50 nA fold current: low gm, little noise
xpln ln ib vdd vdd sg13_lv_pmos w=1u l=4u
xpbn vbn ib vdd vdd sg13_lv_pmos w=1u l=4u                    ; 50 nA into the cascode bias
xpc ibcm ibcm vdd vdd sg13_lv_pmos w=4u l=4u ng=4             ; 100 nA cmfb reference, 25 nA a finger

* cascode bias
xbn vbn vbn nb vss sg13_lv_nmos w=0.15u l=8u                  ; half a cascode finger: fold nodes about 30 mV above nb
xbt nb vbn vss vss sg13_lv_nmos w=0.15u l=40u                 ; triode under xbn: nb about 0.18 V at every corner
xbs vbs vbn bs vss sg13_lv_nmos w=0.15u l=8u                  ; copy of the xbn stack: 50 nA out of the pmos diode
xbu bs vbn vss vss sg13_lv_nmos w=0.15u l=40u
xbp vbs vbs vdd vdd sg13_lv_pmos w=0.15u l=10u                ; weak diode: about 0.2 V across the fold sources

* input pair
xmp fn xp tail tail sg13_lv_pmos w=4u l=2u      ; 8 um2: flicker noise against gate current into xp
xmn fp xn tail tail sg13_lv_pmos w=4u l=2u
xlp vss xp vss vss sg13_lv_nmos w=1u l=0.52u    ; 0.52 um2: its gate current cancels the tunnelling current of xmp
xln vss xn vss vss sg13_lv_nmos w=1u l=0.52u

* folded cascode
xsp fn s2 vss vss sg13_lv_nmos w=1.2u l=16u ng=4 ; 200 nA sink, four fingers of the cmfb diode; narrow and long for ro, low gm and flicker
xsn fp s2 vss vss sg13_lv_nmos w=1.2u l=16u ng=4
xcnn odn vbn fn vss sg13_lv_nmos w=0.3u l=8u      ; 50 nA cascode, narrow and long: gm/gds near 50
xcnp odp vbn fp vss sg13_lv_nmos w=0.3u l=8u
xcpn odn vbs ln vdd sg13_lv_pmos w=1u l=1u
xcpp odp vbs lp vdd sg13_lv_pmos w=1u l=1u

* cmfb: each output against vcm in a degenerated pair, so dm cancels
xcta sa ibcm vdd vdd sg13_lv_pmos w=3u l=4u ng=3   ; 75 nA per sense device
xctb sb ibcm vdd vdd sg13_lv_pmos w=3u l=4u ng=3
xctc sc ibcm vdd vdd sg13_lv_pmos w=3u l=4u ng=3
xctd sd ibcm vdd vdd sg13_lv_pmos w=3u l=4u ng=3
xcsa s1 outp sa sa sg13_lv_pmos w=2u l=2u          ; weak inversion: vsg fits under 1.08 V
xcsb s2 vcm sb sb sg13_lv_pmos w=2u l=2u
xcsc s1 outn sc sc sg13_lv_pmos w=2u l=2u
xcsd s2 vcm sd sd sg13_lv_pmos w=2u l=2u
xcrp sa vss sb vdd sg13_lv_pmos w=0.15u l=12u      ; about 2 MOhm: sense linear over +-100 mV
xcrn sc vss sd vdd sg13_lv_pmos w=0.15u l=12u
xcd1 s1 s1 vss vss sg13_lv_nmos w=0.9u l=16u ng=3     ; dumps the output-side current
xcd2 s2 s2 vss vss sg13_lv_nmos w=0.9u l=16u ng=3     ; 150 nA, rises with the output cm

* range inverter
xrip range_b range vdd vdd sg13_lv_pmos w=0.3u l=0.5u   ; static: small and slow
xrin range_b range vss vss sg13_lv_nmos w=0.3u l=0.5u

* range switches on the free plates of the lfp feedback units
xslp fbp range_b outn vss sg13_lv_nmos w=1u l=0.5u   ; lfp: units join cf, about 10 kOhm on
xsap fbp range vcm vss sg13_lv_nmos w=1u l=0.5u      ; ap: units to ac ground
xsln fbn range_b outp vss sg13_lv_nmos w=1u l=0.5u
xsan fbn range vcm vss sg13_lv_nmos w=1u l=0.5u

* input capacitors, 50 fF units
* bottom plates (MINUS) on the summing nodes, as in the lna core: no 55 mOhm branch on a TOhm node
xcip1 inp xp cap_cmim w=5.72u l=5.72u ; 50 fF: 5.72 um square, top plate on x
xcip2 inp xp cap_cmim w=5.72u l=5.72u
xcip3 inp xp cap_cmim w=5.72u l=5.72u
xcip4 inp xp cap_cmim w=5.72u l=5.72u
xcip5 inp xp cap_cmim w=5.72u l=5.72u
xcip6 inp xp cap_cmim w=5.72u l=5.72u
xcip7 inp xp cap_cmim w=5.72u l=5.72u
xcip8 inp xp cap_cmim w=5.72u l=5.72u
xcip9 inp xp cap_cmim w=5.72u l=5.72u
xcip10 inp xp cap_cmim w=5.72u l=5.72u
xcip11 inp xp cap_cmim w=5.72u l=5.72u
xcip12 inp xp cap_cmim w=5.72u l=5.72u
xcip13 inp xp cap_cmim w=5.72u l=5.72u
xcip14 inp xp cap_cmim w=5.72u l=5.72u
xcip15 inp xp cap_cmim w=5.72u l=5.72u
xcip16 inp xp cap_cmim w=5.72u l=5.72u
xcip17 inp xp cap_cmim w=5.72u l=5.72u
xcip18 inp xp cap_cmim w=5.72u l=5.72u
xcip19 inp xp cap_cmim w=5.72u l=5.72u
xcip20 inp xp cap_cmim w=5.72u l=5.72u
xcin1 inn xn cap_cmim w=5.72u l=5.72u
xcin2 inn xn cap_cmim w=5.72u l=5.72u
xcin3 inn xn cap_cmim w=5.72u l=5.72u
xcin4 inn xn cap_cmim w=5.72u l=5.72u
xcin5 inn xn cap_cmim w=5.72u l=5.72u
xcin6 inn xn cap_cmim w=5.72u l=5.72u
xcin7 inn xn cap_cmim w=5.72u l=5.72u
xcin8 inn xn cap_cmim w=5.72u l=5.72u
xcin9 inn xn cap_cmim w=5.72u l=5.72u
xcin10 inn xn cap_cmim w=5.72u l=5.72u
xcin11 inn xn cap_cmim w=5.72u l=5.72u
xcin12 inn xn cap_cmim w=5.72u l=5.72u
xcin13 inn xn cap_cmim w=5.72u l=5.72u
xcin14 inn xn cap_cmim w=5.72u l=5.72u
xcin15 inn xn cap_cmim w=5.72u l=5.72u
xcin16 inn xn cap_cmim w=5.72u l=5.72u
xcin17 inn xn cap_cmim w=5.72u l=5.72u
xcin18 inn xn cap_cmim w=5.72u l=5.72u
xcin19 inn xn cap_cmim w=5.72u l=5.72u
xcin20 inn xn cap_cmim w=5.72u l=5.72u

* feedback capacitors: one fixed unit, seven more in lfp
xcfp outn xp cap_cmim w=5.72u l=5.72u
xcfn outp xn cap_cmim w=5.72u l=5.72u
xcsp1 fbp xp cap_cmim w=5.72u l=5.72u
xcsp2 fbp xp cap_cmim w=5.72u l=5.72u
xcsp3 fbp xp cap_cmim w=5.72u l=5.72u
xcsp4 fbp xp cap_cmim w=5.72u l=5.72u
xcsp5 fbp xp cap_cmim w=5.72u l=5.72u
xcsp6 fbp xp cap_cmim w=5.72u l=5.72u
xcsp7 fbp xp cap_cmim w=5.72u l=5.72u
xcsn1 fbn xn cap_cmim w=5.72u l=5.72u
xcsn2 fbn xn cap_cmim w=5.72u l=5.72u
xcsn3 fbn xn cap_cmim w=5.72u l=5.72u
xcsn4 fbn xn cap_cmim w=5.72u l=5.72u
xcsn5 fbn xn cap_cmim w=5.72u l=5.72u
xcsn6 fbn xn cap_cmim w=5.72u l=5.72u
xcsn7 fbn xn cap_cmim w=5.72u l=5.72u

* load capacitors: ap upper edge near 10 kHz with the 2 pF outside
xclp1 outp vss cap_cmim w=5.72u l=5.72u
xclp2 outp vss cap_cmim w=5.72u l=5.72u
xclp3 outp vss cap_cmim w=5.72u l=5.72u
xclp4 outp vss cap_cmim w=5.72u l=5.72u
xclp5 outp vss cap_cmim w=5.72u l=5.72u
xcln1 outn vss cap_cmim w=5.72u l=5.72u
xcln2 outn vss cap_cmim w=5.72u l=5.72u
xcln3 outn vss cap_cmim w=5.72u l=5.72u
xcln4 outn vss cap_cmim w=5.72u l=5.72u
xcln5 outn vss cap_cmim w=5.72u l=5.72u

* wire loads
xwxp xp vss cparasitic c=5f
xwxn xn vss cparasitic c=5f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
.ends pga_core
