#!/usr/bin/env tclsh
# check_leaf.tcl: every sign-off check of one leaf in a fresh build/layout/<leaf>/, one line
# each ("PASS  <name>" / "FAIL  <name>: why"): Magic full DRC, KLayout DRC, extraction
# (LVS, C, R+C netlists), LVS. Used by tests/layout_tests.tcl; exit 1 on any failure.
#   tclsh flow/layout/check_leaf.tcl <leaf>
source [file join [file dirname [info script]] common.tcl]
set leaf [lindex $argv 0]
set dir [::lay::rundir $leaf]
set bad 0
proc line {ok name why} {
    global bad
    if {$ok} { puts "PASS  $name" } else { puts "FAIL  $name: $why"; incr bad }
    flush stdout
}
file delete -force $dir
if {[catch {::lay::stage $leaf $dir} e]} { line 0 "stage $leaf" $e; exit 1 }
if {[catch {::lay::drc $leaf $dir} r]} {
    line 0 "drc/magic $leaf" $r
} else {
    lassign $r n why
    line [expr {$n == 0}] "drc/magic $leaf == 0" "$n errors: [join $why {; }]"
    if {[catch {::lay::klayout $leaf $dir} r]} {
        line 0 "drc/klayout $leaf == 0" $r
    } else {
        lassign $r n cats
        line [expr {$n == 0}] "drc/klayout $leaf == 0" "$n items: $cats"
    }
}
if {[catch {::lay::ext $leaf $dir 1} r]} {
    line 0 "ext $leaf (lvs, c, rc netlists)" $r
} else {
    line 1 "ext $leaf (lvs, c, rc netlists)" ""
    if {[catch {::lay::port_order $leaf $dir} r]} { set r [list 0 $r] }
    line [lindex $r 0] "ports $leaf in subckt order" [lindex $r 1]
    if {[catch {::lay::lvs $leaf $dir} r]} {
        line 0 "lvs $leaf" $r
    } else {
        lassign $r ok why rep
        line $ok "lvs $leaf (unique match, pins, sizes)" "$why (see $rep)"
    }
}
exit [expr {$bad ? 1 : 0}]
