#!/usr/bin/env tclsh
# gates.tcl: every gate of the flow has a case just past its limit (issue 12, section 2), each
# driven through the proc the flow decides with, the cases generated from the real files:
#   1. spec limits (spec/spec.tsv, ::accu::check_row on planted figures)
#   2. bench assertions ('* assert:' of every deck, ::accu::check_asserts)
#   3. DRC counts (Magic ::lay::drc_result, KLayout ::lay::klayout_batch_parse and
#      ::lay::klayout_count, verdict ::lay::drc_clean)
#   4. LVS reports (tests/cases/gates/lvs_*.txt, ::lay::parse_lvs)
#   5. hand-analysis drift (docs/hand_analysis.md, ::accu::drift_ok)
#   6. the fault harness (flow/fault.tcl with tests/cases/gates/faults_harmless.tcl)
# No ngspice, Magic or KLayout run; writes only build/tests/gates/. One line per check,
# "PASS  <name>" or "FAIL  <name>: <why>"; last line 'N passed, N failed'; exit 1 on a failure.
#   tclsh tests/gates.tcl
source [file join [file dirname [info script]] .. flow sim.tcl]
source [file join $::accu::root flow lib hand.tcl]
source [file join $::accu::root flow layout common.tcl]

source [file join $::accu::root tests harness.tcl]

# gate: one check that a gate gave the verdict expected (PASS/FAIL)
proc gate {name want got {why ""}} {
    result [expr {$want eq $got}] "$name -> $want" "got $got[expr {$why ne "" ? " ($why)" : ""}]"
}

# limit_cases: {value verdict where} just past, at and just inside each side of a parsed limit
proc limit_cases {lim} {
    lassign $lim op a b
    set d [expr {$a == 0 ? 0.001 : 0.001*abs($a)}]
    set up [expr {$a + $d}]; set dn [expr {$a - $d}]
    switch -- $op {
        <     { return [list [list $up FAIL "just above"] [list $a FAIL "at the limit"] [list $dn PASS "just below"]] }
        <=    { return [list [list $up FAIL "just above"] [list $a PASS "at the limit"] [list $dn PASS "just below"]] }
        >     { return [list [list $dn FAIL "just below"] [list $a FAIL "at the limit"] [list $up PASS "just above"]] }
        >=    { return [list [list $dn FAIL "just below"] [list $a PASS "at the limit"] [list $up PASS "just above"]] }
        ==    { return [list [list [expr {$a + 1}] FAIL "next integer up"] [list [expr {$a - 1}] FAIL "next integer down"] [list $a PASS "at the value"]] }
        range {
            set e [expr {$b == 0 ? 0.001 : 0.001*abs($b)}]
            return [list [list $dn FAIL "just below lo"] [list $a PASS "at lo"] [list $up PASS "just above lo"] \
                        [list [expr {$b + $e}] FAIL "just above hi"] [list $b PASS "at hi"] [list [expr {$b - $e}] PASS "just below hi"]]
        }
    }
    error "no cases for limit '$lim'"
}

# plant_figure: write spec row's figure (value in the spec's unit) at corner into build's sch figures
proc plant_figure {row corner value build} {
    set keep $::accu::build
    set ::accu::build $build
    set p [::accu::meas_path [dict get $row bench] $corner sch]
    set ::accu::build $keep
    file delete -force [file rootname $p].fail
    ::accu::write_meas $p [dict create [dict get $row meas] [expr {$value * [dict get $::accu::units [dict get $row unit]]}]]
}

cd $::accu::root
set scratch [file join $::accu::build tests gates]
file delete -force $scratch
file mkdir $scratch
set cases [file join $::accu::root tests cases gates]

