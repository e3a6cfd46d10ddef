# ring_pex.tcl: post script of tb_ring_pex (sourced by flow/sim.tcl): makes sure the ring was
# built from the current EXTRACTED ring cell, and fails loudly otherwise.
#   * the netlist the bench includes is the flow's build/layout/ring_cell/ring_cell.c.spice
#     (ACCU_BUILD may move the build folder: then the bench's relative include is wrong);
#   * it exists and is a Magic extraction of ring_cell (ext2spice header, device ad/as, at
#     least one parasitic capacitor: the C netlist, not the LVS one or the schematic);
#   * its subckt has the schematic's ports in order;
#   * it is not older than the committed layout (a stale extraction would measure an old
#     cell: rerun `tclsh flow/layout/magic_ext.tcl ring_cell` or `make pex-ring_cell`).
# Figures: pex_caps (parasitic capacitors in the netlist), c_outp (fF, sum of the wiring caps
# on outp).

proc ::post::figures {log figs dir} {
    set tbdir [file join $::accu::src blocks ring_cell]
    set used [file normalize [file join $tbdir ../../build/layout/ring_cell/ring_cell.c.spice]]
    set want [file normalize [file join $::accu::build layout ring_cell ring_cell.c.spice]]
    if {$used ne $want} {
        error "the bench includes $used but the flow's extraction is $want (ACCU_BUILD moved the build folder)"
    }
    if {![file exists $want] || [file size $want] == 0} {
        error "no extracted ring cell $want: run `make pex-ring_cell` (or tclsh flow/layout/magic_ext.tcl ring_cell)"
    }
    set mag [file join $tbdir ring_cell.mag]
    if {[file mtime $want] < [file mtime $mag]} {
        error "stale extraction: $want is older than $mag; rerun `make pex-ring_cell`"
    }
    set t [::accu::slurp $want]
    if {![regexp {NGSPICE file created from ring_cell\.ext} $t]} {
        error "$want is not a Magic extraction of ring_cell"
    }
    if {![regexp -line {^X\S+ .*\mad=} $t]} { error "$want has no device areas (ad/as): not the extracted cell" }
    set lay [::accu::post_ports $want]
    set ref [::accu::post_ports [file join $tbdir ring_cell.spice]]
    if {$lay ne $ref} { error "extracted ring_cell ports ($lay) differ from the schematic's ($ref)" }
    set n 0; set cout 0.0
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?\s*$} $line -> a b v]} {
            incr n
            if {"outp" in [list $a $b]} { set cout [expr {$cout + $v}] }
        }
    }
    if {$n == 0} { error "$want has no parasitic capacitors: extract with cthresh 0 (the C netlist)" }
    return [dict create pex_caps $n c_outp [format %.4f $cout]]
}

# post_ports: the port list of subckt ring_cell in a SPICE file
proc ::accu::post_ports {file} {
    set t [string map [list "\n+" " "] [::accu::slurp $file]]
    foreach line [split $t \n] {
        if {[regexp -nocase {^\.subckt\s+ring_cell\s+(.*)$} [string trim $line] -> rest]} {
            return [string tolower [lmap w $rest {expr {[string match *=* $w] ? [continue] : $w}}]]
        }
    }
    error "no subckt ring_cell in $file"
}
