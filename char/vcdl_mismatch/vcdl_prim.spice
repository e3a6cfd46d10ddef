* vcdl_prim: the fine-stage voltage-controlled delay cell as a sizing primitive.
* Current-starved falling stage (XN2 bias device on Vbias above the XN1 input switch, so
* the bias device drain sits on x and no charge is shared at the edge) discharging node x,
* then an output inverter. Node x is a port: the bench hangs the unit MOS-gate caps on it
* (unit: nfet W=0.42 L=0.3, gate on x, channel to vss). Only the rising START_RES edge
* matters, so only the pull-down is starved.
* s scales the mismatch-critical devices: the bias device (W=4s, L=0.5s, area 2s^2 um^2),
* the switch (W=4s)
* and the output inverter (W=1s/2s). The drawn leaf (blocks/vcdl_cell)
* takes the size the hand analysis picks.
.subckt vcdl_prim in out x vbias vdd vss s=1
XP1 x   in    vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN2 x   vbias t   vss sky130_fd_pr__nfet_01v8 W={4*s} L={0.5*s}
XN1 t   in    vss vss sky130_fd_pr__nfet_01v8 W={4*s} L=0.15
XBP out x     vdd vdd sky130_fd_pr__pfet_01v8 W={2*s} L=0.15
XBN out x     vss vss sky130_fd_pr__nfet_01v8 W={1*s} L=0.15
.ends vcdl_prim
