#!/usr/bin/env tclsh
# prereq.tcl: check that the tools and the process kit the flow uses are installed.
# Exit 1 with one clear line per missing piece (a missing kit is one line, not one per file).
source [file join [file dirname [info script]] lib common.tcl]

# missing_prereqs: list of what is missing, empty when all is there
proc ::accu::missing_prereqs {} {
    set miss {}
    foreach tool {ngspice magic netgen klayout} {
        if {[auto_execok $tool] eq ""} { lappend miss "tool '$tool' not on PATH" }
    }
    # a missing kit is one line; a kit that is there but lacks a file, one line per file
    set tech [file join $::accu::pdk_root $::accu::pdk libs.tech]
    if {![file isdirectory $::accu::pdk_root]} {
        lappend miss "kit '$::accu::pdk': PDK_ROOT '$::accu::pdk_root' is not a folder (set PDK_ROOT to where $::accu::pdk lives)"
    } elseif {![file isdirectory $tech]} {
        lappend miss "kit '$::accu::pdk' not found under PDK_ROOT '$::accu::pdk_root' (expected $tech)"
    } else {
        foreach f [list $::accu::models $::accu::spinit] {
            if {![file exists $f]} { lappend miss "kit file missing: $f (kit '$::accu::pdk' incomplete?)" }
        }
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
