* coarse: the coarse stage of accu-tick (paper sec. 2, figs. 4-7): the ring with its phase
* loads (coarse_ring.spice) and the lap counters.
* Lap counter: 11 cnt_flop bits rippling from clka = PHI0 & /STOP (a0..a10 = laps begun,
* launch included), and one half-lap bit b0 toggled by clkb = PHI8 & /STOP, whose parity
* settles the count at a lap boundary (see flow/lib/decode.tcl). rst = /START clears both.
.subckt coarse start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopc rst vddr vdd vss
XRING start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopb stopc rst vddr vdd vss coarse_ring
* counter clocks: PHI0 & /STOP, PHI8 & /STOP (NOR of the buffered complements). Every
* phase buffer carries the same gate with stopd on its other input (only pb0's and pb8's
* drive a counter): the gate's Miller load on pb changes when stopd rises, so a phase
* buffer whose gate had a different second input (a tie to vss was tried) ran 2-4 ps
* apart from pb0/pb8 near STOP, and the residue edges with it.
XS3 stopb stopd vdd vss inv_x4
XGA pb0 stopd clka vdd vss nor2
XGB pb8 stopd clkb vdd vss nor2
XG1 pb1 stopd g1 vdd vss nor2
XG2 pb2 stopd g2 vdd vss nor2
XG3 pb3 stopd g3 vdd vss nor2
XG4 pb4 stopd g4 vdd vss nor2
XG5 pb5 stopd g5 vdd vss nor2
XG6 pb6 stopd g6 vdd vss nor2
XG7 pb7 stopd g7 vdd vss nor2
XG9 pb9 stopd g9 vdd vss nor2
XG10 pb10 stopd g10 vdd vss nor2
XG11 pb11 stopd g11 vdd vss nor2
XG12 pb12 stopd g12 vdd vss nor2
XG13 pb13 stopd g13 vdd vss nor2
XG14 pb14 stopd g14 vdd vss nor2
XG15 pb15 stopd g15 vdd vss nor2
* 11-bit ripple lap counter (toggle: d = qb), and the half-lap parity bit
XCNT clka rst a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 vdd vss lap_counter
XB0 bb0 clkb rst b0 bb0 vdd vss cnt_flop
.ends coarse
