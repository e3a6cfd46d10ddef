* DRAFT (issue 4, not yet verified: no bench runs it; see the README status and the issue note)
* dll_inc: every netlist the DLL and the fine line are built from, included once.
.include ../gates/gates.spice
.include ../ring_cell/ring_cell.spice
.include ../vcdl_cell/vcdl_cell.spice
.include ../fine_latch/fine_latch.spice
.include ../cnt_flop/cnt_flop.spice
.include ../fine_line/fine_line.spice
.include dll_ro.spice
.include dll_pd.spice
.include dll_cp.spice
.include dll.spice
