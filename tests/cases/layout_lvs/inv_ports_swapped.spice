* Deliberate test bug: read by tests/gates.tcl, never part of the product.
* what: inv of blocks/gates/gates.spice with ports a and y swapped in its .subckt line
* caught by: ::lay::lvs_verdict (the port-order term; netgen's report matches uniquely)
.subckt inv y a vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends inv
