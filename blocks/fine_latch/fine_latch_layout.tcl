# fine_latch_layout.tcl: hand placement of the fine stage's sampling latch (fine_latch.spice),
# drawn with the layout kit (flow/layout/lk.tcl); writes fine_latch.mag next to this file.
# Left: the StrongARM devices (all fingers W=2; every stack node contacted because each
# device has two or more fingers):
#   n: sn|sp|d1|inp|tail|inp|d1|sp|sn   tail|clk|vss|clk|tail|clk|vss|clk|tail
#      sp|sn|d2|inn|tail|inn|d2|sn|sp        (XNL x2, XIP x2 | XT x4 | XNR x2, XIN x2)
#   p: d1|clk|vdd|clk|sn|sp|vdd|sp|sn        sp|sn|vdd|sn|sp|clk|vdd|clk|d2
#                                            (XR3, XR1, XPL x2 | XPR x2, XR2, XR4)
# Right: the SR latch, two nand2 leaves (blocks/gates/nand2.mag) as subcells XS1, XS2.
namespace eval ::fine_latch {
    variable dev {
        n {
            {2 sn {sp 0.15} d1 {inp 0.6} tail {inp 0.6} d1 {sp 0.15} sn}
            {2 tail {clk 0.15} vss {clk 0.15} tail {clk 0.15} vss {clk 0.15} tail}
            {2 sp {sn 0.15} d2 {inn 0.6} tail {inn 0.6} d2 {sn 0.15} sp}
        }
        p {
            {2 d1 {clk 0.15} vdd {clk 0.15} sn {sp 0.15} vdd {sp 0.15} sn}
            +3
            {2 sp {sn 0.15} vdd {sn 0.15} sp {clk 0.15} vdd {clk 0.15} d2}
        }
    }
    variable ports {clk inp inn q qb vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "fine_latch"} {
    set here [file dirname [info script]]
    source [file join $here .. gates gates_layout.tcl]
    addpath [file normalize [file join $here .. gates]]
    ::lk::new_cell fine_latch
    ::lk::compose [list \
        [list dev $::fine_latch::dev] \
        {cell nand2 XS1 {a sn b qb y q}} \
        {cell nand2 XS2 {a sp b q y qb}} \
    ] $::fine_latch::ports
    ::lk::save_cell $here fine_latch
}
