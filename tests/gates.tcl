#!/usr/bin/env tclsh
# gates.tcl: every gate of the flow has a case just past its limit, each driven through the
# proc the flow decides with, the cases generated from the real files:
#   1. spec limits (spec/spec.tsv, ::accu::check_row on planted figures): each side of every
#      row's limit at one corner; one corner just past among corners just inside; one view
#      just past beside the other inside; every corner and view inside
#   2. bench assertions ('* assert:' of every deck, ::accu::check_asserts and ::accu::finish):
#      each side of every assertion; one of a deck's several assertions just past
#   3. DRC counts (Magic ::lay::drc_result, KLayout ::lay::klayout_batch_parse and
#      ::lay::klayout_count, verdict ::lay::drc_clean; a cut, empty or garbage .lyrdb fails)
#   4. LVS reports (tests/cases/gates/lvs_*.txt, ::lay::parse_lvs: each term alone) and the port
#      order (::lay::lvs_verdict on tests/cases/layout_lvs/ netlists)
#   5. hand-analysis drift (docs/hand_analysis.md, ::accu::drift_ok)
#   6. the fault harness (flow/fault.tcl with the fault patches of tests/cases/gates/faults/)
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

# limit_sides: {side past inside} for each side of a parsed limit: a figure just past that
# side and one just inside it (for < and <= past is above, for > and >= below, for == off by
# one either way, for lo..hi each end)
proc limit_sides {lim} {
    lassign $lim op a b
    set d [expr {$a == 0 ? 0.001 : 0.001*abs($a)}]
    switch -- $op {
        < - <=  { return [list [list "just above" [expr {$a + $d}] [expr {$a - $d}]]] }
        > - >=  { return [list [list "just below" [expr {$a - $d}] [expr {$a + $d}]]] }
        ==      { return [list [list "one up" [expr {$a + 1}] $a] [list "one down" [expr {$a - 1}] $a]] }
        range {
            set e [expr {$b == 0 ? 0.001 : 0.001*abs($b)}]
            return [list [list "just below lo" [expr {$a - $d}] [expr {$a + $d}]] [list "just above hi" [expr {$b + $e}] [expr {$b - $e}]]]
        }
    }
    error "no sides for limit '$lim'"
}

# plant_figure: write spec row's figure (value in the spec's unit) at corner into build's
# figures of the view (default sch)
proc plant_figure {row corner value build {view sch}} {
    set keep $::accu::build
    set ::accu::build $build
    set p [::accu::meas_path [dict get $row bench] $corner $view]
    set ::accu::build $keep
    file delete -force [file rootname $p].fail
    ::accu::write_meas $p [dict create [dict get $row meas] [expr {$value * [dict get $::accu::units [dict get $row unit]]}]]
}

# planted_verdicts: ::accu::check_row's lines for row (its corners and views as given) on a
# fresh build holding the planted figures {corner view value ...}; src holds the stub benches
proc planted_verdicts {row plants build src} {
    file delete -force $build
    foreach {corner view v} $plants { plant_figure $row $corner $v $build $view }
    lassign [list $::accu::build $::accu::src] keepb keeps
    set ::accu::build $build; set ::accu::src $src
    set err [catch {::accu::check_row $row} out]
    set ::accu::build $keepb; set ::accu::src $keeps
    if {$err} { error "check_row: $out" }
    return $out
}

# verdicts_are: does out hold exactly one line per {corner view} of want (a dict
# "corner view" -> verdict) with that verdict; "" or why not
proc verdicts_are {out want} {
    set got [dict create]
    foreach l $out {
        set k [list [lindex $l 2] [lindex $l 3]]
        if {[dict exists $got $k]} { return "two lines for [join $k /]" }
        dict set got $k [lindex $l 7]
    }
    set bad {}
    dict for {k w} $want {
        if {![dict exists $got $k]} { lappend bad "no line for [join $k /]"; continue }
        if {[dict get $got $k] ne $w} { lappend bad "[join $k /] [dict get $got $k] (want $w)" }
    }
    dict for {k g} $got { if {![dict exists $want $k]} { lappend bad "line for [join $k /] not held" } }
    if {[llength $bad]} { return "[join $bad {; }] (lines: [join [lmap l $out {string cat [lindex $l 2]/[lindex $l 3]=[lindex $l 7]}] {, }])" }
    return ""
}

