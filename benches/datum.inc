* bench ground
* node 0 sits at mid-supply, where both stages' summing nodes are biased: the channel's ground
* vss is held half a supply below it. The summing nodes and the pseudo-resistor stacks are
* TOhm nodes, and the solver's rounding error on them grows with their voltage from node 0;
* with vss at node 0 three of six operating points (ac, AP and LFP ranges at tt, ss_cold and
* ff_hot; operating-point copies of the ac deck, not kept) found no Newton solution, with this
* offset all six did. Physics does not depend on
* where node 0 sits: every source and bulk of the bench refers to vss.
vdatum vss 0 {-0.5*vdd}
