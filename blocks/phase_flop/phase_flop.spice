* phase_flop: sense-amplifier flip-flop sampling one differential ring phase pair on STOP.
* A StrongARM latch compares d (phase i) with db (phase i+8, its complement) at the clock's
* rising edge, so it decides at the crossing of the two edges: a rising and a falling phase
* are seen at the same instant (a single-ended TSPC flop tried first took a rising phase up
* to 26 ps after the clock and needed a falling one 30 ps before it: 56 ps of skew, half a
* tau, which left bubbles in the thermometer). A NAND SR latch holds the decision while the
* latch precharges (clk low). Eight of these give the 16 phase bits: q = Q_i, qb = Q_i+8.
* Each phase sees one input gate (W=1 L=0.15) whichever polarity it carries.
* Uses blocks/gates/gates.spice.
.subckt phase_flop d db clk q qb vdd vss
XT   tail clk vss  vss sky130_fd_pr__nfet_01v8 W=2 L=0.15
XIP  d1   d   tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XIN  d2   db  tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XNL  sn   sp  d1   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XNR  sp   sn  d2   vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XPL  sn   sp  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPR  sp   sn  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
* precharge while clk is low
XR1  sn   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XR2  sp   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XR3  d1   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XR4  d2   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
* SR latch: sn falls when d > db -> q = 1
XS1  sn qb q  vdd vss nand2
XS2  sp q  qb vdd vss nand2
.ends phase_flop