cd $::accu::root
set scratch [file join $::accu::build tests gates]
file delete -force $scratch
file mkdir $scratch
set cases [file join $::accu::root tests cases gates]

# ---- 1. spec limits: ::accu::check_row on planted figures ------------------------------------
lassign [::accu::read_spec [file join $::accu::root spec spec.tsv]] rows errs
foreach e $errs { result 0 "spec table row reads" $e }
result [expr {[llength $rows] > 0}] "spec table has rows to plant" "[llength $rows] rows"
# every bench a row names exists in a stub source tree, so that rows of benches not written
# yet are held too (check_row asks only whether the deck exists)
set src [file join $scratch spec src]
foreach row $rows { ::accu::spit [file join $src blocks gates tb_[dict get $row bench].spice] "* stub\n" }
set build [file join $scratch spec build]
# 1a. one corner, sch view: just past, at and just inside each side
foreach row $rows {
    set corner [lindex [split [dict get $row corners] ,] 0]
    set r [dict merge $row [dict create corners $corner views sch]]
    set unit [dict get $row unit]
    foreach c [limit_cases [::accu::parse_limit [dict get $row project_limit]]] {
        lassign $c v want where
        set name "spec [dict get $row id] ([dict get $row project_limit] $unit) @ $corner: [format %.6g $v] $where"
        if {[catch {planted_verdicts $r [list $corner sch $v] $build $src} out] || [llength $out] != 1} {
            result 0 "$name -> $want" "check_row gave: $out"; continue
        }
        gate $name $want [lindex $out 0 7] [lindex $out 0 8]
    }
}
# 1b. one bad corner among good ones (sch view): every corner just inside, one just past on
# one side: that corner's line FAILs, every other corner's PASSes
foreach row $rows {
    set corners [split [dict get $row corners] ,]
    if {[llength $corners] < 2} continue
    set r [dict merge $row [dict create views sch]]
    set lim [::accu::parse_limit [dict get $row project_limit]]
    foreach side [limit_sides $lim] {
        lassign $side where past inside
        foreach bad $corners {
            set plants {}; set want [dict create]
            foreach c $corners {
                lappend plants $c sch [expr {$c eq $bad ? $past : $inside}]
                dict set want [list $c sch] [expr {$c eq $bad ? "FAIL" : "PASS"}]
            }
            set name "spec [dict get $row id] ([dict get $row project_limit] [dict get $row unit]): $bad [format %.6g $past] $where, others [format %.6g $inside] -> only $bad FAILs"
            if {[catch {planted_verdicts $r $plants $build $src} out]} { result 0 $name $out; continue }
            set why [verdicts_are $out $want]
            result [expr {$why eq ""}] $name $why
        }
    }
}
# 1c. one bad view among two (every corner): one view just past at every corner, the other
# just inside, each way round: every line of that view FAILs, every line of the other PASSes
foreach row $rows {
    set views [split [dict get $row views] ,]
    if {[llength $views] < 2} continue
    set corners [split [dict get $row corners] ,]
    set lim [::accu::parse_limit [dict get $row project_limit]]
    foreach side [limit_sides $lim] {
        lassign $side where past inside
        foreach bad $views {
            set plants {}; set want [dict create]
            foreach view $views {
                foreach c $corners {
                    lappend plants $c $view [expr {$view eq $bad ? $past : $inside}]
                    dict set want [list $c $view] [expr {$view eq $bad ? "FAIL" : "PASS"}]
                }
            }
            set name "spec [dict get $row id] ([dict get $row project_limit] [dict get $row unit]): view $bad [format %.6g $past] $where, [join [lsearch -all -inline -not $views $bad] ,] inside -> only $bad FAILs"
            if {[catch {planted_verdicts $row $plants $build $src} out]} { result 0 $name $out; continue }
            set why [verdicts_are $out $want]
            result [expr {$why eq ""}] $name $why
        }
    }
}
# 1d. every corner and view just inside: every line PASSes
foreach row $rows {
    set inside [lindex [limit_sides [::accu::parse_limit [dict get $row project_limit]]] 0 2]
    set plants {}; set want [dict create]
    foreach view [split [dict get $row views] ,] {
        foreach c [split [dict get $row corners] ,] { lappend plants $c $view $inside; dict set want [list $c $view] PASS }
    }
    set name "spec [dict get $row id] ([dict get $row project_limit] [dict get $row unit]): every corner and view at [format %.6g $inside] -> all [dict size $want] PASS"
    if {[catch {planted_verdicts $row $plants $build $src} out]} { result 0 $name $out; continue }
    set why [verdicts_are $out $want]
    result [expr {$why eq ""}] $name $why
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
# one assertion of a bench's several just past, every other just inside: check_asserts and
# ::accu::finish (on a stub deck carrying the bench's assertions) name that assertion alone
foreach tb $decks {
    set bench [string range [file rootname [file tail $tb]] 3 end]
    set as [dict get [::accu::bench_header $tb] assert]
    if {[llength $as] < 6} continue
    # a figure inside: the first just-inside value of its assertions that meets all of them
    set inside [dict create]
    foreach {f op a} $as {
        if {[dict exists $inside $f]} continue
        set mine [concat {*}[lmap {g o b} $as {expr {$g eq $f ? [list $g $o $b] : [continue]}}]]
        foreach {g o b} $mine {
            foreach c [limit_cases [::accu::parse_limit "$o $b"]] {
                if {[lindex $c 1] eq "PASS" && ![llength [::accu::check_asserts $mine [dict create $f [lindex $c 0]]]]} {
                    dict set inside $f [lindex $c 0]; break
                }
            }
            if {[dict exists $inside $f]} break
        }
        if {![dict exists $inside $f]} { result 0 "assert $bench: a value of $f meets all its assertions" "none of the cases' inside values does" }
    }
    if {[dict size $inside] != [llength [lsort -unique [lmap {f o b} $as {set f}]]]} continue
    set fsrc [file join $scratch finish_$bench src]
    set figs [lsort -unique [lmap {f o b} $as {set f}]]
    ::accu::spit [file join $fsrc blocks gates tb_gates_$bench.spice] \
        "* figures: $figs\n[join [lmap {f o b} $as {string cat "* assert: $f $o $b"}] \n]\n"
    # the all-inside run passes
    set keeps $::accu::src; set ::accu::src $fsrc
    set log ""; dict for {f v} $inside { append log "MEAS $f $v\n" }
    set e [::accu::check_asserts $as $inside]
    set r [::accu::finish gates_$bench $log $figs [file join $scratch finish_$bench]]
    result [expr {![llength $e] && [lindex $r 0] eq "ok"}] "assert $bench: all [expr {[llength $as]/3}] assertions just inside -> PASS" "check_asserts: $e; finish: $r"
    foreach {f op a} $as {
        # just past each side of this assertion, still meeting the other assertions on the figure
        set others [concat {*}[lmap {g o b} $as {expr {$g eq $f && "$o $b" ne "$op $a" ? [list $g $o $b] : [continue]}}]]
        foreach side [limit_sides [::accu::parse_limit "$op $a"]] {
            lassign $side where past
            set name "assert $bench: '$f $op $a' past ($f = [format %.6g $past], $where), the other assertions inside"
            if {[llength [::accu::check_asserts $others [dict create $f $past]]]} { result 0 $name "the value past it misses another assertion on $f"; continue }
            set figd [dict replace $inside $f $past]
            set e [::accu::check_asserts $as $figd]
            set ok [expr {[llength $e] == 1 && [string match "assert $f $op $a failed*" [lindex $e 0]]}]
            result $ok "$name -> check_asserts FAILs naming it alone" "got: [join $e {; }]"
            set log ""; dict for {g v} $figd { append log "MEAS $g $v\n" }
            set r [::accu::finish gates_$bench $log $figs [file join $scratch finish_$bench]]
            set ok [expr {[lindex $r 0] eq "fail" && [llength [lindex $r 1]] == 1 && [string match "assert $f $op $a failed*" [lindex $r 1 0]]}]
            result $ok "$name -> finish FAILs the run naming it alone" "got: $r"
        }
    }
    set ::accu::src $keeps
    lappend multi $bench
}
result [expr {[info exists multi] && [llength $multi] >= 3}] "assert: decks with several assertions found and held ([expr {[info exists multi] ? [join $multi {, }] : {none}}])" "fewer than 3"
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
    if {[catch {::lay::klayout_count [file join $ddir klayout_$n.lyrdb]} r]} { set got FAIL } else {
        set got [expr {[::lay::drc_clean [lindex $r 0]] ? "PASS" : "FAIL"}]
    }
    gate "drc/klayout .lyrdb with $n item(s)" [expr {$n eq "0" ? "PASS" : "FAIL"}] $got $r
}
# a .lyrdb that is not a whole report database is not clean (an error or a count drc_clean
# rejects): the 1-item report cut before or inside its item or before its closing tag, an empty
# file, garbage, a report with an item that has no category, a report without <items>
set one [::accu::slurp [file join $ddir klayout_1.lyrdb]]
foreach {what text} [list \
        "cut before its item"         [string range $one 0 [expr {[string first "<item>" $one] - 1}]] \
        "cut inside its item"         [string range $one 0 [expr {[string first "<values>" $one] - 1}]] \
        "cut before </report-database>" [string range $one 0 [expr {[string first "</report-database>" $one] - 1}]] \
        "empty"                       "" \
        "garbage"                     "\x00\x1f\x8b KLayout aborted: std::bad_alloc\n" \
        "an item without a category"  [regsub {<category>'m1.2'</category>} $one ""] \
        "no <items> section"          [regsub {<items>.*</items>\n} $one ""]] {
    set f [file join $ddir "klayout_[string map {{ } _ < {} > {} / {}} $what].lyrdb"]
    ::accu::spit $f $text
    if {[catch {::lay::klayout_count $f} r]} { set got FAIL } else {
        set got [expr {[::lay::drc_clean [lindex $r 0]] ? "PASS" : "FAIL"}]
    }
    gate "drc/klayout .lyrdb $what" FAIL $got $r
}
# KLayout's own writer (RBA::ReportDatabase.save, as the kit's deck writes it): empty and two items
foreach {f want} {klayout_empty.lyrdb.xml PASS klayout_two.lyrdb.xml FAIL} {
    if {[catch {::lay::klayout_count [file join $cases $f]} r]} { set got FAIL } else {
        set got [expr {[::lay::drc_clean [lindex $r 0]] ? "PASS" : "FAIL"}]
    }
    gate "drc/klayout .lyrdb written by KLayout: $f" $want $got $r
}
set r [catch {::lay::klayout_count [file join $cases klayout_two.lyrdb.xml]} c]
result [expr {!$r && [lindex $c 0] == 2 && [lindex $c 1] eq {m1.2 2}}] "drc/klayout .lyrdb written by KLayout: klayout_two.lyrdb.xml has 2 items of m1.2" "got $c"

