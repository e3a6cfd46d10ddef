#!/usr/bin/env tclsh
# spec_check.tcl: hold every measured figure against spec/spec.tsv and the unmet list.
#   tclsh flow/spec_check.tcl [-spec FILE] [-unmet FILE] [-build DIR] [-views sch,pex]
# Writes <build>/report/spec_check.tsv and prints the table with the requirements' figure beside
# each project limit. Verdicts: PASS; UNMET = on spec/unmet.tsv and true to it (flow/lib/
# unmet.tcl); FAIL = a miss, a missing figure, NaN or a failed bench that is not listed, a
# listed row that now passes (stale), a listed best that disagrees with the run, a list row
# that names no spec row x corner x view, or a malformed spec or list row; MAIN = a run this
# job leaves to the main job (below). Exit 1 on any FAIL.
# -views: hold only these: a view (every run of it) or view:bench@corner (this run; the view's
# other runs are the main job's: MAIN). A view not named at all is not run by this job: each
# of its rows must be listed.
source [file join [file dirname [info script]] lib spec.tcl]

# spec_check: run the check, write the report, return {npass nfail nunmet}
proc ::accu::spec_check {specfile unmetfile {held {}}} {
    lassign [read_spec $specfile] rows errs
    lassign [read_unmet $unmetfile] unmet uerrs
    set res {}
    foreach e $errs { lappend res [list spec_row "malformed spec row" - - - - - FAIL "spec.tsv $e"] }
    foreach e $uerrs { lappend res [list unmet_row "malformed unmet row" - - - - - FAIL "[file tail $unmetfile] $e"] }
    set seen {}
    foreach row $rows {
        foreach r [check_row $row $held $unmet] {
            lappend res $r
            lappend seen [list [lindex $r 0] [lindex $r 2] [lindex $r 3]]
        }
    }
    # a list row with a spec id must name one of that row's corner x view pairs
    set ids [lmap row $rows {dict get $row id}]
    dict for {k u} $unmet {
        lassign $k id corner view
        if {$id in $ids && $k ni $seen} {
            lappend res [list $id "unmet row $id" $corner $view - - - FAIL "unmet line [dict get $u line]: spec row '$id' is not held at $corner ($view)"]
        }
    }
    set tsv "figure\tcorner\tview\tmeasured\tproject limit\trequirements limit\tverdict\twhy\tid\n"
    set fmt "%-44s %-7s %-6s %10s %-14s %-30s %-7s %s"
    puts [format $fmt figure corner view measured "project limit" "requirements limit" verdict ""]
    puts [string repeat - 132]
    set n [dict create PASS 0 FAIL 0 UNMET 0 MAIN 0]
    foreach r $res {
        lassign $r id fig corner view meas lim reqlim verdict why
        dict incr n $verdict
        append tsv [join [list $fig $corner $view $meas $lim $reqlim $verdict $why $id] \t] \n
        puts [format $fmt [string range $fig 0 43] $corner $view $meas $lim [string range $reqlim 0 29] $verdict $why]
    }
    spit [file join $::accu::build report spec_check.tsv] $tsv
    puts "spec: [dict get $n PASS] PASS, [dict get $n FAIL] FAIL, [dict get $n UNMET] UNMET, [dict get $n MAIN] MAIN (main job)"
    return [list [dict get $n PASS] [dict get $n FAIL] [dict get $n UNMET]]
}

if {[info script] eq $::argv0} {
    set specfile [file join $::accu::root spec spec.tsv]
    set unmetfile [file join $::accu::root spec unmet.tsv]
    set held {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            -spec   { set specfile [file normalize [lindex $argv [incr i]]] }
            -unmet  { set unmetfile [file normalize [lindex $argv [incr i]]] }
            -build  { set ::accu::build [file normalize [lindex $argv [incr i]]] }
            -views  { set held [split [lindex $argv [incr i]] ,] }
            default { ::accu::die "unknown option '[lindex $argv $i]'" }
        }
    }
    lassign [::accu::spec_check $specfile $unmetfile $held] np nf nu
    exit [expr {$nf > 0}]
}
