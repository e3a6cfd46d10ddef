* Deliberate test case: read by tests/layout_lvs.tcl, never part of the product.
* what: circuit 1 of the "do not match" case: cell blk = subcell cella (an inverter) + an
* nfet tied off at the top level; circuit 2 (nomatch_ref.spice) has that nfet inside cella.
* cella does not match and is flattened; the flattened blk then matches uniquely.
.subckt cella a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends cella

.subckt blk a y vdd vss
X1 a y vdd vss cella
XK y vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends blk