# ---- 1. spec limits: ::accu::check_row on a planted figure, one corner, sch view -----------
lassign [::accu::read_spec [file join $::accu::root spec spec.tsv]] rows errs
foreach e $errs { result 0 "spec table row reads" $e }
# every bench a row names exists in a stub source tree, so that rows of benches not written
# yet are held too (check_row asks only whether the deck exists)
set src [file join $scratch spec src]
foreach row $rows { ::accu::spit [file join $src blocks gates tb_[dict get $row bench].spice] "* stub\n" }
set build [file join $scratch spec build]
foreach row $rows {
    set corner [lindex [split [dict get $row corners] ,] 0]
    set r [dict merge $row [dict create corners $corner views sch]]
    set unit [dict get $row unit]
    foreach c [limit_cases [::accu::parse_limit [dict get $row project_limit]]] {
        lassign $c v want where
        plant_figure $r $corner $v $build
        lassign [list $::accu::build $::accu::src] keepb keeps
        set ::accu::build $build; set ::accu::src $src
        set err [catch {::accu::check_row $r} out]
        set ::accu::build $keepb; set ::accu::src $keeps
        set name "spec [dict get $row id] ([dict get $row project_limit] $unit) @ $corner: [format %.6g $v] $where"
        if {$err || [llength $out] != 1} { result 0 "$name -> $want" "check_row gave: $out"; continue }
        gate $name $want [lindex $out 0 7] [lindex $out 0 8]
    }
}

# ---- 2. bench assertions: ::accu::check_asserts on figure dicts -------------------------------
set decks [lsort [concat [glob -nocomplain [file join $::accu::root blocks * tb_*.spice]] \
                         [glob -nocomplain [file join $::accu::root char * tb_*.spice]]]]
foreach tb $decks {
    set bench [string range [file rootname [file tail $tb]] 3 end]
    foreach {f op a} [dict get [::accu::bench_header $tb] assert] {
        foreach c [limit_cases [::accu::parse_limit "$op $a"]] {
            lassign $c v want where
            set errs [::accu::check_asserts [list $f $op $a] [dict create $f $v]]
            gate "assert $bench: $f $op $a at [format %.6g $v] $where" $want [expr {[llength $errs] ? "FAIL" : "PASS"}] [join $errs {; }]
        }
        lappend allasserts [list $bench $f $op $a]
    }
}
# ::accu::finish holds a run's log to the assertions: the first one, in a stub deck of its own
if {[info exists allasserts]} {
    lassign [lindex $allasserts 0] bench f op a
    set src [file join $scratch finish src]
    ::accu::spit [file join $src blocks gates tb_gates_finish.spice] "* figures: $f\n* assert: $f $op $a\n"
    set keeps $::accu::src; set ::accu::src $src
    foreach c [limit_cases [::accu::parse_limit "$op $a"]] {
        lassign $c v want where
        set r [::accu::finish gates_finish "MEAS $f $v\n" [list $f] [file join $scratch finish]]
        gate "finish: a run of $bench's '$f $op $a' with $f = [format %.6g $v] $where" $want [expr {[lindex $r 0] eq "ok" ? "PASS" : "FAIL"}] [lindex $r 1]
    }
    set ::accu::src $keeps
}

