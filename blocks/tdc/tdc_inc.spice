* tdc_inc: every netlist of the conversion core, included once (benches include this).
.include ../dll/dll_inc.spice
.include ../cnt_flop/cnt_flop.spice
.include ../cnt_flop/lap_counter.spice
.include ../coarse/coarse.spice
.include ../residue/residue.spice
.include tdc_core.spice
