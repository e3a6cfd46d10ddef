#!/usr/bin/env tclsh
# corners.tcl: print a corner set of flow/config.tcl for the Makefile (ci | main | all).
source [file join [file dirname [info script]] lib common.tcl]
switch -- [lindex $argv 0] {
    ci      { puts $::accu::ci_corners }
    main    { puts $::accu::main_corners }
    all     { puts [dict keys $::accu::corners] }
    default { puts stderr "usage: tclsh flow/corners.tcl ci|main|all"; exit 2 }
}
