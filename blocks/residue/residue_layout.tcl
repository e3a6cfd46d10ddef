# residue_layout.tcl: the residue block's leaves (blocks/residue/residue.spice) as rows of gate
# leaves (blocks/gates/*.mag as subcells) joined on met2/met3 by the layout kit
# (flow/layout/lk.tcl); writes <leaf>.mag next to this file. Each leaf is its subckt's
# instances in signal order; inputs tied to a rail in the netlist are supply ties of the kit.
namespace eval ::residue {
    variable cells
    variable ports
    # res_path: the phase's delay line (five inv_d) and its select gate
    set cells(res_path) {
        {cell inv_d XD1 {a pb y d1}}
        {cell inv_d XD2 {a d1 y d2}}
        {cell inv_d XD3 {a d2 y d3}}
        {cell inv_d XD4 {a d3 y d4}}
        {cell inv_d XD5 {a d4 y dph}}
        {cell nand2 XG  {a dph b sel y g}}
    }
    set ports(res_path) {pb sel g vdd vss}
    # res_qlat: one phase bit held at ARM (keeper loop around the input tgate, x4 output; the
    # tgates away from the leaf's edges, where their four nets find pin slots)
    set cells(res_qlat) {
        {cell inv    XI2 {a mb y mk}}
        {cell tgate  XT2 {a mk y m en arm enb armb}}
        {cell tgate  XT1 {a q y m en armb enb arm}}
        {cell inv    XI1 {a m y mb}}
        {cell inv_x4 XO1 {a mb y ql}}
    }
    set ports(res_qlat) {q armb arm ql vdd vss}
    # res_sel: (qn xor qn1) as an aoi22 of the true and complement bits, then the nor3 with
    # /qm1 and /arm
    set cells(res_sel) {
        {cell aoi22 XX {a1 qn a2 qn1b b1 qnb b2 qn1 y xn}}
        {cell nor3  XS {a xn b qm1b c armb y sel}}
    }
    set ports(res_sel) {qn qn1 qnb qn1b qm1b armb sel vdd vss}
    # res_latch: the first-arrival NAND latch and its output buffer
    set cells(res_latch) {
        {cell nand2  XL1 {a fa b qb y q}}
        {cell nand2  XL2 {a q b rstb y qb}}
        {cell inv    XB1 {a q y qn}}
        {cell inv_x4 XB2 {a qn y out}}
    }
    set ports(res_latch) {fa rstb out vdd vss}
    # res_tree: 16 active-low inputs, four levels of symmetric gates, in tree order
    set cells(res_tree) {
        {cell nand2s XT1_0 {a g0 b g1 y h0}}
        {cell nand2s XT1_1 {a g2 b g3 y h1}}
        {cell nor2s  XT2_0 {a h0 b h1 y j0}}
        {cell nand2s XT1_2 {a g4 b g5 y h2}}
        {cell nand2s XT1_3 {a g6 b g7 y h3}}
        {cell nor2s  XT2_1 {a h2 b h3 y j1}}
        {cell nand2s XT3_0 {a j0 b j1 y k0}}
        {cell nor2s  XT4   {a k0 b k1 y fa}}
        {cell nand2s XT3_1 {a j2 b j3 y k1}}
        {cell nand2s XT1_4 {a g8 b g9 y h4}}
        {cell nand2s XT1_5 {a g10 b g11 y h5}}
        {cell nor2s  XT2_2 {a h4 b h5 y j2}}
        {cell nand2s XT1_6 {a g12 b g13 y h6}}
        {cell nand2s XT1_7 {a g14 b g15 y h7}}
        {cell nor2s  XT2_3 {a h6 b h7 y j3}}
    }
    set ports(res_tree) {g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 fa vdd vss}
    # res_rtree: the STOP path's replica of one branch (the other inputs at their idle level)
    set cells(res_rtree) {
        {cell nand2s XT1 {a g b vdd y h}}
        {cell nor2s  XT2 {a h b vss y j}}
        {cell nand2s XT3 {a j b vdd y k}}
        {cell nor2s  XT4 {a k b vss y fa}}
    }
    set ports(res_rtree) {g fa vdd vss}
}

if {[info exists ::leaf] && [info exists ::residue::cells($::leaf)]} {
    set here [file dirname [info script]]
    source [file join $here .. gates gates_layout.tcl]
    addpath [file normalize [file join $here .. gates]]
    ::lk::new_cell $::leaf
    ::lk::compose $::residue::cells($::leaf) $::residue::ports($::leaf)
    ::lk::save_cell $here $::leaf
}
