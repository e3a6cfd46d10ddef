#!/usr/bin/env tclsh
# items.tcl: the checks that hold the requirements' items (tests/fixtures/requirements_items.tsv) to what
# runs, with no simulation:
#   1. ::accu::item_check on the case of tests/cases/unmet_items (items, unmet list, a spec
#      report, test results and the case's own figures): every expected verdict and no other
#   2. the real items: an item that names a bench ('Bench: ...') is held by what a run shows
#      (test, spec or fig implementations), never by a file's text
#   3. tb_residue_sweep's steps (blocks/residue/sweep_steps.tcl) on synthetic SWEEP lines:
#      unequal steps in both orders, a missing or garbled line
#   3b. bench runs held to the list's bench rows (::accu::bench_run_verdicts): a listed failed
#      run is a listed miss, an unlisted one FAILs, a listed passing run is stale, a row that
#      names no run FAILs, a schematic row does not cover the extracted run
#   4. the unmet list's attempts column against docs/attempts.md (::accu::attempts_check):
#      every nonzero entry points at a heading whose section numbers its attempts; cases
#      written under build/tests/items/: a missing heading, a count off by one each way, no
#      pointer, a pointer on zero attempts, a missing document, a repeated heading
# One line per check: "PASS  <name>" or "FAIL  <name>: <why>"; last line 'N passed, N failed'.
#   tclsh tests/items.tcl
source [file join [file dirname [info script]] .. flow lib spec.tcl]
source [file join $::accu::root tests harness.tcl]
cd $::accu::root

