* MOS-bipolar pseudo-resistor
* four series pmos mirrored about the middle, so I(a,b) = -I(b,a); each end's pair shares a well on that end

.subckt pseudores a b vg
xa1 m1 vg a a sg13_lv_pmos w=0.3u l=10u  ; 3 um2: Vth mismatch moves R by about 2 % over the four
xa2 m2 vg m1 a sg13_lv_pmos w=0.3u l=10u
xb2 m2 vg m3 b sg13_lv_pmos w=0.3u l=10u
xb1 m3 vg b b sg13_lv_pmos w=0.3u l=10u
.ends pseudores
