* pga: core with its two feedback pseudo-resistors

.subckt pga inp inn odp odn outp outn range vg vcm hold ib ibcm vdd vss
xcore inp inn xp xn odp odn outp outn vcm range hold ib ibcm vdd vss pga_core
xrp xp outn vg pseudores
xrn xn outp vg pseudores

* well-to-substrate junctions of the two stacks, one well (about 1.6 x 10.8 um) at each terminal
* the kit has no plain n-well diode, so its deep n-well diode stands in
xwxp xp vss ddnwpsub w=1.6u l=10.8u
xwon outn vss ddnwpsub w=1.6u l=10.8u
xwxn xn vss ddnwpsub w=1.6u l=10.8u
xwop outp vss ddnwpsub w=1.6u l=10.8u
.ends pga
