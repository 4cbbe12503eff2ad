* lna core
* op at tt: 4.0 uA through the two inverters (2.0 uA each), 5.0 uA on vdd_lna with the cmfb and mirrors, outputs at vcm (about 0.40 V)

.subckt lna_core inp inn xp xn odp odn outp outn vcm ib ibcm vdd_lna vss

* bias mirrors
xpb ib ib vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u              ; 200 nA reference, long L for tail accuracy
xpt tp ib vdd_lna vdd_lna sg13_lv_pmos w=20u l=4u ng=20       ; 20 fingers of the reference: 4.0 uA tail, Vsd_sat about 0.1 V
xpc ibcm ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA cmfb reference
xpcp cp ibcm vdd_lna vdd_lna sg13_lv_pmos w=2u l=4u ng=2      ; 200 nA tail of cmfb pair p
xpcn cn ibcm vdd_lna vdd_lna sg13_lv_pmos w=2u l=4u ng=2      ; 200 nA tail of cmfb pair n
xpf nf ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u            ; 100 nA into the fixed-tail diode
xnf nf nf vss vss sg13_lv_nmos w=1u l=4u                      ; fixed-tail reference
xntf tn nf vss vss sg13_lv_nmos w=24u l=4u ng=24              ; 2.4 uA fixed share of the nmos tail

* cascode bias
xpbn vbn ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA into the nmos cascode bias stack
xbn1 vbn vbn nb vss sg13_lv_nmos w=0.3u l=4u                    ; stack of two Vgs: cascode source about Vgs above tn
xbn2 nb nb vss vss sg13_lv_nmos w=1u l=4u                      ; long: the extra margin that keeps xmn in saturation
xpbp vbp ibcm vdd_lna vdd_lna sg13_lv_pmos w=1u l=4u          ; 100 nA into the pmos cascode bias
xbp vbp vbp vss vss sg13_lv_nmos w=1u l=4u                     ; about 0.33 V: pmos cascode source near 0.75 V

* current-reuse inverters, cascoded
xmpp dpn xp tp tp sg13_lv_pmos w=16u l=0.5u ng=4  ; 8 um2: flicker against gate current into xp, Vsg about 0.35 V
xcpp odn vbp dpn tp sg13_lv_pmos w=4u l=0.5u    ; cascode: A0 above 60 dB with short inputs
xcnp odn vbn dnn vss sg13_lv_nmos w=12u l=0.5u
xmnp dnn xp tn vss sg13_lv_nmos w=16u l=2u ng=4  ; 32 um2 at Vgs near 0.26 V: its gate current cancels most of xmpp
xmpn dpp xn tp tp sg13_lv_pmos w=16u l=0.5u ng=4
xcpn odp vbp dpp tp sg13_lv_pmos w=4u l=0.5u
xcnn odp vbn dnp vss sg13_lv_nmos w=12u l=0.5u
xmnn dnp xn tn vss sg13_lv_nmos w=16u l=2u ng=4

* gate-leak trim
xlkp vss xp vss vss sg13_lv_nmos w=1u l=1u      ; gate current only: sinks what xmpp sources beyond xmnp at tt
xlkn vss xn vss vss sg13_lv_nmos w=1u l=1u

* tail-current cmfb
xcp1 s1 outp cp cp sg13_lv_pmos w=2u l=2u      ; each output against vcm in its own pair, so dm cancels
xcp2 s2 vcm cp cp sg13_lv_pmos w=2u l=2u
xcn1 s1 outn cn cn sg13_lv_pmos w=2u l=2u
xcn2 s2 vcm cn cn sg13_lv_pmos w=2u l=2u
xcd1 s1 s1 vss vss sg13_lv_nmos w=1u l=2u      ; dumps the output-side current, sized as xcd2 so both pair drains sit alike
xcd2 s2 s2 vss vss sg13_lv_nmos w=1u l=2u      ; rises with the output cm; l=2u with xntc puts the s2 pole 4x above the cm crossover
xntc tn s2 vss vss sg13_lv_nmos w=8u l=2u ng=8 ; 1.6 uA controlled share of the nmos tail, l=2u: 70 fF on s2 instead of 170 fF

* input and feedback capacitors, 0.25 pF units
* the 21st input unit recovers the loss from finite A0 and the input Cgd across Cf
xcinp1 xp inp cap_cmim w=12.9u l=12.9u
xcinp2 xp inp cap_cmim w=12.9u l=12.9u
xcinp3 xp inp cap_cmim w=12.9u l=12.9u
xcinp4 xp inp cap_cmim w=12.9u l=12.9u
xcinp5 xp inp cap_cmim w=12.9u l=12.9u
xcinp6 xp inp cap_cmim w=12.9u l=12.9u
xcinp7 xp inp cap_cmim w=12.9u l=12.9u
xcinp8 xp inp cap_cmim w=12.9u l=12.9u
xcinp9 xp inp cap_cmim w=12.9u l=12.9u
xcinp10 xp inp cap_cmim w=12.9u l=12.9u
xcinp11 xp inp cap_cmim w=12.9u l=12.9u
xcinp12 xp inp cap_cmim w=12.9u l=12.9u
xcinp13 xp inp cap_cmim w=12.9u l=12.9u
xcinp14 xp inp cap_cmim w=12.9u l=12.9u
xcinp15 xp inp cap_cmim w=12.9u l=12.9u
xcinp16 xp inp cap_cmim w=12.9u l=12.9u
xcinp17 xp inp cap_cmim w=12.9u l=12.9u
xcinp18 xp inp cap_cmim w=12.9u l=12.9u
xcinp19 xp inp cap_cmim w=12.9u l=12.9u
xcinp20 xp inp cap_cmim w=12.9u l=12.9u
xcinp21 xp inp cap_cmim w=12.9u l=12.9u
xcinn1 xn inn cap_cmim w=12.9u l=12.9u
xcinn2 xn inn cap_cmim w=12.9u l=12.9u
xcinn3 xn inn cap_cmim w=12.9u l=12.9u
xcinn4 xn inn cap_cmim w=12.9u l=12.9u
xcinn5 xn inn cap_cmim w=12.9u l=12.9u
xcinn6 xn inn cap_cmim w=12.9u l=12.9u
xcinn7 xn inn cap_cmim w=12.9u l=12.9u
xcinn8 xn inn cap_cmim w=12.9u l=12.9u
xcinn9 xn inn cap_cmim w=12.9u l=12.9u
xcinn10 xn inn cap_cmim w=12.9u l=12.9u
xcinn11 xn inn cap_cmim w=12.9u l=12.9u
xcinn12 xn inn cap_cmim w=12.9u l=12.9u
xcinn13 xn inn cap_cmim w=12.9u l=12.9u
xcinn14 xn inn cap_cmim w=12.9u l=12.9u
xcinn15 xn inn cap_cmim w=12.9u l=12.9u
xcinn16 xn inn cap_cmim w=12.9u l=12.9u
xcinn17 xn inn cap_cmim w=12.9u l=12.9u
xcinn18 xn inn cap_cmim w=12.9u l=12.9u
xcinn19 xn inn cap_cmim w=12.9u l=12.9u
xcinn20 xn inn cap_cmim w=12.9u l=12.9u
xcinn21 xn inn cap_cmim w=12.9u l=12.9u
xcfp xp outn cap_cmim w=12.9u l=12.9u
xcfn xn outp cap_cmim w=12.9u l=12.9u

* wire loads
xwxp xp vss cparasitic c=5f
xwxn xn vss cparasitic c=5f
xwop outp vss cparasitic c=10f
xwon outn vss cparasitic c=10f
.ends lna_core
