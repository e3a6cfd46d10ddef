* fine_latch: the fine stage's sampling latch (size s=4 of the hand analysis): a StrongARM
* deciding, at STOP_RES's rising edge, whether its VCDL cell's output (inp, rising) has
* crossed the cell's node x (inn, falling), then a NAND SR latch (q=1: the START_RES edge
* went through this cell before STOP_RES). No reference voltage is needed. The precharge
* devices are W=2 so that the s=4 latch is fully reset within a few hundred ps.
* Uses blocks/gates/gates.spice.
.subckt fine_latch clk inp inn q qb vdd vss
XT   tail clk vss  vss sky130_fd_pr__nfet_01v8 W=8 L=0.15
XIP  d1   inp tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.6
XIN  d2   inn tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.6
XNL  sn   sp  d1   vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XNR  sp   sn  d2   vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
XPL  sn   sp  vdd  vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XPR  sp   sn  vdd  vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15
XR1  sn   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XR2  sp   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XR3  d1   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XR4  d2   clk vdd  vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XS1  sn qb q  vdd vss nand2
XS2  sp q  qb vdd vss nand2
.ends fine_latch
