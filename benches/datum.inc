* bench ground
* the kit's cap_cmim puts 55 mOhm in series with each unit, so the solver's rounding leaves a
* conductance of up to about 1e-13 S from each summing node to node 0, as large as its TOhm
* pseudo-resistor; the channel's ground vss is therefore held below node 0 by about the
* summing-node voltage, so that this error carries almost no current. The summing nodes sit
* near each stage's vcm, about 0.50 V at ss_cold (1.08 V), 0.42 V at tt (1.2 V) and 0.34 V at
* ff_hot (1.32 V), and the offset follows the supply along that line.
vdatum vss 0 {0.667*vdd - 1.22}
