* DRAFT (issue 4, not yet verified: no bench runs it; see the README status and the issue note)
* dll_ro: the DLL's reference ring oscillator, 7 inverters with L=0.7 devices, about 300 MHz
* at tt. Its frequency only has to leave time for the two paths (< 0.5 ns) and for the
* VCDL cells to precharge (> 0.5 ns) within each half period.
.subckt dll_ro ro vdd vss
XI1 ro r1 vdd vss dll_ro_inv
XI2 r1 r2 vdd vss dll_ro_inv
XI3 r2 r3 vdd vss dll_ro_inv
XI4 r3 r4 vdd vss dll_ro_inv
XI5 r4 r5 vdd vss dll_ro_inv
XI6 r5 r6 vdd vss dll_ro_inv
XI7 r6 ro vdd vss dll_ro_inv
.ends dll_ro

.subckt dll_ro_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.7
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.7
.ends dll_ro_inv