# ---- 3. DRC counts: 0 errors pass, 1 error fails, a run cut short fails -----------------------
set leaf ring_cell
set ddir [file join $scratch drc]
foreach n {0 1 cut} {
    # Magic: the log of ::lay::drc_text (DRCCOUNT, DRCWHY lines, DRCDONE)
    set log "Loading \"drc.tcl\" from command line.\nCell $leaf read from current working directory\nDRC style is now \"drc(full)\"\n"
    if {$n eq "cut"} { append log "Loading DRC CIF style.\n" } else {
        append log "DRCCOUNT $n\n"
        if {$n > 0} { append log "DRCWHY $n Metal1 spacing < 0.14um (met1.2)\n" }
        append log "   Generating output for cell $leaf\nDRCDONE\n"
    }
    ::accu::spit [file join $ddir magic_$n.log] $log
    set log [::accu::slurp [file join $ddir magic_$n.log]]
    if {[catch {::lay::drc_result $leaf $ddir $log magic_$n.log} r]} { set got FAIL } else {
        set got [expr {[::lay::drc_clean [lindex $r 0]] ? "PASS" : "FAIL"}]
    }
    gate "drc/magic log with [expr {$n eq "cut" ? "no DRCDONE" : "DRCCOUNT $n"}]" [expr {$n eq "0" ? "PASS" : "FAIL"}] $got $r
    # KLayout, as the leaf checks run it: klayout_batch.rb's log (KLBATCH COUNT, KLBATCH DONE)
    set klog "Writing report database: kbatch.lyrdb ..\n"
    if {$n ne "cut"} { append klog "KLBATCH COUNT $leaf $n [expr {$n > 0 ? "m1.2=$n" : ""}]\n" }
    append klog [expr {$n eq "cut" ? "" : "KLBATCH DONE\n"}]
    ::accu::spit [file join $ddir kbatch_$n.log] $klog
    set r [dict get [::lay::klayout_batch_parse [list [list $leaf $leaf.gds]] [::accu::slurp [file join $ddir kbatch_$n.log]] "" kbatch_$n.log] $leaf]
    set got [expr {[lindex $r 0] eq "OK" && [::lay::drc_clean [lindex $r 1]] ? "PASS" : "FAIL"}]
    gate "drc/klayout batch log with [expr {$n eq "cut" ? "no KLBATCH DONE" : "count $n"}]" [expr {$n eq "0" ? "PASS" : "FAIL"}] $got $r
    # KLayout stand-alone (flow/layout/klayout_drc.tcl): the items of the .lyrdb
    if {$n eq "cut"} continue
    set db "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <description>SKY130 DRC runset</description>\n"
    append db " <top-cell>$leaf</top-cell>\n <categories>\n  <category>\n   <name>m1.2</name>\n   <description>m1.2 : min. m1 spacing : 0.14um</description>\n  </category>\n </categories>\n"
    append db " <cells>\n  <cell>\n   <name>$leaf</name>\n  </cell>\n </cells>\n <items>\n"
    for {set i 0} {$i < $n} {incr i} {
        append db "  <item>\n   <tags/>\n   <category>'m1.2'</category>\n   <cell>$leaf</cell>\n   <visited>false</visited>\n"
        append db "   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (5.595,7.542;5.595,7.998)/(5.495,7.9;5.495,7.64)</value>\n   </values>\n  </item>\n"
    }
    append db " </items>\n</report-database>\n"
    ::accu::spit [file join $ddir klayout_$n.lyrdb] $db
    set r [::lay::klayout_count [file join $ddir klayout_$n.lyrdb]]
    gate "drc/klayout .lyrdb with $n item(s)" [expr {$n eq "0" ? "PASS" : "FAIL"}] [expr {[::lay::drc_clean [lindex $r 0]] ? "PASS" : "FAIL"}] $r
}

# ---- 4. LVS: netgen reports through ::lay::parse_lvs ---------------------------------------
# each report: the verdict it must get and a word its reason must hold
foreach {file want word} {lvs_clean.txt PASS "" lvs_property.txt FAIL property lvs_pin.txt FAIL pin} {
    lassign [::lay::parse_lvs [::accu::slurp [file join $cases $file]]] ok why
    set got [expr {$ok ? "PASS" : "FAIL"}]
    if {$got eq "FAIL" && ![string match -nocase *$word* $why]} { set got "FAIL without '$word'" }
    gate "lvs $file" $want $got $why
}

