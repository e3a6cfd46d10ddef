* Deliberate test case: read by tests/layout_lvs.tcl, never part of the product.
* what: circuit 2 of the "do not match" case (see nomatch_lay.spice): the tied-off nfet
* XK moved into subcell cella.
.subckt cella a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XK y vdd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends cella

.subckt blk a y vdd vss
X1 a y vdd vss cella
.ends blk
