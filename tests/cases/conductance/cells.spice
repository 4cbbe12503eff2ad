* cells of the survey's test netlist
.subckt cell a b c1 c2 e g vss
xm1 a g vss vss sg13_lv_nmos w=1u l=1u
xm2 b g vss vss sg13_lv_nmos w=1u l=1u
xm3 b g vss vss sg13_lv_nmos w=1u l=1u
xm4 c1 g vss vss sg13_lv_pmos w=1u l=1u
* a cmim's series resistor joins c1 and c2
r1 c1 c2 55m
c1 c2 vss 1p
xm5 c2 g vss vss sg13_lv_nmos w=1u l=1u
xd d d vss vss sg13_lv_pmos w=1u l=1u
xm6 vss g e vss sg13_lv_nmos w=1u l=1u
xc d vss cap_cmim w=1u l=1u
.ends cell