# ---- 4. LVS: netgen reports through ::lay::parse_lvs, the port order through ::lay::lvs_verdict
# each report: the verdict it must get and the whole reason it must give (one term alone; the
# symmetry report holds two); how each report was made: tests/cases/gates/README.md
foreach {file want terms} {
    lvs_clean.txt           PASS {}
    lvs_property.txt        FAIL {property errors}
    lvs_property_edge.txt   FAIL {property errors}
    lvs_pin.txt             FAIL {pin mismatch}
    lvs_nomatch.txt         FAIL {netlists do not match}
    lvs_nounique.txt        FAIL {no unique match}
    lvs_cut.txt             FAIL {no 'Final result:' line (report cut short)}
    lvs_symmetry.txt        FAIL {netlists do not match; no unique match}
} {
    lassign [::lay::parse_lvs [::accu::slurp [file join $cases $file]]] ok why
    set got [expr {$ok ? "PASS" : "FAIL"}]
    if {$got eq "FAIL" && $why ne $terms} { set got "FAIL with another reason than '$terms'" }
    gate "lvs $file[expr {$terms ne "" ? " ($terms)" : ""}]" $want $got $why
}
# a final result that no term explains is named; an empty report fails
lassign [::lay::parse_lvs [string map {"Final result: Circuits match uniquely." "Final result: Circuits are odd."} \
                               [::accu::slurp [file join $cases lvs_clean.txt]]]] ok why
