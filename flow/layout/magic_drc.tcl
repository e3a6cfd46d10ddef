#!/usr/bin/env tclsh
# magic_drc.tcl: Magic full DRC (drc(full)) of one leaf; writes build/layout/<leaf>/<leaf>.gds.
#   tclsh flow/layout/magic_drc.tcl <leaf>      prints "magic_drc <leaf> <count>", exit 1 if count > 0
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] != 1} { ::accu::die "usage: magic_drc.tcl <leaf>" }
set leaf [lindex $argv 0]
set dir [::lay::rundir $leaf]
if {[catch {
    ::lay::stage $leaf $dir
    lassign [::lay::drc $leaf $dir] n why
} e]} { ::accu::die $e }
::accu::spit [file join $dir magic_drc.result] "$n\n[join $why \n]\n"
puts "magic_drc $leaf $n"
foreach w $why { puts "  $w" }
exit [expr {[::lay::drc_clean $n] ? 0 : 1}]
