* dll: the fine stage's bias generator (paper sec. 5, figs. 12-13). It locks 16 tau_c to
* one coarse tau and hands the fine line its bias lines prf and vbp (mirror gates: every
* VCDL cell brings its own bias slice, blocks/dll/dll_bias.spice).
*   dll_ro    reference edges (about 16 MHz at tt)
*   dll_paths a replica coarse ring launched by each reference edge: phase 4 + 1-cap VCDL
*             cell (a) against phase 3 + 17-cap VCDL cell (b)
*   dll_pd    arbiter: slow = a first, fast = b first; both = the packet's start
*   dll_cp    charge packets into the loop capacitor vctrl (coarse, then fine)
*   dll_bias  vctrl -> the slices' mirror gates: pr (the DLL's), prf (the line's)
* Cold start: init high holds vctrl at VSS (only the slices' floor current: slowest cells,
* which still fire) and puts the pump in coarse mode. Uses gates, ring_cell, start_conv,
* phase_flop, coarse_ring, vcdl_cell, fine_latch and the dll_* leaves.
.subckt dll init ibias prf vbp vctrl vdd vss
XRO  ro vdd vss dll_ro
XP   ro pr vbp pa pb vdd vss dll_paths
XPD  pa pb slow fast both vdd vss dll_pd
XCP  slow fast both init ibias vbp vctrl vdd vss dll_cp
XB   vctrl pr prf vdd vss dll_bias
XNI  vctrl init vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends dll
