* sa_prim: StrongARM sampling latch as a sizing primitive for the fine stage.
* Clocked by STOP_RES (clk); it decides the sign of inp - inn at the clock edge. In the
* fine line inp = the VCDL output (rising) and inn = the cell's internal node x (falling),
* so the latch needs no reference: it samples whether their crossing came before STOP_RES.
* s scales the input pair (W=1s, L=0.15s) and the cross-coupled pair (W=1s).
.subckt sa_prim clk inp inn outp outn vdd vss s=1
XT   tail clk vss  vss sky130_fd_pr__nfet_01v8 W={2*s} L=0.15
XIP  d1   inp tail vss sky130_fd_pr__nfet_01v8 W={1*s} L={0.15*s}
XIN  d2   inn tail vss sky130_fd_pr__nfet_01v8 W={1*s} L={0.15*s}
XNL  outn outp d1  vss sky130_fd_pr__nfet_01v8 W={1*s} L=0.15
XNR  outp outn d2  vss sky130_fd_pr__nfet_01v8 W={1*s} L=0.15
XPL  outn outp vdd vdd sky130_fd_pr__pfet_01v8 W={1*s} L=0.15
XPR  outp outn vdd vdd sky130_fd_pr__pfet_01v8 W={1*s} L=0.15
* precharge while clk is low
XR1  outn clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XR2  outp clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XR3  d1   clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XR4  d2   clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
.ends sa_prim
