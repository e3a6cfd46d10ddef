# start_conv_layout.tcl: the START converter (start_conv.spice) as a row of gate leaves
# (blocks/gates/*.mag as subcells) joined on met2/met3 by the layout kit (flow/layout/lk.tcl);
# writes start_conv.mag next to this file. Order: the launch paths first (in2n: XC1, XT1,
# XG2, XD1; in2p: XC2, XG1, XD4), then the delay chain to s/sn (XC3..XC9, XD2, XD3, XC10)
# and the rst driver. XT1's en/enb and XG2's b are tied to the rails (kit: supply ties).
namespace eval ::start_conv {
    variable cells {
        {cell inv_x4 XR1  {a start y rst}}
        {cell inv    XC1  {a start y s1}}
        {cell tgate  XT1  {a s1 y s1t en vdd enb vss}}
        {cell nand2  XG2  {a s1t b vdd y in2nb}}
        {cell inv_x4 XD1  {a in2nb y in2n}}
        {cell inv    XC2  {a s1 y s2}}
        {cell nand2  XG1  {a s2 b sx y in2pb}}
        {cell inv_x4 XD4  {a in2pb y in2p}}
        {cell inv    XC3  {a s2 y s3}}
        {cell inv    XC4  {a s3 y s4}}
        {cell inv    XC5  {a s4 y s5}}
        {cell inv    XC6  {a s5 y s6}}
        {cell inv    XC7  {a s6 y s7}}
        {cell inv    XC8  {a s7 y s8}}
        {cell inv_x4 XD2  {a s8 y s}}
        {cell inv    XC9  {a s8 y s9}}
        {cell inv_x4 XD3  {a s9 y sn}}
        {cell inv    XC10 {a sn y sx}}
    }
    variable ports {start in2p in2n s sn rst vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "start_conv"} {
    set here [file dirname [info script]]
    source [file join $here .. gates gates_layout.tcl]
    addpath [file normalize [file join $here .. gates]]
    ::lk::new_cell start_conv
    ::lk::compose $::start_conv::cells $::start_conv::ports
    ::lk::save_cell $here start_conv
}
