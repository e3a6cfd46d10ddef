* fine_inc: every netlist the fine line is built from, included once (benches include this).
.include ../gates/gates.spice
.include ../vcdl_cell/vcdl_cell.spice
.include ../fine_latch/fine_latch.spice
.include fine_line.spice
