#!/usr/bin/env tclsh
# spec_check.tcl: hold every measured figure against spec/spec.tsv.
#   tclsh flow/spec_check.tcl [-spec FILE] [-build DIR] [-strict] [-views sch,pex]
# Writes <build>/report/spec_check.tsv and prints the table with the brief's figure beside
# each project limit. PENDING = bench not written yet; FAIL = out of limit, no figure, NaN,
# failed bench or malformed spec row. Exit 1 on any FAIL (and on PENDING with -strict).
# -views: hold only these views (the others are PENDING); default every view a row lists.
source [file join [file dirname [info script]] lib spec.tcl]

# spec_check: run the check, write the report, return {npass nfail npending}
proc ::accu::spec_check {specfile strict {held {}}} {
    lassign [read_spec $specfile] rows errs
    set res {}
    foreach e $errs { lappend res [list spec_row "malformed spec row" - - - - - FAIL "spec.tsv $e"] }
    foreach row $rows { lappend res {*}[check_row $row $held] }
    set tsv "figure\tcorner\tview\tmeasured\tproject limit\tbrief limit\tverdict\twhy\n"
    set fmt "%-44s %-7s %-6s %10s %-14s %-30s %-7s %s"
    puts [format $fmt figure corner view measured "project limit" "brief limit" verdict ""]
    puts [string repeat - 132]
    set n [dict create PASS 0 FAIL 0 PENDING 0]
    foreach r $res {
        lassign $r id fig corner view meas lim brief verdict why
        if {$strict && $verdict eq "PENDING"} { set verdict FAIL }
        dict incr n $verdict
        append tsv [join [list $fig $corner $view $meas $lim $brief $verdict $why] \t] \n
        puts [format $fmt [string range $fig 0 43] $corner $view $meas $lim [string range $brief 0 29] $verdict $why]
    }
    spit [file join $::accu::build report spec_check.tsv] $tsv
    puts "spec: [dict get $n PASS] PASS, [dict get $n FAIL] FAIL, [dict get $n PENDING] PENDING"
    return [list [dict get $n PASS] [dict get $n FAIL] [dict get $n PENDING]]
}

if {[info script] eq $::argv0} {
    set specfile [file join $::accu::root spec spec.tsv]
    set strict 0
    set held {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -spec   { set specfile [file normalize [lindex $argv [incr i]]] }
            -build  { set ::accu::build [file normalize [lindex $argv [incr i]]] }
            -strict { set strict 1 }
            -views  { set held [split [lindex $argv [incr i]] ,] }
            default { ::accu::die "unknown option '[lindex $argv $i]'" }
        }
    }
    lassign [::accu::spec_check $specfile $strict $held] np nf npend
    exit [expr {$nf > 0}]
}
