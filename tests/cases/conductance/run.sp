survey test netlist at tt
.include cells.spice
vss vss 0 0
vg g vss 0.5
xdut a b c1 c2 e g vss cell
.control
op
.endc
.end
