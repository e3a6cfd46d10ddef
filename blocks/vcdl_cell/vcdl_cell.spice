* vcdl_cell: fine-stage voltage-controlled delay cell (paper fig. 9), size s=4 of the hand
* analysis (docs/hand_analysis.md sec. 2, char/vcdl_mismatch/vcdl_prim.spice).
* A rising edge on in discharges node x through the input switch XN1 and the Vbias device
* XN2 (on top, drain on x, so no charge is shared at the edge); only this edge is starved.
* x carries the cell's unit MOS-gate load caps (placed by the block that uses the cell)
* and the latch's reference input; out is x inverted (rising). XP1 (W=3, wider than the
* sizing primitive's W=1) precharges x within the DLL oscillator's half period. XP2
* precharges t to VDD at rest: left floating, t crept up in subthreshold for as long as the
* cell rested, so a cell fired 31 ns after its last edge (the DLL) was 18 ps (16 steps)
* faster than one fired from a long rest (the line). With t reset the delay no longer
* depends on the cell's history.
.subckt vcdl_cell in out x vbias vdd vss
XP1 x   in    vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XN2 x   vbias t   vss sky130_fd_pr__nfet_01v8 W=16 L=2
XN1 t   in    vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15
XP2 t   in    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XBP out x     vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XBN out x     vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
.ends vcdl_cell
