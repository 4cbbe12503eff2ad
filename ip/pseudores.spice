* MOS-bipolar pseudo-resistor
* about 1.6 TOhm at vg = vcm + 58 mV (tt), set by pr_bias; odd I-V, no junction of its own at a or b

.subckt pseudores a b vg
* each half's well sits on its own outer terminal, so a and b see only a shorted source-well junction
xa mid vg a a sg13_lv_pmos w=0.15u l=10u  ; narrow and long: fA currents at vsg near 0, 1.5 um2 for Vth matching
xb mid vg b b sg13_lv_pmos w=0.15u l=10u  ; mirror image of xa, so I(a,b) = -I(b,a)
.ends pseudores
