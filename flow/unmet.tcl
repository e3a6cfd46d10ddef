#!/usr/bin/env tclsh
# unmet.tcl: print the unmet list (spec/unmet.tsv), every row; -release: exit 1 while any row
# is not 'out of reach' with three recorded attempts (make release only checks, cuts nothing).
#   tclsh flow/unmet.tcl [-unmet FILE] [-release]
source [file join [file dirname [info script]] lib unmet.tcl]

set unmetfile [file join $::accu::root spec unmet.tsv]
set release 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        -unmet   { set unmetfile [file normalize [lindex $argv [incr i]]] }
        -release { set release 1 }
        default  { ::accu::die "unknown option '[lindex $argv $i]'" }
    }
}
lassign [::accu::read_unmet $unmetfile] unmet errs
foreach e $errs { puts "ERROR: $e" }
::accu::print_unmet $unmet
if {$release} {
    set b [::accu::release_blockers $unmet]
    foreach r $b { puts "blocks the release: $r" }
    if {[llength $b] || [llength $errs]} { puts "release: NO ([llength $b] rows block it)"; exit 1 }
    puts "release: every row is out of reach after three recorded attempts"
}
exit [expr {[llength $errs] > 0}]
