* dll_inc: every netlist the DLL and the fine line are built from, included once.
.include ../gates/gates.spice
.include ../ring_cell/ring_cell.spice
.include ../vcdl_cell/vcdl_cell.spice
.include ../fine_latch/fine_latch.spice
.include ../phase_flop/phase_flop.spice
.include ../start_conv/start_conv.spice
.include ../coarse/coarse_ring.spice
.include ../fine_line/fine_line.spice
.include dll_ro.spice
.include dll_paths.spice
.include dll_pd.spice
.include dll_cp.spice
.include dll_bias.spice
.include dll.spice