# ---- 1. the case: items against the unmet list ------------------------------------------
set d [file join $::accu::root tests cases unmet_items]
lassign [::accu::read_items $d/items.tsv] citems ierrs
lassign [::accu::read_unmet $d/unmet.tsv] cunmet uerrs
result [expr {![llength $ierrs] && ![llength $uerrs]}] "unmet_items: the case reads" "[join [concat $ierrs $uerrs] {; }]"
set crep [lmap l [split [string trim [::accu::slurp $d/report.tsv]] \n] {split $l \t}]
set ctests [lmap l [split [string trim [::accu::slurp $d/tests.tsv]] \n] {split $l \t}]
# a 'fig' implementation reads the case's own figures (meas/ in the case folder)
set keepb $::accu::build; set ::accu::build $d
set got [::accu::item_check $citems $cunmet $crep $ctests {coarse_tau i_ring}]
set ::accu::build $keepb
set expect [lsearch -all -inline -not [split [string trim [::accu::slurp $d/expect.tsv]] \n] #*]
foreach l $expect {
    lassign [split $l \t] name ok sub
    set hit [lsearch -inline -index 1 -exact $got $name]
    result [expr {$hit ne "" && [lindex $hit 0] == $ok && [string match *$sub* [lindex $hit 2]]}] \
        "unmet_items: $name -> [expr {$ok ? {pass} : {FAIL}}]" "got: $hit"
}
result [expr {[llength $got] == [llength $expect]}] "unmet_items: no verdict beyond the expected ones" "[llength $got] verdicts, [llength $expect] expected"

# ---- 2. the real items: a bench item is held by what runs ---------------------------------
lassign [::accu::read_items [file join $::accu::root tests fixtures requirements_items.tsv]] items ierrs
result [expr {[llength $items] > 0 && ![llength $ierrs]}] "requirements items read" "[llength $items] items; [join $ierrs {; }]"
foreach it $items {
    if {![string match "Bench:*" [dict get $it words]]} continue
    set impls [lmap i [split [string map {" ; " \x1f} [dict get $it implements]] \x1f] {lindex [string trim $i] 0}]
    set bad [lsearch -all -inline -not -regexp $impls {^(test|spec|fig|none)$}]
    result [expr {![llength $bad]}] "requirements item [dict get $it id]: held by what a run shows ([join $impls {, }])" "implemented by [join $bad {, }]"
}

# ---- 3. the residue sweep's steps ------------------------------------------------------------
# sweep: the figures of sweep_steps.tcl for a log text and tau, or {error message}
proc sweep {log tau} {
    namespace eval ::post {}
    source [file join $::accu::root blocks residue sweep_steps.tcl]
    set err [catch {::post::figures $log [dict create tau_ref $tau] [file join $::accu::build tests items]} r]
    namespace delete ::post
    return [expr {$err ? [list error $r] : $r}]
}
set tau 100e-12
# window 1 steps 0.01 then 0.03 tau (1 ps, 3 ps), window 2 one step of 0.02 tau; then the other order
foreach {order lines} {
    "small step first" {SWEEP 1 6.5 SWEEP 1 6.51 SWEEP 1 6.54 SWEEP 2 16 SWEEP 2 16.02}
    "large step first" {SWEEP 1 6.5 SWEEP 1 6.53 SWEEP 1 6.54 SWEEP 2 16 SWEEP 2 16.02}
} {
    set log [join [lmap {a b c} $lines {list $a $b $c}] \n]
    set f [sweep $log $tau]
    set ok [expr {[dict exists $f step_max] && abs([dict get $f step_max] - 3e-12) < 1e-16 && abs([dict get $f step_min] - 1e-12) < 1e-16}]
    result $ok "sweep_steps: steps 1 and 3 ps ($order): step_min 1 ps, step_max 3 ps" "got $f"
}
# the jump between the windows (6.54 -> 16 tau) is no step of the sweep
set f [sweep "SWEEP 1 7\nSWEEP 1 7.01\nSWEEP 2 16\nSWEEP 2 16.01" $tau]
result [expr {[dict exists $f step_max] && abs([dict get $f step_max] - 1e-12) < 1e-16}] "sweep_steps: the gap between the windows is not a step" "got $f"
# the 1 ps item's bound on both sides of it
foreach {x want} {0.0102 0 0.01 1} {
    set f [sweep "SWEEP 1 7\nSWEEP 1 [expr {7 + $x}]" $tau]
    set hit [expr {[dict exists $f step_max] && [::accu::within [::accu::parse_limit "<= 1.01e-12"] [dict get $f step_max]]}]
    result [expr {$hit == $want}] "sweep_steps: a [format %.2f [expr {$x * 100}]] ps step [expr {$want ? {meets} : {misses}}] the 1 ps item's bound" "got $f"
}
foreach {what log} {
    "no SWEEP lines" "MEAS tau_ref 1e-10"
    "one instant only" "SWEEP 1 7"
    "a garbled SWEEP line" "SWEEP 1 7\nSWEEP 1 seven\nSWEEP 1 7.01"
} {
    set f [sweep $log $tau]
    result [expr {[lindex $f 0] eq "error"}] "sweep_steps: $what is an error" "got $f"
}
# ---- 3b. bench runs against the list's bench rows (::accu::bench_run_verdicts) ------------------
proc brow {id corner view} { dict create id $id corner $corner view $view kind misses best - limit passes attempts "0: -" reason r line 9 }
set bu [dict create {tb_coarse_t1 tt_27 pex} [brow tb_coarse_t1 tt_27 pex] {tb_dll_lock ss_125 pex} [brow tb_dll_lock ss_125 pex]]
foreach {what runs want} {
    "a failed run that is listed is a listed miss"          {{build/meas_pex/coarse_t1/tt_27.tsv 0 {assert t1_err_far <= 0 failed}} {build/meas_pex/dll_lock/ss_125.tsv 0 x}} {UNMET UNMET}
    "a failed run not listed FAILs"                          {{build/meas_pex/coarse_t1/ss_125.tsv 0 x} {build/meas_pex/coarse_t1/tt_27.tsv 0 x} {build/meas_pex/dll_lock/ss_125.tsv 0 x}} {FAIL UNMET UNMET}
    "a listed schematic row does not cover the extracted run" {{build/meas/coarse_t1/tt_27.tsv 0 x} {build/meas_pex/coarse_t1/tt_27.tsv 0 x} {build/meas_pex/dll_lock/ss_125.tsv 0 x}} {FAIL UNMET UNMET}
    "a listed run that passes is a stale row"                {{build/meas_pex/coarse_t1/tt_27.tsv 1 {}} {build/meas_pex/dll_lock/ss_125.tsv 0 x}} {FAIL UNMET}
    "a passing run not listed passes"                        {{build/meas/coarse_t1/tt_27.tsv 1 {}} {build/meas_pex/coarse_t1/tt_27.tsv 0 x} {build/meas_pex/dll_lock/ss_125.tsv 0 x}} {PASS UNMET UNMET}
    "a listed bench row that names no run of the job FAILs"  {{build/meas_pex/coarse_t1/tt_27.tsv 0 x}} {UNMET FAIL}
} {
    set got [lmap v [::accu::bench_run_verdicts $runs $bu] {lindex $v 0}]
    result [expr {$got eq $want}] "bench rows: $what" "got $got, want $want"
}
set v [lindex [::accu::bench_run_verdicts {{build/meas_pex/coarse_t1/tt_27.tsv 0 x} {build/meas/coarse_t1/tt_27.tsv 1 {}}} [dict create]] 0]
result [expr {[lindex $v 1] eq "bench coarse_t1 @ tt_27 (pex)"}] "bench rows: an extracted run's test is named '... (pex)'" "got $v"

# ---- 4. the unmet list's attempts and docs/attempts.md ---------------------------------------
lassign [::accu::read_unmet [file join $::accu::root spec unmet.tsv]] unmet uerrs
set nz [llength [lsearch -all -not -regexp [lmap {k u} $unmet {dict get $u attempts}] {^0:}]]
result [expr {![llength $uerrs] && $nz > 0}] "attempts: spec/unmet.tsv reads, with $nz rows of recorded attempts" [join $uerrs {; }]
set e [::accu::attempts_check $unmet [file join $::accu::root docs attempts.md]]
result [expr {![llength $e]}] "attempts: every nonzero attempts entry of spec/unmet.tsv points at a docs/attempts.md heading numbering its attempts" [join $e {; }]

# cases: a document of two headings, list rows pointing at it
set cdir [file join $::accu::build tests items attempts]
set cdoc [file join $cdir attempts.md]
::accu::spit $cdoc "# Attempts\n\n## Ring tau at ss_125\n\n1. L 0.18: no.\n2. L 0.17: no.\n   (a wrapped line, no number)\n\n## Fine DNL (MC)\n\n1. a longer precharge: no.\n"
proc arow {a} { dict create id x corner c view v kind misses best - limit - attempts $a reason r line 1 }
foreach {what a ok sub} {
    "two attempts at the heading that numbers two"      "2: docs/attempts.md#ring-tau-at-ss_125"  1 ""
    "one attempt at a heading with punctuation"         "1: docs/attempts.md#fine-dnl-mc"         1 ""
    "no attempt, '0: -'"                                 "0: -"                                    1 ""
    "a heading the document lacks"                       "2: docs/attempts.md#ring-tau-at-ss_100"  0 "has no heading #ring-tau-at-ss_100"
    "one attempt more than the section numbers"          "3: docs/attempts.md#ring-tau-at-ss_125"  0 "3 attempts listed"
    "one attempt fewer than the section numbers"         "1: docs/attempts.md#ring-tau-at-ss_125"  0 "1 attempts listed"
    "attempts with words instead of a pointer"           "2: ring L 0.18, 0.17"                    0 "does not point at docs/attempts.md#"
    "attempts pointing at another file"                  "2: README.md#ring-tau-at-ss_125"         0 "does not point at docs/attempts.md#"
    "zero attempts with a pointer"                       "0: docs/attempts.md#fine-dnl-mc"         0 "0 attempts but"
    "no count"                                           "ring L 0.18"                             0 "is not 'N: ...'"
} {
    set e [::accu::attempts_check [dict create k [arow $a]] $cdoc]
    set good [expr {$ok ? ![llength $e] : [llength $e] == 1 && [string first $sub [lindex $e 0]] >= 0}]
    result $good "attempts case: $what [expr {$ok ? {passes} : {FAILs}}]" "got: [join $e {; }]"
}
# the document missing, or with a heading twice: a nonzero entry FAILs
set e [::accu::attempts_check [dict create k [arow "1: docs/attempts.md#fine-dnl-mc"]] [file join $cdir none.md]]
result [expr {[llength $e] == 1 && [string match "*no attempts document*" [lindex $e 0]]}] "attempts case: a missing document FAILs a nonzero entry" "got: [join $e {; }]"
::accu::spit [file join $cdir twice.md] "## Fine DNL (MC)\n\n1. a.\n\n## Fine DNL MC\n\n1. b.\n"
set e [::accu::attempts_check [dict create k [arow "1: docs/attempts.md#fine-dnl-mc"]] [file join $cdir twice.md]]
result [expr {[llength $e] == 1 && [string match "*repeats anchor*" [lindex $e 0]]}] "attempts case: a heading whose anchor repeats another FAILs" "got: [join $e {; }]"
summary
