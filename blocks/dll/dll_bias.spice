* dll_bias: vctrl -> the mirror gate pr that every VCDL bias slice hangs from.
* XVI (nfet W=4 L=1, gate vctrl: the loop capacitor sees only this small gate) sets a
* current that the pfet diode XPR turns into pr. pr and vbp (the 10 uA reference's pfet
* gate, from dll_cp) are distributed as gate-only lines; each VCDL cell, in the DLL and in
* the fine line, has its own vcdl_slice next to it.
* vctrl high = more current = faster cells.
.subckt dll_bias vctrl pr vdd vss
XVI pr  vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XPR pr  pr    vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
.ends dll_bias

* vcdl_slice: one VCDL cell's bias: a pfet mirror (W=8 L=2, gate pr) plus a floor source
* (W=0.5 L=2 from vbp, about 1 uA) into a diode-connected nfet (W=1 L=2, a 1/16 copy of the
* cell's bias device) with a MOS-gate decap (W=6 L=6, 0.3 pF).
* One slice per cell: the kickback of the cell's bias device (about 0.12 pC per edge, a dip
* of about 0.2 V that recovers in ~5 ns) is then the same for every cell, in the DLL and in
* the line, and the DLL calibrates it along with tau_c. (Sixteen line cells sharing one
* node sixteen times as strong made the slow cells see the fast cells' shorter dip: the
* line's span came out 2 ps short of the DLL's.) With pr at VDD (the cold start) only the
* floor flows: the slice sits near 0.75 V, the cell is slow but never stalls.
.subckt vcdl_slice pr vbp vb vdd vss
XP vb  pr  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
XM vb  vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2
XN vb  vb  vss vss sky130_fd_pr__nfet_01v8 W=1 L=2
XC vss vb  vss vss sky130_fd_pr__nfet_01v8 W=6 L=6
.ends vcdl_slice
