#!/usr/bin/env tclsh
# gen.tcl: regenerate the committed .mag of the given leaves (all when none) from their
# layout scripts: tclsh flow/layout/gen.tcl ?leaf ...?
source [file join [file dirname [info script]] common.tcl]
set todo [expr {[llength $argv] ? $argv : [::lay::names]}]
set rc 0
foreach leaf $todo {
    if {[catch {::lay::gen $leaf} e]} { puts "FAIL  gen $leaf: $e"; set rc 1 } else { puts "gen $leaf -> [::lay::get $leaf mag]" }
}
exit $rc
