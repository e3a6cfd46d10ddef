* ring_cell: coarse-ring differential delay cell (paper sec. 2.2, fig. 6).
* Two input pairs: IN1 (ring propagation, selected by SN) and IN2 (START launch,
* selected by S). Each half is an AOI22: outp = !(in1n.sn + in2n.s),
* outn = !(in1p.sn + in2p.s), so the cell is non-inverting differentially and the
* loop sees the same gate in every cell (no MUX in the ring). A cross-coupled
* inverter pair at the output holds outp/outn complementary.
* Only cell 0 uses IN2 (S high until START has launched); the others tie S=0, SN=1
* and IN2P=IN2N=0, and cell 0's IN2 pair returns to 0/0 after launch, so the pull-up
* strength of both halves is the same in every cell.
.subckt ring_cell in1p in1n in2p in2n s sn outp outn vdd vss
* half P: pull-down (in1n & sn) | (in2n & s); pull-up (in1n | sn) & (in2n | s)
XNP1 outp in1n np1  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XNP2 np1  sn   vss  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XNP3 outp in2n np2  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XNP4 np2  s    vss  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XPP1 pp   in1n vdd  vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
XPP2 pp   sn   vdd  vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
XPP3 outp in2n pp   vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
XPP4 outp s    pp   vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
* half N: the mirror image on the p inputs
XNN1 outn in1p nn1  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XNN2 nn1  sn   vss  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XNN3 outn in2p nn2  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XNN4 nn2  s    vss  vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.2
XPN1 pn   in1p vdd  vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
XPN2 pn   sn   vdd  vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
XPN3 outn in2p pn   vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
XPN4 outn s    pn   vdd sky130_fd_pr__pfet_01v8 W=7 L=0.2
* cross-coupled inverter pair (weak: it aligns the two edges, it does not fight them)
XKN1 outn outp vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.2
XKP1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2
XKN2 outp outn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.2
XKP2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.2
.ends ring_cell
