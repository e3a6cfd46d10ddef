# leaves.tcl: the hand-drawn Magic leaves of accu-tick and what each is checked against.
# name -> mag (committed layout), script (the Tcl that regenerates the .mag), netlist and
# subckt (the LVS reference: the leaf's own subckt of its hand-written netlist), refs (every
# .spice file the reference needs, read in this order), subs (leaves used as subcells).
# Order = build order (subcells before the leaves that use them).
set ::lay::leaves {
    ring_cell {mag blocks/ring_cell/ring_cell.mag script blocks/ring_cell/ring_cell_layout.tcl
               netlist blocks/ring_cell/ring_cell.spice subckt ring_cell
               refs {blocks/ring_cell/ring_cell.spice} subs {}}
    inv       {mag blocks/gates/inv.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt inv refs {blocks/gates/gates.spice} subs {}}
    inv_x4    {mag blocks/gates/inv_x4.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt inv_x4 refs {blocks/gates/gates.spice} subs {}}
    nand2     {mag blocks/gates/nand2.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt nand2 refs {blocks/gates/gates.spice} subs {}}
    nor2      {mag blocks/gates/nor2.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt nor2 refs {blocks/gates/gates.spice} subs {}}
    nor3      {mag blocks/gates/nor3.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt nor3 refs {blocks/gates/gates.spice} subs {}}
    nor4      {mag blocks/gates/nor4.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt nor4 refs {blocks/gates/gates.spice} subs {}}
    tgate     {mag blocks/gates/tgate.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt tgate refs {blocks/gates/gates.spice} subs {}}
    inv_x16   {mag blocks/gates/inv_x16.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt inv_x16 refs {blocks/gates/gates.spice} subs {}}
    inv_x64   {mag blocks/gates/inv_x64.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt inv_x64 refs {blocks/gates/gates.spice} subs {}}
    nand2s    {mag blocks/gates/nand2s.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt nand2s refs {blocks/gates/gates.spice} subs {}}
    nor2s     {mag blocks/gates/nor2s.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt nor2s refs {blocks/gates/gates.spice} subs {}}
    aoi22     {mag blocks/gates/aoi22.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt aoi22 refs {blocks/gates/gates.spice} subs {}}
    inv_d     {mag blocks/gates/inv_d.mag script blocks/gates/gates_layout.tcl
               netlist blocks/gates/gates.spice subckt inv_d refs {blocks/gates/gates.spice} subs {}}
    vcdl_cell {mag blocks/vcdl_cell/vcdl_cell.mag script blocks/vcdl_cell/vcdl_cell_layout.tcl
               netlist blocks/vcdl_cell/vcdl_cell.spice subckt vcdl_cell
               refs {blocks/vcdl_cell/vcdl_cell.spice} subs {}}
    fine_latch {mag blocks/fine_latch/fine_latch.mag script blocks/fine_latch/fine_latch_layout.tcl
               netlist blocks/fine_latch/fine_latch.spice subckt fine_latch
               refs {blocks/gates/gates.spice blocks/fine_latch/fine_latch.spice} subs {nand2}}
    phase_flop {mag blocks/phase_flop/phase_flop.mag script blocks/phase_flop/phase_flop_layout.tcl
               netlist blocks/phase_flop/phase_flop.spice subckt phase_flop
               refs {blocks/gates/gates.spice blocks/phase_flop/phase_flop.spice} subs {nand2}}
    cnt_flop  {mag blocks/cnt_flop/cnt_flop.mag script blocks/cnt_flop/cnt_flop_layout.tcl
               netlist blocks/cnt_flop/cnt_flop.spice subckt cnt_flop
               refs {blocks/gates/gates.spice blocks/cnt_flop/cnt_flop.spice} subs {inv nand2 nor2 tgate}}
    vcdl_slice {mag blocks/dll/vcdl_slice.mag script blocks/dll/dll_layout.tcl
               netlist blocks/dll/dll_bias.spice subckt vcdl_slice
               refs {blocks/dll/dll_bias.spice} subs {}}
    dll_bias  {mag blocks/dll/dll_bias.mag script blocks/dll/dll_layout.tcl
               netlist blocks/dll/dll_bias.spice subckt dll_bias
               refs {blocks/dll/dll_bias.spice} subs {}}
    dll_ro_inv {mag blocks/dll/dll_ro_inv.mag script blocks/dll/dll_layout.tcl
               netlist blocks/dll/dll_ro.spice subckt dll_ro_inv
               refs {blocks/gates/gates.spice blocks/dll/dll_ro.spice} subs {}}
    dll_dly   {mag blocks/dll/dll_dly.mag script blocks/dll/dll_layout.tcl
               netlist blocks/dll/dll_cp.spice subckt dll_dly
               refs {blocks/gates/gates.spice blocks/dll/dll_cp.spice} subs {}}
    dll_trim_inv {mag blocks/dll/dll_trim_inv.mag script blocks/dll/dll_layout.tcl
               netlist blocks/dll/dll_pd.spice subckt dll_trim_inv
               refs {blocks/gates/gates.spice blocks/dll/dll_pd.spice} subs {}}
    dll_pd    {mag blocks/dll/dll_pd.mag script blocks/dll/dll_layout.tcl
               netlist blocks/dll/dll_pd.spice subckt dll_pd
               refs {blocks/gates/gates.spice blocks/dll/dll_pd.spice} subs {inv nand2 dll_trim_inv}}
    start_conv {mag blocks/start_conv/start_conv.mag script blocks/start_conv/start_conv_layout.tcl
               netlist blocks/start_conv/start_conv.spice subckt start_conv
               refs {blocks/gates/gates.spice blocks/start_conv/start_conv.spice}
               subs {inv inv_x4 nand2 tgate}}
    fine_enc  {mag blocks/fine_enc/fine_enc.mag script blocks/fine_enc/fine_enc_layout.tcl
               netlist blocks/fine_enc/fine_enc.spice subckt fine_enc
               refs {blocks/gates/gates.spice blocks/fine_enc/fine_enc.spice}
               subs {inv nor3 nor4 nand2}}
}
# the residue block's leaves (blocks/residue/residue_layout.tcl): leaf -> its gate subcells
foreach {leaf subs} {
    res_path {inv_d nand2}  res_qlat {tgate inv inv_x4}  res_sel {aoi22 nor3}
    res_latch {nand2 inv inv_x4}  res_tree {nand2s nor2s}  res_rtree {nand2s nor2s}
} {
    dict set ::lay::leaves $leaf [list mag blocks/residue/$leaf.mag script blocks/residue/residue_layout.tcl \
        netlist blocks/residue/residue.spice subckt $leaf \
        refs {blocks/gates/gates.spice blocks/residue/residue.spice} subs $subs]
}
