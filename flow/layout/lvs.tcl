#!/usr/bin/env tclsh
# lvs.tcl: netgen LVS of one leaf's extracted netlist (magic_ext.tcl) against its own subckt of
# its hand-written netlist (leaves.tcl: refs). PASS only on a unique match with no property,
# pin or net error anywhere in the report, and the extracted subckt's ports in the netlist's
# order (netgen matches pins by name: ::lay::lvs_verdict).
#   tclsh flow/layout/lvs.tcl <leaf>      prints "PASS  lvs <leaf>" or "FAIL  lvs <leaf>: why"
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] != 1} { ::accu::die "usage: lvs.tcl <leaf>" }
set leaf [lindex $argv 0]
set dir [::lay::rundir $leaf]
if {[catch {lassign [::lay::lvs $leaf $dir] ok why rep} e]} { ::accu::die $e }
::accu::spit [file join $dir lvs.result] "[expr {$ok ? "PASS" : "FAIL"}] $why\n"
if {$ok} { puts "PASS  lvs $leaf ($rep)" } else { puts "FAIL  lvs $leaf: $why ($rep)" }
exit [expr {$ok ? 0 : 1}]
