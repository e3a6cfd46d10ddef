* coarse: the coarse stage of accu-tick (paper sec. 2, figs. 4-7): the ring with its phase
* loads (coarse_ring.spice) and the lap counters.
* Lap counter: 11 cnt_flop bits rippling from clka = PHI0 & /STOP (a0..a10 = laps begun,
* launch included), and one half-lap bit b0 toggled by clkb = PHI8 & /STOP, whose parity
* settles the count at a lap boundary (see flow/lib/decode.tcl). rst = /START clears both.
.subckt coarse start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 vddr vdd vss
XRING start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pb0 pb3 pb4 pb8 stopb rst vddr vdd vss coarse_ring
* counter clocks: PHI0 & /STOP, PHI8 & /STOP (NOR of the buffered complements)
XS3 stopb stopd vdd vss inv
XGA pb0 stopd clka vdd vss nor2
XGB pb8 stopd clkb vdd vss nor2
* 11-bit ripple lap counter (toggle: d = qb), and the half-lap parity bit
XCNT clka rst a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 vdd vss lap_counter
XB0 bb0 clkb rst b0 bb0 vdd vss cnt_flop
.ends coarse
