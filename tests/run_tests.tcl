#!/usr/bin/env tclsh
# run_tests.tcl: the accu-tick test suite (the README's test command, called by .ci/run).
#   1. prerequisites
#   2. the figure parser, the coarse decode and the spec checker on the cases in
#      tests/cases (each must FAIL where the case says so: a checker that cannot fail is a
#      defect)
#   3. CI's benches, short form (make sim-ci-list): the extracted view of every bench and the
#      schematic's share (Makefile, SIM_SCH_CI); a failed run on the unmet list (row
#      tb_<bench>) is a listed miss
#   4. the spec table: every row x corner x view CI runs must PASS or be listed; the
#      schematic runs CI leaves to the main job print MAIN
#   5. the planted circuit faults (tests/faults/circuit_*.patch), each of which must be caught
#      by the failure it names (all at once)
#   6. the layout sign-off of every hand-drawn leaf (DRC both decks, LVS, extraction,
#      planted layout faults): tests/layout_tests.tcl; then tb_ring_pex and tb_vcdl_pex on
#      the extractions it left
#   7. the hand-analysis numbers against docs/hand_analysis.md; the figures README and docs
#      quote (flow/figures.tcl -check)
#   8. the gates just past their limits (tests/gates.tcl) and the spec held to the requirements, the
#      corners to their names, the views to their extraction, the set-up (tests/spec_tests.tcl)
#   9. the unmet list (spec/unmet.tsv): every requirements item built and passing or listed, no
#      list row stale or naming nothing; the whole list printed just before the summary
# Last line: 'N passed, N failed'; exit 1 on any failure.
source [file join [file dirname [info script]] .. flow lib spec.tcl]
source [file join $::accu::root flow lib unmet.tcl]
source [file join $::accu::root flow lib meas.tcl]
source [file join $::accu::root flow prereq.tcl]

source [file join $::accu::root tests harness.tcl]

# fold: count a sub-script's "PASS  <name>" / "FAIL  <name>: <why>" lines as checks of this
# suite, named "<prefix>: <name>", and one check that it ran and its exit code agrees with them
proc fold {prefix rc out} {
    set n 0
    foreach line [split $out \n] {
        if {[regexp {^(PASS|FAIL)  (.*)$} $line -> verdict rest]} {
            incr n
            set i [string first ": " $rest]
            if {$verdict eq "PASS" || $i < 0} { result [expr {$verdict eq "PASS"}] "$prefix: $rest" } else {
                result 0 "$prefix: [string range $rest 0 [expr {$i - 1}]]" [string range $rest [expr {$i + 2}] end]
            }
        }
    }
    result [expr {$n > 0 && ($rc == 0) == ([string first "FAIL  " $out] < 0)}] "$prefix: ran and its exit code agrees with its checks" "exit $rc, $n checks"
}

cd $::accu::root
set cases [file join $::accu::root tests cases]

# ---- 1. prerequisites ---------------------------------------------------------------
set miss [::accu::missing_prereqs]
result [expr {[llength $miss] == 0}] "prereq: tools and $::accu::pdk present" [join $miss {; }]
if {[llength $miss]} { puts "$::pass passed, $::fail failed"; exit 1 }

# ---- 2a. the figure parser ------------------------------------------------------------
foreach log [lsort [glob -directory [file join $cases parse_log] *.log]] {
    set name [file rootname [file tail $log]]
    set exp [split [string trim [::accu::slurp [file rootname $log].expect]] \n]
    lassign $exp want figs
    set subs [lrange $exp 2 end]
    lassign [::accu::parse_log [::accu::slurp $log] $figs] got msgs
    set ok [expr {$got eq $want}]
    foreach s $subs { if {![string match *$s* [join $msgs \n]]} { set ok 0 } }
    result $ok "parse_log/$name gives $want" "got $got: [join $msgs {; }]"
}

# ---- 2b. the coarse decode (readout model) ---------------------------------------------
source [file join $::accu::root flow lib decode.tcl]
foreach line [split [string trim [::accu::slurp [file join $cases decode cases.tsv]]] \n] {
    if {[string index $line 0] eq "#"} continue
    lassign [split $line \t] qs a b0 c n what
    set got [::accu::lap_decode [split $qs ""] $a $b0]
    result [expr {$got eq [list $c $n]}] "decode: $what -> C=$c N=$n" "got C,N = $got"
}

# ---- 2b'. the fine code rule (the encoder circuit is checked against it by tb_fine_enc) --
foreach line [split [string trim [::accu::slurp [file join $cases fine_code cases.tsv]]] \n] {
    if {[string index $line 0] eq "#"} continue
    lassign [split $line \t] therm want what
    set got [::accu::fine_code [split $therm ""]]
    result [expr {$got == $want}] "fine_code: $what -> A=$want" "got A=$got"
}

