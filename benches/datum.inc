* bench ground
* the kit's cap_cmim puts 55 mOhm in series with each unit, so the solver's rounding leaves a
* conductance of up to about 1e-13 S from each summing node to node 0, as large as its TOhm
* pseudo-resistor; the channel's ground vss is therefore held 0.42 V below node 0, where the
* summing nodes sit within tens of mV of node 0 and that error carries almost no current
vdatum vss 0 -0.42
