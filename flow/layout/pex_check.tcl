# pex_check.tcl: the check behind the post scripts of the post-extraction benches
# (blocks/ring_cell/ring_pex.tcl, blocks/vcdl_cell/vcdl_pex.tcl), sourced by flow/sim.tcl's
# post-script hook. A bench that includes build/layout/<leaf>/<leaf>.c.spice must fail loudly
# unless that netlist is the flow's current C extraction of the leaf:
#   * the bench's relative include is the flow's build folder (ACCU_BUILD may move it);
#   * it exists and is a Magic extraction of <leaf> (ext2spice header, device ad/as, at least
#     one parasitic capacitor: the C netlist, not the LVS one or the schematic);
#   * its subckt has the schematic's ports in order;
#   * it was made from the committed layout with today's recipe: the digest recorded beside
#     it (<leaf>.digest, flow/layout/digest.tcl) equals the digest of the leaf's and its
#     subcells' committed .mag text and of ::lay::ext_text; a missing, garbled or different
#     digest fails (file times decide nothing: a stale extraction would measure an old cell:
#     rerun `tclsh flow/layout/magic_ext.tcl <leaf>` or `make pex-<leaf>`).
# Returns the figures pex_caps (parasitic capacitors) and c_<net> (fF, wiring caps on net).

if {[info commands ::lay::current_why] eq ""} { source [file join $::accu::root flow layout common.tcl] }
namespace eval ::pexcheck {}

# ports: the port list of subckt name in a SPICE file
proc ::pexcheck::ports {file name} {
    set s [lsearch -index 0 -inline [::accu::subckts [::accu::slurp $file]] [string tolower $name]]
    if {$s eq ""} { error "no subckt $name in $file" }
    return [lindex $s 1]
}

# check: see above; blockdir = the leaf's folder under blocks/, net = the net to sum caps on
proc ::pexcheck::check {leaf blockdir net} {
    set tbdir [file join $::accu::src blocks $blockdir]
    set used [file normalize [file join $tbdir ../../build/layout/$leaf/$leaf.c.spice]]
    set want [file normalize [file join $::accu::build layout $leaf $leaf.c.spice]]
    if {$used ne $want} {
        error "the bench includes $used but the flow's extraction is $want (ACCU_BUILD moved the build folder)"
    }
    if {![file exists $want] || [file size $want] == 0} {
        error "no extracted $leaf $want: run `make pex-$leaf` (or tclsh flow/layout/magic_ext.tcl $leaf)"
    }
    set why [::lay::current_why $leaf [file dirname $want]]
    if {$why ne ""} { error "stale extraction $want: $why; rerun `make pex-$leaf`" }
    set t [::accu::slurp $want]
    if {![regexp "NGSPICE file created from $leaf\\.ext" $t]} { error "$want is not a Magic extraction of $leaf" }
    if {![regexp -line {^X\S+ .*\mad=} $t]} { error "$want has no device areas (ad/as): not the extracted cell" }
    set lay [ports $want $leaf]
    set ref [ports [file join $tbdir $leaf.spice] $leaf]
    if {$lay ne $ref} { error "extracted $leaf ports ($lay) differ from the schematic's ($ref)" }
    set n 0; set c 0.0
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?\s*$} $line -> a b v]} {
            incr n
            if {$net in [list $a $b]} { set c [expr {$c + $v}] }
        }
    }
    if {$n == 0} { error "$want has no parasitic capacitors: extract with cthresh 0 (the C netlist)" }
    return [dict create pex_caps $n c_$net [format %.4f $c]]
}