# ---- 2c. the spec checker ---------------------------------------------------------------
# each case's report held to its expect.tsv on id, corner, view, verdict and why
# (tests/spec_match.tcl), after the matcher's own checks on synthetic reports
source [file join $::accu::root tests spec_match.tcl]
foreach r [::spec_match::selftest] { result {*}$r }
foreach dir [lsort [glob -directory [file join $cases spec_check] -type d *]] {
    lassign [::spec_match::run_case $dir] ok why
    result $ok "spec_check/[file tail $dir]" $why
}

# ---- 2e. make release's check: only out-of-reach rows with three attempts may stand ----------
foreach l [split [string trim [::accu::slurp [file join $cases release expect.tsv]]] \n] {
    if {[string index $l 0] eq "#"} continue
    lassign [split $l \t] f want
    lassign [run tclsh flow/unmet.tcl -release -unmet [file join $cases release $f]] rc out
    result [expr {$rc == $want}] "release check: $f exits $want" "exit $rc: [lindex [split $out \n] end]"
}

# ---- 3. benches -----------------------------------------------------------------------
# CI's set (make sim-ci-list): every bench on the extracted view (the sign-off view) and the
# schematic's share. The two views run side by side, a make each with as many runs at a time
# as the machine has cores (at least 2), so that neither view's last long run runs alone.
set targets [lindex [run make -s sim-ci-list] 1]
set ::jobs 2
catch { set ::jobs [expr {max(2, [string trim [exec nproc]])}] }
file mkdir [file join $::accu::build report]
puts "running [llength $targets] bench runs (make -k -j$::jobs sim-ci-schset VIEW=sch, sim-ci-pexset VIEW=pex) ..."
flush stdout
set t0 [clock seconds]
set mk {}
foreach {view goal} {sch sim-ci-schset pex sim-ci-pexset} {
    set log [file join $::accu::build report make_$view.log]
    # through sh so that the pipe (which close waits on) carries nothing: the output goes to log
    lappend mk $view $log [open [list | sh -c "make -k -j$::jobs $goal VIEW=$view FORM=short > '$log' 2>&1"] r]
}
# the planted circuit faults (section 5) rerun schematic benches on copies and read the
# schematic's figures (their 'needs'): they start once the schematic's share is done, beside
# the extracted view's benches
source [file join $::accu::root flow fault.tcl]
set ::faults [::accu::circuit_faults]
set fpipes {}
foreach {view log ch} $mk {
    catch {close $ch}
    puts "  $view view's benches done at [expr {[clock seconds]-$t0}] s (log: build/report/[file tail $log])"
    flush stdout
    if {$view eq "sch"} {
        set tf0 [clock seconds]
        foreach name [dict keys $::faults] { lappend fpipes $name [open "|tclsh flow/fault.tcl $name 2>@1" r] }
    }
}
set runs {}
foreach t $targets {
    set failp [file rootname $t].fail
    set why [expr {[file exists $failp] ? [lindex [split [::accu::slurp $failp] \n] 0] : "no figures written"}]
    lappend runs [list $t [file exists $t] $why]
}
lassign [::accu::read_unmet [file join $::accu::root spec unmet.tsv]] ::unmet_rows uerrs
foreach v [::accu::bench_run_verdicts $runs $::unmet_rows] {
    lassign $v verdict name why
    if {$verdict eq "UNMET"} { listed $name $why } else { result [expr {$verdict eq "PASS"}] $name $why }
}

