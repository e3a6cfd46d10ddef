#!/usr/bin/env tclsh
# prereq.tcl: check that the tools and the process kit the flow uses are installed.
# Exit 1 with one clear line per missing piece.
source [file join [file dirname [info script]] lib common.tcl]

# missing_prereqs: list of what is missing, empty when all is there
proc ::accu::missing_prereqs {} {
    set miss {}
    foreach tool {ngspice magic netgen klayout} {
        if {[auto_execok $tool] eq ""} { lappend miss "tool '$tool' not on PATH" }
    }
    if {![file isdirectory $::accu::pdk_root]} {
        lappend miss "PDK_ROOT '$::accu::pdk_root' is not a folder (set PDK_ROOT to where sky130A lives)"
    }
    foreach f [list $::accu::models $::accu::spinit] {
        if {![file exists $f]} { lappend miss "kit file missing: $f ($::accu::pdk not installed under PDK_ROOT?)" }
    }
    if {[package vcompare [info tclversion] 8.6] < 0} { lappend miss "Tcl 8.6 or newer needed, this is [info tclversion]" }
    return $miss
}

if {[info script] eq $::argv0} {
    set miss [::accu::missing_prereqs]
    foreach m $miss { puts stderr "MISSING: $m" }
    if {[llength $miss]} { exit 1 }
    puts "prerequisites: ngspice, magic, netgen, klayout, Tcl [info tclversion], $::accu::pdk in $::accu::pdk_root"
}
