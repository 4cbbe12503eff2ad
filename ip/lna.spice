* lna: core with its two feedback pseudo-resistors

.subckt lna inp inn odp odn outp outn vg vcm ib ibcm hold vdd_lna vss
xcore inp inn xp xn odp odn outp outn vcm vg ib ibcm hold vdd_lna vss lna_core
xrp xp outn vg pseudores
xrn xn outp vg pseudores

* well-to-substrate junctions of the two stacks, one well (about 1.6 x 22 um) at each terminal
* the kit has no plain n-well diode, so its deep n-well diode stands in
xwxp xp vss ddnwpsub w=1.6u l=22u
xwon outn vss ddnwpsub w=1.6u l=22u
xwxn xn vss ddnwpsub w=1.6u l=22u
xwop outp vss ddnwpsub w=1.6u l=22u
.ends lna