# ---- 4. spec table ----------------------------------------------------------------------
# CI holds the runs it made (section 3): the extracted view whole, the schematic's share; a
# schematic run CI leaves to the main job prints MAIN
set held {}
foreach t $targets {
    set view [expr {[string match */meas_pex/* $t] ? "pex" : "sch"}]
    lappend held "$view:[file tail [file dirname $t]]@[file rootname [file tail $t]]"
}
lassign [run tclsh flow/spec_check.tcl -views [join $held ,]] rc out
puts $out
set rep [file join $::accu::build report spec_check.tsv]
set report {}
if {![file exists $rep]} {
    result 0 "spec table written" $out
} else {
    set nunmet 0; set nmain 0
    foreach line [lrange [split [string trim [::accu::slurp $rep]] \n] 1 end] {
        set r [split $line \t]
        lappend report $r
        lassign $r fig corner view meas lim reqlim verdict why
        if {$verdict eq "UNMET"} { incr nunmet; continue }
        if {$verdict eq "MAIN"} { incr nmain; continue }
        result [expr {$verdict eq "PASS"}] "spec: $fig @ $corner ($view) = $meas, limit $lim" $why
    }
    puts "spec rows on the unmet list (UNMET, true to the list): $nunmet; schematic rows the main job holds (MAIN): $nmain"
}

# ---- 5. planted faults: each must be caught -------------------------------------------------
# the faults are independent (each on its own copy in build/faults/): all run at once, started
# in section 3 once the schematic's benches were done
result [expr {[dict size $::faults] > 0}] "faults: circuit fault patches found in tests/faults" "none"
foreach {name ch} $fpipes {
    set out [string trim [read $ch]]
    set rc [expr {[catch {close $ch}] ? 1 : 0}]
    result [expr {$rc == 0}] "fault $name is caught ([dict get $::faults $name why])" [lindex [split $out \n] end]
}
puts "faults done [expr {[clock seconds]-$tf0}] s after they started"


# ---- 6. layout sign-off of the hand-drawn leaves (tests/layout_tests.tcl) ------------------
puts "running the layout sign-off (tests/layout_tests.tcl) ..."
flush stdout
set ::env(LAYOUT_JOBS) [expr {[info exists ::env(LAYOUT_JOBS)] ? $::env(LAYOUT_JOBS) : max(4, $::jobs)}]
lassign [run tclsh tests/layout_tests.tcl] rc out
set nlay 0
foreach line [split $out \n] {
    if {[regexp {^(PASS|FAIL)  (.*)$} $line -> verdict rest]} {
        incr nlay
        if {$verdict eq "PASS"} { result 1 "layout: $rest" } else {
            set i [string first ": " $rest]
            result 0 "layout: [string range $rest 0 [expr {$i - 1}]]" [string range $rest [expr {$i + 2}] end]
        }
    } elseif {[string match "#*" $line]} { puts $line }
}
result [expr {$nlay > 0 && ($rc == 0) == ([string first "FAIL  " $out] < 0)}] "layout: the sign-off ran and its exit code agrees with its checks" "exit $rc, $nlay checks"

# ---- 6b. the post-extraction leaf benches on the layout tests' C extractions ---------------
# tb_ring_pex and tb_vcdl_pex at tt_27 on build/layout/<leaf>/<leaf>.c.spice, which section 6
# left; their post scripts fail unless it is the leaf's current extraction (its digest)
set t0 [clock seconds]
set pipes {}
foreach bench {ring_pex vcdl_pex} { lappend pipes $bench [open "|tclsh flow/sim.tcl $bench tt_27 short 2>@1" r] }
foreach {bench ch} $pipes {
    set out [string trim [read $ch]]
    set rc [expr {[catch {close $ch}] ? 1 : 0}]
    set mp [::accu::meas_path $bench tt_27]
    set fp [file rootname $mp].fail
    set why [expr {[file exists $fp] ? [string map {\n {; }} [string trim [::accu::slurp $fp]]] : [lindex [split $out \n] end]}]
    result [expr {$rc == 0 && [file exists $mp] && ![file exists $fp]}] "bench $bench @ tt_27 on the extracted leaf (layout tests' extraction)" $why
}
puts "post-extraction leaf benches done in [expr {[clock seconds]-$t0}] s"

# ---- 7. hand analysis ---------------------------------------------------------------------
lassign [run tclsh flow/hand_analysis.tcl -check] rc out
puts $out
result [expr {$rc == 0}] "hand analysis: docs/hand_analysis.md agrees with the rerun" [lindex [split $out \n] end]

# ---- 7b. the figures README and docs quote, held to this run (flow/figures.tcl -check; it
# also writes build/report/results.md, the table against the published designs)
lassign [run tclsh flow/figures.tcl -check] rc out
fold figures $rc $out

# ---- 8. gates and the spec's own tests (each script: PASS/FAIL lines, then N passed, N failed)
foreach script {gates spec_tests limits runner_tests bench_posts reductions items layout_lvs drc_tests pex_digest windows figures mutants} {
    lassign [run tclsh tests/$script.tcl] rc out
    fold $script $rc $out
}

# ---- 9. the unmet list: every requirements item built or listed, then the whole list --------------
lassign [::accu::read_unmet [file join $::accu::root spec unmet.tsv]] unmet uerrs
foreach e $uerrs { result 0 "unmet list well formed" $e }
lassign [::accu::read_items [file join $::accu::root tests fixtures requirements_items.tsv]] items ierrs
foreach e $ierrs { result 0 "requirements items well formed" $e }
set specids [lmap row [lindex [::accu::read_spec [file join $::accu::root spec spec.tsv]] 0] {dict get $row id}]
foreach r [::accu::item_check $items $unmet $report $::results $specids] { result {*}$r }
if {[llength $::failed]} { puts "failed: [join $::failed {; }]" }
::accu::print_unmet $unmet
puts "listed misses (UNMET checks, on the unmet list; not counted as failures): $::nlisted"
summary
