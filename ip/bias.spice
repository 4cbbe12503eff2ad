* beta multiplier, ptat: 100 nA a branch at tt (82 nA ss_cold, 128 nA ff_hot); sinks 200 nA into ib_lna, 100 nA into each other pin
* 0.81 uA from vdd at tt (200 nA core, 600 nA out, 12 nA start-up); each sink within 1 % down to 0.21 V on its pin

.subckt bias ib_lna ib_lcm ib_pga ib_pcm ib_pr vdd vss
.param lres=141u

* pmos mirror
xp1 pgate pgate vdd vdd sg13_lv_pmos w=10u l=2u ng=2         ; 100 nA at W/L 5: weak inversion, two 5 um fingers
xp2a ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2      ; eight units of xp1: K = 8 leaves 57 mV on the resistor at tt
xp2b ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2      ; bulk at vdd: one well with xp1, the 57 mV body bias only rescales the ptat drop
xp2c ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2
xp2d ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2
xp2e ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2
xp2f ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2
xp2g ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2
xp2h ngate pgate degen vdd sg13_lv_pmos w=10u l=2u ng=2

* ptat resistor
xr1 vdd res1 vss rppd w=0.5u l={lres}                        ; eight 72 kOhm segments, 0.58 MOhm: sets 100 nA at tt
xr2 res1 res2 vss rppd w=0.5u l={lres}
xr3 res2 res3 vss rppd w=0.5u l={lres}
xr4 res3 res4 vss rppd w=0.5u l={lres}
xr5 res4 res5 vss rppd w=0.5u l={lres}
xr6 res5 res6 vss rppd w=0.5u l={lres}
xr7 res6 res7 vss rppd w=0.5u l={lres}
xr8 res7 degen vss rppd w=0.5u l={lres}

* nmos mirror
* each unit is a self-cascode: the 10u/2u top device runs at 50 times the W/L of the 2u/20u
* pair below it, which keeps about 0.14 V of drain voltage and sees almost none of the drain swing
xn1a n1a ngate vss vss sg13_lv_nmos w=2u l=10u               ; 1:1 with the diode unit: forces equal branch currents
xn1b n1b ngate n1a vss sg13_lv_nmos w=2u l=10u
xn1c pgate ngate n1b vss sg13_lv_nmos w=10u l=2u             ; drain follows vdd, the cascode takes it
xn2a n2a ngate vss vss sg13_lv_nmos w=2u l=10u               ; diode unit: reference for every output
xn2b n2b ngate n2a vss sg13_lv_nmos w=2u l=10u
xn2c ngate ngate n2b vss sg13_lv_nmos w=10u l=2u

* outputs
xla1 la1 ngate vss vss sg13_lv_nmos w=2u l=10u               ; two units: 200 nA
xlb1 lb1 ngate la1 vss sg13_lv_nmos w=2u l=10u
xlc1 ib_lna ngate lb1 vss sg13_lv_nmos w=10u l=2u
xla2 la2 ngate vss vss sg13_lv_nmos w=2u l=10u
xlb2 lb2 ngate la2 vss sg13_lv_nmos w=2u l=10u
xlc2 ib_lna ngate lb2 vss sg13_lv_nmos w=10u l=2u
xca cma ngate vss vss sg13_lv_nmos w=2u l=10u                ; one unit each: 100 nA
xcb cmb ngate cma vss sg13_lv_nmos w=2u l=10u
xcc ib_lcm ngate cmb vss sg13_lv_nmos w=10u l=2u
xga ga ngate vss vss sg13_lv_nmos w=2u l=10u
xgb gb ngate ga vss sg13_lv_nmos w=2u l=10u
xgc ib_pga ngate gb vss sg13_lv_nmos w=10u l=2u
xpa pa ngate vss vss sg13_lv_nmos w=2u l=10u
xpb pb ngate pa vss sg13_lv_nmos w=2u l=10u
xpc ib_pcm ngate pb vss sg13_lv_nmos w=10u l=2u
xra ra ngate vss vss sg13_lv_nmos w=2u l=10u
xrb rb ngate ra vss sg13_lv_nmos w=2u l=10u
xrc ib_pr ngate rb vss sg13_lv_nmos w=10u l=2u

* start-up
* while the loop is dead the pull-up lifts start and xsi drags pgate down; once the loop runs, xsn holds start a few mV above vss
xsd sup sup vdd vdd sg13_lv_pmos w=0.15u l=10u              ; diode drop takes overdrive off the pull-up
xsu1 su1 vss sup vdd sg13_lv_pmos w=0.15u l=20u             ; always on, 0.15u/80u in all: 12 nA tt, 2.6 nA ss_cold, 28 nA ff_hot
xsu2 su2 vss su1 vdd sg13_lv_pmos w=0.15u l=20u
xsu3 su3 vss su2 vdd sg13_lv_pmos w=0.15u l=20u
xsu4 start vss su3 vdd sg13_lv_pmos w=0.15u l=20u
xsn start ngate vss vss sg13_lv_nmos w=2u l=2u               ; W/L 1 at ngate: 17 times the pull-up at worst (ff_hot), start stays under 2 mV
xsi pgate start vss vss sg13_lv_nmos w=0.15u l=10u           ; kick with start high; narrow and long so it leaks nothing at 2 mV

* wire loads
xwng ngate vss cparasitic c=20f                              ; ngate runs to every sink across the block
xwpg pgate vss cparasitic c=10f
xwst start vss cparasitic c=3f
.ends bias