gate "lvs lvs_clean.txt with an unknown final result" FAIL [expr {$ok ? "PASS" : $why eq "final result 'Circuits are odd.', not 'Circuits match uniquely.'" ? "FAIL" : "FAIL with another reason"}] $why
lassign [::lay::parse_lvs ""] ok why
gate "lvs empty report" FAIL [expr {$ok ? "PASS" : "FAIL"}] $why
# the port order: the extracted inv (tests/cases/layout_lvs/inv.lvs.spice) against inv of
# blocks/gates/gates.spice passes with the clean report; against inv with a and y swapped in
# its .subckt line (netgen's report on it is lvs_clean.txt word for word: pins are matched by
# name) it fails on the port order alone; a reference without the subckt fails
set lcase [file join $::accu::root tests cases layout_lvs]
set lay [file join $lcase inv.lvs.spice]
set clean [::accu::slurp [file join $cases lvs_clean.txt]]
foreach {name ref want why0} [list \
    "the netlist's order" [file join $::accu::root blocks gates gates.spice] PASS "" \
    "a and y swapped" [file join $lcase inv_ports_swapped.spice] FAIL "port order: layout (a y vdd vss) vs netlist (y a vdd vss)" \
    "no such subckt" [file join $lcase inv.lvs.spice] FAIL "port order not checked: no subckt inv_ref in *" \
] {
    set sub [expr {$name eq "no such subckt" ? "inv_ref" : "inv"}]
    lassign [::lay::lvs_verdict $clean $lay inv $ref $sub] ok why
    set got [expr {$ok ? "PASS" : "FAIL"}]
    if {$got eq "FAIL" && ![string match $why0 $why]} { set got "FAIL with another reason than '$why0'" }
    gate "lvs port order, lvs_clean.txt: $name" $want $got $why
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
# each case a fault patch (tests/cases/gates/faults/circuit_<name>.patch, ACCU_FAULTS=that
# folder) whose header names its row, the figure to plant ('# figure:' inside or past the limit,
# or none) and the outcome flow/fault.tcl must report ('# outcome:' caught exit 0, NOT caught
# exit 1, could not run exit 2); each runs on its own scratch build. The bench faults' cases (a
# stand-in ngspice): tests/runner_tests.tcl
source [file join $::accu::root flow fault.tcl]
set fdir [file join $cases faults]
set gfaults [::accu::circuit_faults $fdir]
set miss [lmap n {bench_cannot_run harmless_comment planted_past_limit} {expr {[dict exists $gfaults $n] ? [continue] : $n}}]
result [expr {![llength $miss]}] "fault harness: the fault patches of $fdir are listed" "missing: [join $miss {, }] (listed: [dict keys $gfaults])"
dict for {name f} $gfaults {
    if {![dict exists $f expect] || ![dict exists $f figure] || ![dict exists $f outcome]} {
        result 0 "fault harness: $name" "[dict get $f patch]: no '# expect:', '# figure:' or '# outcome:' line ([dict get $f why])"
        continue
    }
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
    lassign [run env -u ACCU_SRC -u ACCU_VIEW -u ACCU_FAULT_ROOT ACCU_BUILD=$fb ACCU_FAULTS=$fdir tclsh [file join $::accu::root flow fault.tcl] $name] rc out
    set want [dict get $f outcome]
    set vf [file join $fb faults $name verdict]
    set verdict [expr {[file exists $vf] ? [string trim [::accu::slurp $vf]] : "no verdict file"}]
    set said [lsearch -inline -regexp [split $out \n] "^fault $name: (caught|NOT caught|could not run) \\("]
    set ok [expr {$verdict eq $want && $rc == [dict get {caught 0 {NOT caught} 1 {could not run} 2} $want] && [string match "fault $name: $want (*" $said]}]
    result $ok "fault harness: $name ($id @ $corner = [expr {$v eq "nan" ? "no figure" : "[format %.6g $v] [dict get $row unit]"}]) -> $want" "exit $rc, verdict '$verdict', said '$said'"
}

summary
