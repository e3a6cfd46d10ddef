# cnt_flop_layout.tcl: the lap-counter flop (cnt_flop.spice) as a row of gate leaves
# (blocks/gates/*.mag as subcells, in signal-flow order), joined on met2/met3 by the layout
# kit (flow/layout/lk.tcl); writes cnt_flop.mag next to this file.
namespace eval ::cnt_flop {
    variable cells {
        {cell inv   XI1 {a ck y ckb}}
        {cell inv   XI2 {a ckb y ckp}}
        {cell inv   XI0 {a rst y rstb}}
        {cell tgate XT1 {a d y m en ckb enb ckp}}
        {cell nand2 XR1 {a m b rstb y mb}}
        {cell inv   XI3 {a mb y mf}}
        {cell tgate XT2 {a mf y m en ckp enb ckb}}
        {cell tgate XT3 {a mb y s en ckp enb ckb}}
        {cell nor2  XR2 {a s b rst y q}}
        {cell inv   XI4 {a q y sf}}
        {cell tgate XT4 {a sf y s en ckb enb ckp}}
        {cell inv   XI5 {a q y qb}}
    }
    variable ports {d ck rst q qb vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "cnt_flop"} {
    set here [file dirname [info script]]
    source [file join $here .. gates gates_layout.tcl]
    addpath [file normalize [file join $here .. gates]]
    ::lk::new_cell cnt_flop
    ::lk::compose $::cnt_flop::cells $::cnt_flop::ports
    ::lk::save_cell $here cnt_flop
}
