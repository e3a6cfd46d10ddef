* dll_bias: vctrl -> the mirror gates the VCDL bias slices hang from.
* Two identical branches, each an nfet V-to-I (W=4 L=1, gate vctrl: the loop capacitor
* sees only these small gates) into a pfet diode (W=8 L=2): pr for the DLL's own two
* slices, prf for the fine line's sixteen. With one shared gate line a conversion's kick
* (sixteen slices dipping at once, coupled into their mirrors' gates) put a 10 ps error on
* the next DLL edge at ss/125 C; with two it stays below 0.2 LSB (tb_dll_lock conv_err).
* The two branches' mismatch is a gain error of the line against the DLL (Monte Carlo).
* pr, prf and vbp (the 10 uA reference's pfet gate, from dll_cp) are gate-only lines; each
* VCDL cell brings its own vcdl_slice. vctrl high = more current = faster cells.
.subckt dll_bias vctrl pr prf vdd vss
XVI pr  vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XPR pr  pr    vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
XVF prf vctrl vss vss sky130_fd_pr__nfet_01v8 W=4 L=1
XPF prf prf   vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
.ends dll_bias

* vcdl_slice: one VCDL cell's bias: a pfet mirror (W=8 L=2, gate pr) plus a floor source
* (W=0.5 L=2 from vbp, about 1 uA) into a diode-connected nfet (W=1 L=2, a 1/16 copy of
* the cell's bias device) with a MOS-gate decap (W=6 L=6, 0.3 pF).
* A slice per cell: the kickback of the cell's bias device (about 0.12 pC per edge, a dip
* of about 0.2 V that recovers in ~5 ns) is then the same per cell in the DLL and in the
* line (whose sixteen slices share one node, averaging their mismatch), and the DLL
* calibrates it along with tau_c. With pr at VDD (vctrl at VSS, the cold start) only the
* floor flows: the slice sits near 0.75 V, the cell is slow but never stalls.
.subckt vcdl_slice pr vbp vb vdd vss
XP vb  pr  vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2
XM vb  vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=2
XN vb  vb  vss vss sky130_fd_pr__nfet_01v8 W=1 L=2
XC vss vb  vss vss sky130_fd_pr__nfet_01v8 W=6 L=6
.ends vcdl_slice
