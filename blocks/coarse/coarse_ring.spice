* coarse_ring: the coarse stage's ring with every load its phases carry (paper sec. 2,
* figs. 4-7): START -> start_conv -> 8 ring_cells (wires crossed from cell 7 to cell 0);
* the 16 phases ph0..ph15 = o0p..o7p, o0n..o7n (rising-edge order, one tau apart) go out
* to the residue block and to 8 differential phase_flops clocked by STOP (q0..q15: flop i
* samples ph i against its complement ph i+8 and gives q i and q i+8). Each phase also
* drives one phase-buffer inverter (pb), so every phase sees the same load; all sixteen
* pb go out to the residue block (blocks/residue), the clock stopc and rst too; pb0/pb8 clock
* the lap counters (blocks/coarse/coarse.spice), pb3/pb4 are the DLL's taps when this
* block is the DLL's replica ring (blocks/dll/dll_paths.spice).
* The eight ring cells have their own supply vddr (quiet ring, and its current is measured
* apart); everything else is on vdd. Uses gates, ring_cell, start_conv, phase_flop.
.subckt coarse_ring start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopb stopc rst vddr vdd vss
XCONV start in2p in2n s sn rst vdd vss start_conv
* the ring
XR0 ph15 ph7 in2p in2n s sn ph0 ph8 vddr vss ring_cell
XR1 ph0 ph8 vss vss vss vddr ph1 ph9 vddr vss ring_cell
XR2 ph1 ph9 vss vss vss vddr ph2 ph10 vddr vss ring_cell
XR3 ph2 ph10 vss vss vss vddr ph3 ph11 vddr vss ring_cell
XR4 ph3 ph11 vss vss vss vddr ph4 ph12 vddr vss ring_cell
XR5 ph4 ph12 vss vss vss vddr ph5 ph13 vddr vss ring_cell
XR6 ph5 ph13 vss vss vss vddr ph6 ph14 vddr vss ring_cell
XR7 ph6 ph14 vss vss vss vddr ph7 ph15 vddr vss ring_cell
* phase buffers: one identical inverter on every phase
XPB0 ph0 pb0 vdd vss inv
XPB1 ph1 pb1 vdd vss inv
XPB2 ph2 pb2 vdd vss inv
XPB3 ph3 pb3 vdd vss inv
XPB4 ph4 pb4 vdd vss inv
XPB5 ph5 pb5 vdd vss inv
XPB6 ph6 pb6 vdd vss inv
XPB7 ph7 pb7 vdd vss inv
XPB8 ph8 pb8 vdd vss inv
XPB9 ph9 pb9 vdd vss inv
XPB10 ph10 pb10 vdd vss inv
XPB11 ph11 pb11 vdd vss inv
XPB12 ph12 pb12 vdd vss inv
XPB13 ph13 pb13 vdd vss inv
XPB14 ph14 pb14 vdd vss inv
XPB15 ph15 pb15 vdd vss inv
* STOP clock tree (inv, then inv_x4 to the flops' clocks; stopb also drives the inv_x4 of
* the counter gates' stopd in coarse) and the 8 differential phase flops (16 phase bits).
* The flops' decision instant against stopc's 50 % crossing moves with stopb's edge: an
* inv_x4 as first stage (tried) moved it 15-40 ps ahead of the estimate the benches place
* STOP with (stopc's crossing + tb_flop_window's sampling delay) at ff/-40 C, and
* tb_coarse_t1 failed.
XS1 stop stopb vdd vss inv
XS2 stopb stopc vdd vss inv_x4
XF0 ph0 ph8 stopc q0 q8 vdd vss phase_flop
XF1 ph1 ph9 stopc q1 q9 vdd vss phase_flop
XF2 ph2 ph10 stopc q2 q10 vdd vss phase_flop
XF3 ph3 ph11 stopc q3 q11 vdd vss phase_flop
XF4 ph4 ph12 stopc q4 q12 vdd vss phase_flop
XF5 ph5 ph13 stopc q5 q13 vdd vss phase_flop
XF6 ph6 ph14 stopc q6 q14 vdd vss phase_flop
XF7 ph7 ph15 stopc q7 q15 vdd vss phase_flop
.ends coarse_ring
