* Deliberate test case: read by tests/layout_lvs.tcl, never part of the product.
* what: circuit 1 of the symmetry case: six nfets in one ring of six internal nets; circuit 2
* (sym_ref.spice) is two rings of three. Every net looks the same locally (two source/drain
* connections), so netgen matches them with symmetries, "locally but not globally".
.subckt ring g vss
X1 n1 g n2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X2 n2 g n3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X3 n3 g n4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X4 n4 g n5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X5 n5 g n6 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
X6 n6 g n1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ends ring
