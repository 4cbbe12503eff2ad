* vierec channel: bias, pseudo-resistor bias, lna and pga

* od and out of each stage stay apart here, so a stability bench can open both loops
.subckt vierec_open inp inn lodp lodn loutp loutn podp podn outp outn range vdd_lna vdd vss
xbias ib_lna ib_lcm ib_pga ib_pcm ib_pr vdd vss bias
xprb ib_pr vg_lna vg_pga vcm_lna vcm_pga hold vdd vss pr_bias
xlna inp inn lodp lodn loutp loutn vg_lna vcm_lna ib_lna ib_lcm hold vdd_lna vss lna
xpga loutp loutn podp podn outp outn range vg_pga vcm_pga hold ib_pga ib_pcm vdd vss pga

* wire loads of the bias nets that cross the channel
xwlna ib_lna vss cparasitic c=20f
xwlcm ib_lcm vss cparasitic c=20f
xwpga ib_pga vss cparasitic c=20f
xwpcm ib_pcm vss cparasitic c=20f
xwvgl vg_lna vss cparasitic c=10f
xwvgp vg_pga vss cparasitic c=10f
xwcml vcm_lna vss cparasitic c=10f
xwcmp vcm_pga vss cparasitic c=10f
.ends vierec_open

.subckt vierec inp inn outp outn range vdd_lna vdd vss
xopen inp inn lout_p lout_n lout_p lout_n outp outn outp outn range vdd_lna vdd vss vierec_open
.ends vierec
