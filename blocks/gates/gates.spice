* gates: the core's own static CMOS gates (sky130 1.8 V devices, L=0.15).
* inv     : n 0.42 / p 0.84          inv_x4 : n 1.68 / p 3.36     inv_x16 : n 6.72 / p 13.44
* inv_x64 : n 26.88 / p 53.76 (the fine line's START_RES/STOP_RES drivers)
* nand2   : n 0.84 (stack) / p 0.84  nor2   : n 0.42 / p 1.68 (stack)
* tgate   : passes a<->y while en=1 (nfet gate en, pfet gate enb), 0.42/0.84
.subckt inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends inv

.subckt inv_x4 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ends inv_x4

.subckt inv_x16 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=6.72 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=13.44 L=0.15
.ends inv_x16

.subckt inv_x64 a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=26.88 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=53.76 L=0.15
.ends inv_x64

.subckt nand2 a b y vdd vss
XNA y  a na  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNB na b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XPA y  a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XPB y  b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends nand2

.subckt nor2 a b y vdd vss
XNA y  a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB y  b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA pa a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XPB y  b pa  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ends nor2

.subckt tgate a y en enb vdd vss
XN a en  y vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP a enb y vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends tgate

* nor3 : n 0.42 / p 2.52 (stack of three)   nor4 : n 0.42 / p 3.36 (stack of four)
.subckt nor3 a b c y vdd vss
XNA y  a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB y  b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNC y  c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA pa a vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
XPB pb b pa  vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
XPC y  c pb  vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15
.ends nor3

.subckt nor4 a b c d y vdd vss
XNA y  a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB y  b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNC y  c vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XND y  d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA pa a vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XPB pb b pa  vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XPC pc c pb  vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
XPD y  d pc  vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ends nor4
