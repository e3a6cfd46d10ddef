#!/usr/bin/env tclsh
# check_leaf.tcl: every sign-off check of the given leaves, each in a fresh
# build/layout/<leaf>/, one line per check ("PASS  <name>" / "FAIL  <name>: why"): Magic full
# DRC, KLayout DRC, extraction (LVS, C, R+C netlists), port order, LVS (and port order). Per leaf, the Magic
# DRC and the extraction run in one Magic session; the KLayout DRC of all the given leaves
# is one run at the end (::lay::klayout_batch). Each leaf's lines follow a
# "LEAF <leaf>" line, in the order above. The KLayout run checks the leaves flattened side by
# side in one layout (build/layout/kbatch/<first leaf>/, flow/layout/klayout_batch.rb; the
# stand-alone run of one leaf is flow/layout/klayout_drc.tcl). Used by tests/layout_tests.tcl;
# exit 1 on any failure.
#   tclsh flow/layout/check_leaf.tcl <leaf> ?leaf ...?
source [file join [file dirname [info script]] common.tcl]
if {![llength $argv]} { ::accu::die "usage: check_leaf.tcl <leaf> ?leaf ...?" }
set bad 0
array set lines {}
proc line {leaf ok name why} {
    global bad lines
    if {$ok} { lappend lines($leaf) "PASS  $name" } else { lappend lines($leaf) "FAIL  $name: $why"; incr bad }
}
set kjobs {}
foreach leaf $argv {
    set lines($leaf) {}
    set dir [::lay::rundir $leaf]
    file delete -force $dir
    if {[catch {::lay::stage $leaf $dir} e]} { line $leaf 0 "stage $leaf" $e; continue }
    if {[catch {::lay::drc_ext $leaf $dir 1} r]} {
        line $leaf 0 "drc/magic $leaf" $r
        continue
    }
    lassign $r d x
    if {[lindex $d 0] eq "ERROR"} {
        line $leaf 0 "drc/magic $leaf" [lindex $d 1]
    } else {
        lassign $d n why
        line $leaf [::lay::drc_clean $n] "drc/magic $leaf == 0" "$n errors: [join $why {; }]"
        lappend kjobs [list $leaf [file join $dir $leaf.gds]]
    }
    if {[lindex $x 0] eq "ERROR"} {
        line $leaf 0 "ext $leaf (lvs, c, rc netlists)" [lindex $x 1]
    } else {
        line $leaf 1 "ext $leaf (lvs, c, rc netlists)" ""
        if {[catch {::lay::port_order $leaf $dir} r]} { set r [list 0 $r] }
        line $leaf [lindex $r 0] "ports $leaf in subckt order" [lindex $r 1]
        if {[catch {::lay::lvs $leaf $dir} r]} {
            line $leaf 0 "lvs $leaf" $r
        } else {
            lassign $r ok why rep
            line $leaf $ok "lvs $leaf (unique match, pins, sizes, port order)" "$why (see $rep)"
        }
    }
}
# KLayout DRC of every leaf whose Magic DRC wrote its GDS; its line goes after drc/magic
if {[llength $kjobs]} {
    set kdir [file join $::accu::build layout kbatch [lindex $kjobs 0 0]]
    file delete -force $kdir
    if {[catch {::lay::klayout_batch $kjobs $kdir} kres]} {
        set kres [dict create]
        foreach j $kjobs { dict set kres [lindex $j 0] [list ERROR $kres] }
    }
    foreach j $kjobs {
        set leaf [lindex $j 0]
        set r [dict get $kres $leaf]
        set name "drc/klayout $leaf == 0"
        if {[lindex $r 0] eq "OK"} {
            lassign $r - n cats
            set l [expr {[::lay::drc_clean $n] ? "PASS  $name" : "FAIL  $name: $n items: $cats"}]
            if {![::lay::drc_clean $n]} { incr bad }
        } else {
            set l "FAIL  $name: [lindex $r 1]"; incr bad
        }
        set lines($leaf) [linsert $lines($leaf) 1 $l]
    }
}
foreach leaf $argv {
    puts "LEAF $leaf"
    foreach l $lines($leaf) { puts $l }
}
exit [expr {$bad ? 1 : 0}]
