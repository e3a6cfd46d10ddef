* dll_ro: the DLL's reference ring oscillator, 7 long-channel inverters each loaded by a
* MOS-gate cap (period about 62 ns at tt, 80 ns at ss/125 C, 50 ns at ff/-40 C), then two
* inverters that square its slow edge.
* The period is long on purpose: each half period must let the VCDL bias slices
* (dll_bias) recover from a cell's kickback (tau_slice ~ 5 ns) so that every DLL firing
* starts from rest, as a conversion of the fine line does.
.subckt dll_ro ro vdd vss
XI1 r7 r1 vdd vss dll_ro_inv
XI2 r1 r2 vdd vss dll_ro_inv
XI3 r2 r3 vdd vss dll_ro_inv
XI4 r3 r4 vdd vss dll_ro_inv
XI5 r4 r5 vdd vss dll_ro_inv
XI6 r5 r6 vdd vss dll_ro_inv
XI7 r6 r7 vdd vss dll_ro_inv
XS1 r7 rs vdd vss inv
XS2 rs ro vdd vss inv
.ends dll_ro

* one stage: long inverter driving its own gate-cap load
.subckt dll_ro_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1.5
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=1.5
XC vss y vss vss sky130_fd_pr__nfet_01v8 W=4 L=2
.ends dll_ro_inv
