* coarse_inc: every netlist the coarse stage is built from, included once (benches include this).
.include ../gates/gates.spice
.include ../ring_cell/ring_cell.spice
.include ../start_conv/start_conv.spice
.include ../phase_flop/phase_flop.spice
.include ../cnt_flop/cnt_flop.spice
.include ../cnt_flop/lap_counter.spice
.include coarse_ring.spice
.include coarse.spice
