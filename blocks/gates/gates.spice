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

* Symmetric gates for the residue block's first-arrival tree: each input drives one device
* at the top and one at the bottom of the series stack (two half-width stacks in parallel),
* so a and b see the same delay (a plain stack puts a few ps between its two pins).
* nand2s: n stacks 2 x (0.42, 0.42) / p 0.84 parallel    nor2s: n 0.42 parallel / p stacks 2 x (0.84, 0.84)
.subckt nand2s a b y vdd vss
XNA1 y  a n1  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB1 n1 b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB2 y  b n2  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNA2 n2 a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA y  a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XPB y  b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends nand2s

.subckt nor2s a b y vdd vss
XNA y  a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XNB y  b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XPA1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XPB1 y  b p1  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XPB2 p2 b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
XPA2 y  a p2  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends nor2s

* aoi22: y = !(a1 a2 + b1 b2)    n 0.84 (stacks) / p 1.68 (stacks)
.subckt aoi22 a1 a2 b1 b2 y vdd vss
XNA1 y  a1 na  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNA2 na a2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNB1 y  b1 nb  vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XNB2 nb b2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XPA1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XPA2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XPB1 y  b1 pm  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XPB2 y  b2 pm  vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ends aoi22

* inv_d: slow, low-power delay inverter of the residue delay lines (long channel)
.subckt inv_d a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.55
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.55
.ends inv_d
