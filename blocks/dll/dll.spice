* DRAFT (issue 4, not yet verified: no bench runs it; see the README status and the issue note)
* dll: Vbias generator of the fine stage (paper sec. 5, figs. 12-13).
* The ring oscillator's edge enters two paths:
*   a: replica coarse cell R1 (driven by R0 and loaded like a ring phase) -> buffer ->
*      vcdl_cell with 1 unit cap            delay tau + t0 + tau_c (+ buffer)
*   b: buffer from R0's output (R1's input) -> vcdl_cell with 17 caps
*                                           delay t0 + 17 tau_c (+ buffer)
* The PFD and charge pump move Vbias until the edges meet: 16 tau_c = tau. init (high at
* power-up) clears the PFD and holds Vbias at VDD.
* Every ring phase here carries the ring's phase load (the next cell, one phase-flop input
* device, one phase-buffer inverter); both VCDL cells carry the fine latch's input devices.
* Uses gates, ring_cell, vcdl_cell, cnt_flop, dll_ro, dll_pd, dll_cp.
.subckt dll init ibias vbias vdd vss
XRO ro vdd vss dll_ro
XCK1 ro clkb vdd vss inv_x4
XCK2 clkb clk vdd vss inv_x4
* replica cells: RS shapes the oscillator's edge, R0 drives R1 like a ring cell does,
* R1 is the measured tau, R2 is R1's load
XRS clk clkb vss vss vss vdd rsp rsn vdd vss ring_cell
XR0 rsp rsn  vss vss vss vdd r0p r0n vdd vss ring_cell
XR1 r0p r0n  vss vss vss vdd r1p r1n vdd vss ring_cell
XR2 r1p r1n  vss vss vss vdd r2p r2n vdd vss ring_cell
* phase loads as in the ring: phase-flop input device and phase-buffer inverter
XFSP vss rsp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XFSN vss rsn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF0P vss r0p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF0N vss r0n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF1P vss r1p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF1N vss r1n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF2P vss r2p vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XF2N vss r2n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XBSP rsp bs vdd vss inv
XBSN rsn bsn vdd vss inv
XB0P r0p b0 vdd vss inv
XB0N r0n b0n vdd vss inv
XB1P r1p b1 vdd vss inv
XB1N r1n b1n vdd vss inv
XB2P r2p b2 vdd vss inv
XB2N r2n b2n vdd vss inv
* path buffers (identical), then the two VCDL cells
XBA b1 ina vdd vss inv_x4
XBB b0 inb vdd vss inv_x4
XCA ina pa xa vbias vdd vss vcdl_cell
XKA vss xa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
XCB inb pb xb vbias vdd vss vcdl_cell
XKB vss xb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=17
* the fine latch's input devices on out and x, as in the line
XLA1 vss pa vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.6
XLA2 vss xa vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.6
XLB1 vss pb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.6
XLB2 vss xb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.6
* phase detector and charge pump
XPD pa pb init up dn vdd vss dll_pd
XCP up dn ibias vbias vdd vss dll_cp
* cold start: while init is high Vbias is held at VDD (the fastest VCDL, below lock), so
* after release the loop walks down to lock without passing the stall region near VSS
XII init initb vdd vss inv
XPI vbias initb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends dll
