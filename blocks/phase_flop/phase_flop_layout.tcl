# phase_flop_layout.tcl: hand placement of the sense-amplifier phase flop (phase_flop.spice),
# drawn with the layout kit (flow/layout/lk.tcl); writes phase_flop.mag next to this file.
# Left: the StrongARM devices, single fingers (d1/d2 contacted: the precharge devices use them)
#   n: sn|sp|d1|d|tail|db|d2|sn|sp (W=1: XNL, XIP, XIN, XNR)   tail|clk|vss (W=2: XT)
#   p: sn|sp|vdd|sn|sp (W=1: XPL, XPR)   sn|clk|vdd|clk|d1   sp|clk|vdd|clk|d2 (W=0.5: XR1..4)
# Right: the SR latch, two nand2 leaves (blocks/gates/nand2.mag) as subcells XS1, XS2.
namespace eval ::phase_flop {
    variable dev {
        n {
            {1 sn {sp 0.15} d1 {d 0.15} tail {db 0.15} d2 {sn 0.15} sp}
            {2 tail {clk 0.15} vss}
        }
        p {
            {1 sn {sp 0.15} vdd {sn 0.15} sp}
            {0.5 sn {clk 0.15} vdd {clk 0.15} d1}
            {0.5 sp {clk 0.15} vdd {clk 0.15} d2}
        }
    }
    variable ports {d db clk q qb vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "phase_flop"} {
    set here [file dirname [info script]]
    source [file join $here .. gates gates_layout.tcl]
    addpath [file normalize [file join $here .. gates]]
    ::lk::new_cell phase_flop
    ::lk::compose [list \
        [list dev $::phase_flop::dev] \
        {cell nand2 XS1 {a sn b qb y q}} \
        {cell nand2 XS2 {a sp b q y qb}} \
    ] $::phase_flop::ports
    ::lk::save_cell $here phase_flop
}
