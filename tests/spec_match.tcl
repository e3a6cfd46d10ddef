#!/usr/bin/env tclsh
# spec_match.tcl: the spec checker's case runner (tests/cases/spec_check/<case>/) and the
# matcher it holds each report with; tests/run_tests.tcl sources it (section 2c).
# A case: spec.tsv, meas/ (and meas_pex/), optional unmet.tsv and args (extra options of
# flow/spec_check.tcl, e.g. -views sch), and expect.tsv: one line per report line,
#   id <TAB> corner <TAB> view <TAB> verdict <TAB> substring of the why (may be empty)
# matched on all five against the report's columns (figure corner view measured limit requirements-limit
# verdict why id), each expected line to a report line of its own, no report line left over.
# Run alone it checks the matcher on synthetic reports (a right verdict at the wrong view, with
# the wrong id, ...) and runs every committed case:
#   tclsh tests/spec_match.tcl
if {![namespace exists ::accu] || [info procs ::accu::read_spec] eq ""} {
    source [file join [file dirname [info script]] .. flow lib spec.tcl]
}
if {[info procs result] eq ""} { source [file join $::accu::root tests harness.tcl] }
namespace eval ::spec_match {}

# read_expect: {lines errors} of an expect.tsv text; each line {id corner view verdict sub}
proc ::spec_match::read_expect {text} {
    set out {}; set errs {}; set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 5} { lappend errs "expect line $n: 5 tab-separated columns (id corner view verdict substring) expected, found [llength $f]"; continue }
        if {[lindex $f 3] ni {PASS FAIL UNMET MAIN}} { lappend errs "expect line $n: verdict '[lindex $f 3]' is not PASS, FAIL, UNMET or MAIN"; continue }
        lappend out $f
    }
    return [list $out $errs]
}

# hits: does report line g (figure corner view measured limit requirements-limit verdict why id) match
# expected line e (id corner view verdict sub)
proc ::spec_match::hits {e g} {
    lassign $e id corner view verdict sub
    lassign $g gfig gcorner gview gmeas glim greqlim gverdict gwhy gid
    expr {$gid eq $id && $gcorner eq $corner && $gview eq $view && $gverdict eq $verdict
          && ($sub eq "" || [string first $sub $gwhy] >= 0)}
}

# assign: an assignment of each expected line to a report line of its own (list of report
# indices), or "" when none exists (small cases: plain backtracking)
proc ::spec_match::assign {expect got {used {}}} {
    if {![llength $expect]} { return [list] }
    set e [lindex $expect 0]
    set i 0
    foreach g $got {
        if {$i ni $used && [hits $e $g]} {
            set rest [assign [lrange $expect 1 end] $got [concat $used $i]]
            if {$rest ne "" || [llength $expect] == 1} { return [concat $i $rest] }
        }
        incr i
    }
    return ""
}

# match: {ok why} of expected lines against report lines: same number, each expected line
# matched (id, corner, view, verdict, substring of the why) by a report line of its own
proc ::spec_match::match {expect got} {
    if {[llength $got] != [llength $expect]} {
        return [list 0 "expected [llength $expect] verdicts, got [llength $got]: [join [lmap g $got {show $g}] {; }]"]
    }
    if {[assign $expect $got] eq "" && [llength $expect]} {
        set miss {}
        foreach e $expect {
            set hit 0
            foreach g $got { if {[hits $e $g]} { set hit 1; break } }
            if {!$hit} { lassign $e id corner view verdict sub; lappend miss "no $verdict of $id at $corner ($view) with '$sub'" }
        }
        if {![llength $miss]} { lappend miss "two expected lines need the same report line" }
        return [list 0 "[join $miss {; }] (got: [join [lmap g $got {show $g}] {; }])"]
    }
    return [list 1 ""]
}

# show: a report line in short
proc ::spec_match::show {g} {
    lassign $g fig corner view meas lim reqlim verdict why id
    return "$id $corner $view $verdict '$why'"
}

# report_lines: the lines of a spec_check.tsv report (header dropped), each a list of columns
proc ::spec_match::report_lines {text} {
    lmap line [lrange [split [string trim $text \n] \n] 1 end] {split $line \t}
}

