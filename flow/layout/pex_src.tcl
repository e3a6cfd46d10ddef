#!/usr/bin/env tclsh
# pex_src.tcl: the post-extraction source tree build/pex/src/: a copy of blocks/ in which
# every drawn leaf's subckt is replaced by its C extraction (build/layout/<leaf>/<leaf>.c.spice,
# Magic ext2spice cthresh 0: device ad/as/pd/ps and wiring caps). The benches run on it
# unchanged with ACCU_VIEW=pex (flow/config.tcl) and write build/meas_pex/.
#   tclsh flow/layout/pex_src.tcl          extract stale or missing leaves, then build the tree
# (stale: not made from the committed .mag content with today's recipe, ::pexsrc::stale)
# A leaf's extraction holds its subcells' extractions too (Magic may give them extra ports for
# internal nodes the parent's parasitics touch): they are kept, renamed <leaf>__<sub>.
# Cells that are not drawn leaves (the DLL's pump, counters' wiring, the tiles) stay as written.
source [file join [file dirname [info script]] common.tcl]

namespace eval ::pexsrc {}

# rename_inst: an instance line with its subckt name renamed by map (devices untouched)
proc ::pexsrc::rename_inst {line map} {
    if {![string match -nocase x* $line]} { return $line }
    set w [split $line " "]
    for {set i [expr {[llength $w]-1}]} {$i > 0} {incr i -1} {
        set t [lindex $w $i]
        if {$t eq "" || [string match *=* $t]} continue
        if {[dict exists $map [string tolower $t]]} { lset w $i [dict get $map [string tolower $t]] }
        break
    }
    return [join $w " "]
}

# canonical_body: a subckt body with its capacitors in one order whatever order Magic wrote
# them in (Magic's order of the lines and of a capacitor's two terminals changes from run to
# run; the simulator sums the caps in netlist order, and a bang-bang loop such as the DLL's
# turns that rounding into different figures): every other line in its place, then the
# capacitors, terminals sorted, sorted by terminals and value and named C0, C1, ..
proc ::pexsrc::canonical_body {lines} {
    set other {}; set caps {}
    foreach l $lines {
        if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> a b rest]} {
            # the two terminals in one order too (Magic writes either first)
            lappend caps "[join [lsort [list $a $b]] { }] $rest"
        } else { lappend other $l }
    }
    set i 0
    foreach c [lsort $caps] { lappend other "C$i $c"; incr i }
    return $other
}

# leaf_text: the replacement text of one leaf: its extraction, subcells renamed, ports in the
# schematic's order (a wrapper when Magic's order differs)
proc ::pexsrc::leaf_text {leaf} {
    set cfile [file join [::lay::rundir $leaf] $leaf.c.spice]
    set subs [::accu::subckts [::accu::slurp $cfile]]
    set ref [lsearch -index 0 -inline [::accu::subckts [::accu::slurp [::lay::get $leaf netlist]]] $leaf]
    if {$ref eq ""} { error "no subckt $leaf in [::lay::get $leaf netlist]" }
    set top [lsearch -index 0 -inline $subs $leaf]
    if {$top eq ""} { error "$cfile holds no subckt $leaf" }
    set map [dict create]
    foreach s $subs { if {[lindex $s 0] ne $leaf} { dict set map [lindex $s 0] ${leaf}__[lindex $s 0] } }
    set sch_ports [lindex $ref 1]; set lay_ports [lindex $top 1]
    if {[lsort $sch_ports] ne [lsort $lay_ports]} {
        error "extracted $leaf ports ($lay_ports) are not the schematic's ($sch_ports)"
    }
    set wrap [expr {$sch_ports ne $lay_ports}]
    if {$wrap} { dict set map $leaf ${leaf}__lay }
    set t "* $leaf: C extraction of [::lay::get $leaf mag] (tclsh flow/layout/pex_src.tcl)\n"
    foreach s $subs {
        lassign $s name ports body
        set nm [expr {[dict exists $map $name] ? [dict get $map $name] : $name}]
        append t ".subckt $nm $ports\n"
        foreach l [canonical_body $body] { append t [rename_inst $l $map] \n }
        append t ".ends $nm\n"
    }
    if {$wrap} { append t ".subckt $leaf $sch_ports\nXlay $lay_ports ${leaf}__lay\n.ends $leaf\n" }
    return $t
}

# replace: text with the block `.subckt name ... .ends` swapped for new (error when absent)
proc ::pexsrc::replace {text name new} {
    set lines [split $text \n]
    set a [lsearch -regexp $lines "(?i)^\\.subckt\\s+${name}(\\s|\$)"]
    if {$a < 0} { error "no .subckt $name" }
    set b [lsearch -start $a -regexp $lines {(?i)^\.ends}]
    if {$b < 0} { error "no .ends after .subckt $name" }
    return [join [concat [lrange $lines 0 [expr {$a-1}]] [list [string trimright $new \n]] [lrange $lines [expr {$b+1}] end]] \n]
}

# stale: true when a leaf's C extraction is missing or empty, or was not made from the
# committed .mag content of the leaf and its subcells with today's extraction recipe, or is not
# the very C netlist that extraction wrote (the digest beside it, flow/layout/digest.tcl; file
# times decide nothing)
proc ::pexsrc::stale {leaf} {
    set dir [::lay::rundir $leaf]
    set c [file join $dir $leaf.c.spice]
    if {![file exists $c] || [file size $c] == 0} { return 1 }
    return [expr {[::lay::current_why $leaf $dir] ne "" || [::lay::netlist_why $leaf $dir c] ne ""}]
}

# build: extract what is stale, copy blocks/ into dest and swap every leaf's subckt
proc ::pexsrc::build {dest} {
    foreach leaf [::lay::names] {
        if {[stale $leaf]} {
            set dir [::lay::rundir $leaf]
            ::lay::stage $leaf $dir
            ::lay::ext $leaf $dir 0
            puts "pex_src: extracted $leaf"
        }
    }
    file delete -force $dest
    file mkdir $dest
    file copy [file join $::accu::root blocks] [file join $dest blocks]
    set texts [dict create]
    foreach leaf [::lay::names] {
        set f [file join $dest [dict get $::lay::leaves $leaf netlist]]
        if {![dict exists $texts $f]} { dict set texts $f [::accu::slurp $f] }
        dict set texts $f [replace [dict get $texts $f] $leaf [leaf_text $leaf]]
    }
    dict for {f t} $texts { ::accu::spit $f "* POST-EXTRACTION COPY (flow/layout/pex_src.tcl): drawn leaves are their C extractions\n$t" }
    ::accu::spit [file join $dest stamp] "[clock format [clock seconds] -gmt 1]\n"
    puts "pex_src: [llength [::lay::names]] leaves swapped into $dest"
}

if {[info script] eq $::argv0} {
    if {[catch {::pexsrc::build [file join $::accu::build pex src]} e]} { ::accu::die "pex_src: $e" }
}