# ---- 5. hand-analysis drift: ::accu::drift_ok on a document number, both sides -------------
set doc [::accu::doc_numbers [::accu::slurp [file join $::accu::root docs hand_analysis.md]]]
set rel $::accu::drift_rel; set abs $::accu::drift_abs
# a number the relative rule holds (its drift well above the floor), and one the floor holds
set big ""; set small ""
dict for {k c} $doc {
    if {![::accu::is_number $c]} continue
    if {$big eq "" && $rel*abs($c) > 10*$abs} { set big [list $k $c] }
    if {$small eq "" && $c != 0 && $rel*(abs($c) + 1.1*$abs) < $abs} { set small [list $k $c] }
}
result [expr {$big ne "" && $small ne ""}] "drift: the document has a number for each rule" "big: $big, small: $small"
if {$big ne ""} {
    lassign $big k c
    foreach s {1 -1} {
        foreach {f want} [list [expr {$rel - 0.001}] PASS [expr {$rel + 0.001}] FAIL] {
            set m [expr {$c * (1 + $s*$f)}]
            gate "drift $k: document $c, measured [format %.6g $m] ([format %+.1f [expr {$s*$f*100}]] %)" $want [expr {[::accu::drift_ok $c $m] ? "PASS" : "FAIL"}]
        }
    }
}
if {$small ne ""} {
    lassign $small k c
    foreach s {1 -1} {
        foreach {f want} [list [expr {0.99*$abs}] PASS [expr {1.01*$abs}] FAIL] {
            set m [expr {$c + $s*$f}]
            gate "drift $k: document $c, measured [format %.6g $m] ([format %+g [expr {$s*$f}]], floor $abs)" $want [expr {[::accu::drift_ok $c $m] ? "PASS" : "FAIL"}]
        }
    }
}
gate "drift: a document entry that is not a number" FAIL [expr {[::accu::drift_ok n/a 1] ? "PASS" : "FAIL"}]

# ---- 6. the fault harness: a fault whose check passes is NOT caught ------------------------
# each fault of the table names its row and the figure to plant (inside or past the limit) and
# the outcome flow/fault.tcl must report (caught exit 0, NOT caught exit 1, could not run
# exit 2); each runs on its own scratch build. The bench faults' cases (a stand-in ngspice):
# tests/runner_tests.tcl
set table [file join $cases faults_harmless.tcl]
source $table
foreach name [dict keys $::faults] {
    set f [dict get $::faults $name]
    lassign [dict get $f expect] kind id corner
    set row ""
    foreach r $rows { if {[dict get $r id] eq $id} { set row $r } }
    if {$kind ne "spec" || $row eq ""} { result 0 "fault harness: $name" "expects no spec row ($kind $id)"; continue }
    set fb [file join $scratch faults $name]
    # the last case of that verdict: just inside, or just past the limit; 'none' plants nothing
    # (the rerun bench then lacks the figures it needs and cannot run)
    set pick [expr {[dict get $f figure] eq "inside" ? "PASS" : "FAIL"}]
    set v [lindex [lsearch -all -inline -index 1 [limit_cases [::accu::parse_limit [dict get $row project_limit]]] $pick] end 0]
    file delete -force $fb
    if {[dict get $f figure] eq "none"} { set v nan; file mkdir $fb } else { plant_figure $row $corner $v $fb }
    lassign [run env -u ACCU_SRC -u ACCU_VIEW -u ACCU_FAULT_ROOT ACCU_BUILD=$fb ACCU_FAULTS=$table tclsh [file join $::accu::root flow fault.tcl] $name] rc out
    set want [dict get $f outcome]
    set vf [file join $fb faults $name verdict]
    set verdict [expr {[file exists $vf] ? [string trim [::accu::slurp $vf]] : "no verdict file"}]
    set said [lsearch -inline -regexp [split $out \n] "^fault $name: (caught|NOT caught|could not run) \\("]
    set ok [expr {$verdict eq $want && $rc == [dict get {caught 0 {NOT caught} 1 {could not run} 2} $want] && [string match "fault $name: $want (*" $said]}]
    result $ok "fault harness: $name ($id @ $corner = [expr {$v eq "nan" ? "no figure" : "[format %.6g $v] [dict get $row unit]"}]) -> $want" "exit $rc, verdict '$verdict', said '$said'"
}

summary