# run_case: {ok why} of one case folder: runs flow/spec_check.tcl on a copy under
# build/tests/spec_check/<case>/ and holds its report and exit code to expect.tsv
proc ::spec_match::run_case {dir} {
    set name [file tail $dir]
    set work [file join $::accu::build tests spec_check $name]
    file delete -force $work
    file mkdir [file dirname $work]
    file copy $dir $work
    file mkdir $work/build
    foreach m {meas meas_pex} { if {[file exists $work/$m]} { file rename $work/$m $work/build/$m } }
    # args: extra options of the case (e.g. -views sch: the views this job holds)
    set extra [expr {[file exists $dir/args] ? [string trim [::accu::slurp $dir/args]] : ""}]
    # the case's unmet list, or an empty one
    if {![file exists $work/unmet.tsv]} { ::accu::spit $work/unmet.tsv "[join $::accu::unmet_cols \t]\n" }
    lassign [run tclsh [file join $::accu::root flow spec_check.tcl] -spec $work/spec.tsv -unmet $work/unmet.tsv -build $work/build {*}$extra] rc out
    set rep [file join $work build report spec_check.tsv]
    if {![file exists $rep]} { return [list 0 "no report written: $out"] }
    if {![file exists $dir/expect.tsv]} { return [list 0 "no expect.tsv"] }
    lassign [read_expect [::accu::slurp $dir/expect.tsv]] expect errs
    if {[llength $errs]} { return [list 0 [join $errs {; }]] }
    if {![llength $expect]} { return [list 0 "expect.tsv expects nothing"] }
    lassign [match $expect [report_lines [::accu::slurp $rep]]] ok why
    if {!$ok} { return [list 0 $why] }
    # the exit code must say FAIL too
    set anyfail [expr {[lsearch -index 3 $expect FAIL] >= 0}]
    if {$anyfail != ($rc != 0)} { return [list 0 "exit code $rc does not match the verdicts"] }
    return [list 1 ""]
}

# selftest: {ok name why} checks of the matcher on synthetic reports: the right report passes;
# the right verdict at the wrong view, with the wrong id, at the wrong corner, with another
# why, a missing or extra line, two expected lines on one report line all fail
proc ::spec_match::selftest {} {
    set L {{fig corner view verdict why id} {list $fig $corner $view - - - $verdict $why $id}}
    set a [apply $L "Coarse tau" tt_27 sch PASS "" coarse_tau]
    set b [apply $L "Coarse tau" tt_27 pex FAIL "161 ps outside 60..150" coarse_tau]
    set c [apply $L "Ring current" tt_27 sch FAIL "1.2 mA outside <= 1" i_ring]
    set good [list $a $b $c]
    set exp {{coarse_tau tt_27 sch PASS {}} {coarse_tau tt_27 pex FAIL outside} {i_ring tt_27 sch FAIL {outside <= 1}}}
    set out {}
    lassign [match $exp $good] ok why
    lappend out [list $ok "spec_check matcher: the right report matches" $why]
    lassign [match $exp [lreverse $good]] ok why
    lappend out [list $ok "spec_check matcher: the right report in another order matches" $why]
    foreach {what rep} [list \
            "the FAIL at the wrong view (sch and pex swapped)" [list [lreplace $a 2 2 pex] [lreplace $b 2 2 sch] $c] \
            "the FAIL at the right corner and view but with the wrong id (i_ring for coarse_tau)" [list $a [lreplace $b 8 8 i_ring] $c] \
            "the FAIL of i_ring with the id coarse_tau" [list $a $b [lreplace $c 8 8 coarse_tau]] \
            "the FAIL at the wrong corner" [list $a [lreplace $b 1 1 ss_125] $c] \
            "the PASS where FAIL is expected" [list $a [lreplace $b 6 6 PASS] $c] \
            "the FAIL with another why" [list $a $b [lreplace $c 7 7 "bench 'coarse_tau' failed"]] \
            "a line missing" [list $a $b] \
            "a line more" [list $a $b $c [apply $L "Coarse tau" ss_125 sch PASS "" coarse_tau]]] {
        lassign [match $exp $rep] ok why
        lappend out [list [expr {!$ok}] "spec_check matcher: $what is a mismatch" "matched"]
    }
    # two expected lines that only one report line meets (the other report line is a PASS)
    lassign [match {{coarse_tau tt_27 pex FAIL outside} {coarse_tau tt_27 pex FAIL 161} {i_ring tt_27 sch FAIL outside}} $good] ok why
    lappend out [list [expr {!$ok}] "spec_check matcher: two expected lines on one report line is a mismatch" "matched"]
    foreach {what text} [list "four columns (no view)" "coarse_tau\ttt_27\tPASS\t\n" "a verdict that is none" "coarse_tau\ttt_27\tsch\tOK\t\n"] {
        lassign [read_expect $text] - errs
        lappend out [list [expr {[llength $errs] > 0}] "spec_check matcher: an expect line with $what is rejected" "accepted"]
    }
    return $out
}

if {[info script] eq $::argv0} {
    cd $::accu::root
    foreach r [::spec_match::selftest] { result {*}$r }
    foreach dir [lsort [glob -directory [file join $::accu::root tests cases spec_check] -type d *]] {
        lassign [::spec_match::run_case $dir] ok why
        result $ok "spec_check/[file tail $dir]" $why
    }
    summary
}
