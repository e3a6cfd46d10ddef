#!/usr/bin/env tclsh
# magic_ext.tcl: extract one leaf into build/layout/<leaf>/: <leaf>.lvs.spice (ext2spice lvs),
# <leaf>.c.spice (cthresh 0) and, unless --lvs-only, <leaf>.rc.spice (flattened, extresist).
#   tclsh flow/layout/magic_ext.tcl <leaf> ?--lvs-only?
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] < 1} { ::accu::die "usage: magic_ext.tcl <leaf> ?--lvs-only?" }
set leaf [lindex $argv 0]
set rc [expr {"--lvs-only" ni $argv}]
set dir [::lay::rundir $leaf]
if {[catch {
    ::lay::stage $leaf $dir
    set out [::lay::ext $leaf $dir $rc]
} e]} { ::accu::die $e }
foreach f $out { puts "magic_ext $leaf [file tail $f]" }
