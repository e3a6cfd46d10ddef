#!/usr/bin/env tclsh
# runner_tests.tcl: runs that fail say so, and the fault harness judges bench faults by the
# failure they name. No real simulation: a stand-in ngspice (tests/cases/ngspice_stub/ngspice)
# first on PATH, stub benches (tests/cases/ngspice_stub/benches/) in a scratch source tree.
#   1. flow/sim.tcl on stub runs: a crash (exit 139), a non-zero exit, no output, a cut log,
#      an error line each fail naming their reason; a good run passes with its figure; a good
#      run whose assertion fails FAILs naming it and keeps its figures in its run folder only
#   2. flow/fault.tcl on bench faults of the stub bench, each a fault patch (tests/cases/
#      ngspice_stub/faults/circuit_*.patch): harmless (NOT caught, exit 1), the named assertion
#      fails (caught, exit 0), a crashed run (could not run, exit 2), another assertion fails
#      (NOT caught), a non-finite figure, a missing input, a patch that does not apply and a
#      patch editing a file outside blocks/ and char/ (could not run)
#   3. flow/layout/rc_report.tcl on runs written by hand: a passed run, one that failed only its
#      assertion (figures kept in its run folder), failed otherwise or left nothing; the CPU
#      seconds it reads from the shell's `times`
# Writes only build/tests/runner/. One line per check, "PASS  <name>" or "FAIL  <name>: <why>";
# last line 'N passed, N failed'; exit 1 on a failure.
#   tclsh tests/runner_tests.tcl
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join $::accu::root tests harness.tcl]

cd $::accu::root
set scratch [file join $::accu::build tests runner]
file delete -force $scratch
set cases [file join $::accu::root tests cases ngspice_stub]

# the stand-in ngspice, executable, alone in a folder put first on PATH
set bin [file join $scratch bin]
file mkdir $bin
file copy [file join $cases ngspice] [file join $bin ngspice]
file attributes [file join $bin ngspice] -permissions 0755
set path "$bin:$::env(PATH)"

# a scratch source tree: the stub benches as blocks/stub/, an empty char/
set src [file join $scratch src]
file mkdir [file join $src blocks stub] [file join $src char]
foreach tb [glob [file join $cases benches tb_*.spice]] { file copy $tb [file join $src blocks stub] }

# ---- 1. flow/sim.tcl on stub runs ----------------------------------------------------------
# bench, what the stand-in does, the figures it must write ("" = it must fail), the reasons a
# failure must name (each a substring of its .fail file)
set simcases {
    stub_crash  "(a) a MEAS line, 'Segmentation fault', exit 139"   {} {"exited with status 139" "Segmentation fault"}
    stub_exit1  "(b) everything and the end marker, exit 1"         {} {"exited with status 1"}
    stub_silent "(c) nothing, exit 0"                               {} {"log is empty"}
    stub_cut    "(d) the MEAS lines, no end marker, exit 0"         {} {"cut short"}
    stub_error  "an 'Error:' line, the MEAS lines, the end marker"  {} {"unknown subckt"}
    stub_good   "(e) the MEAS lines, the end marker, exit 0"        {x 1.5} {}
    stub_assert "(f) as (e), its assertion x <= 1 fails"             {} {"assert x <= 1 failed: x = 1.5"}
}
set build [file join $scratch build]
foreach {bench what figs reasons} $simcases {
    lassign [run env -u ACCU_VIEW PATH=$path ACCU_SRC=$src ACCU_BUILD=$build tclsh flow/sim.tcl $bench tt_27 short] rc out
    set mp [file join $build meas $bench tt_27.tsv]
    set fp [file rootname $mp].fail
    set failtext [expr {[file exists $fp] ? [::accu::slurp $fp] : ""}]
    if {$figs ne ""} {
        set got [expr {[file exists $mp] ? [::accu::read_meas $mp] : "no figures"}]
        set ok [expr {$rc == 0 && $failtext eq "" && $got eq $figs}]
        result $ok "sim.tcl: $what -> PASS with $figs" "exit $rc, figures '$got', failure '[string trim $failtext]': $out"
        continue
    }
    set miss [lmap r $reasons {expr {[string first $r $failtext] >= 0 ? [continue] : $r}}]
    set ok [expr {$rc == 1 && ![file exists $mp] && $failtext ne "" && ![llength $miss]}]
    set why "exit $rc, [expr {[file exists $mp] ? "figures written" : "no figures"}], failure '[string map {\n {; }} [string trim $failtext]]'"
    if {[llength $miss]} { append why ", not naming: [join $miss {, }]" }
    result $ok "sim.tcl: $what -> FAIL naming [join [lmap r $reasons {string cat ' $r '}] { and }]" $why
}

# the run folder keeps the figures of a run that ended well (figures.tsv), also when its
# assertion failed; a run that did not end well keeps none
foreach {bench what figs reasons} $simcases {
    set ff [file join $build sim $bench tt_27 figures.tsv]
    set want [expr {$bench in {stub_good stub_assert}}]
    set got [expr {[file exists $ff] ? [::accu::read_meas $ff] : ""}]
    result [expr {$want ? $got eq {x 1.5} : ![file exists $ff]}] \
        "sim.tcl: $what -> [expr {$want ? "figures.tsv in the run folder holds x 1.5" : "no figures.tsv in the run folder"}]" \
        "[expr {[file exists $ff] ? "figures.tsv holds '$got'" : "no figures.tsv"}]"
}

# ---- 2. flow/fault.tcl on bench faults of the stub bench --------------------------------------
# each case a fault patch (tests/cases/ngspice_stub/faults/circuit_<name>.patch, ACCU_FAULTS=
# that folder) whose header line '# outcome:' says what fault.tcl must report
source [file join $::accu::root flow fault.tcl]
set fdir [file join $cases faults]
set codes {caught 0 {NOT caught} 1 {could not run} 2}
set stubfaults [::accu::circuit_faults $fdir]
set want_names {bench_caught bench_crashed bench_harmless bench_nan bench_needs bench_not_applying bench_other_assert bench_outside}
set miss [lmap n $want_names {expr {[dict exists $stubfaults $n] ? [continue] : $n}}]
result [expr {![llength $miss]}] "fault.tcl -list: the [llength $want_names] stub fault patches of $fdir are listed" "missing: [join $miss {, }] (listed: [dict keys $stubfaults])"
dict for {name f} $stubfaults {
    if {![dict exists $f outcome] || [dict get $f outcome] ni [dict keys $codes]} {
        result 0 "fault.tcl: $name" "[dict get $f patch]: no '# outcome:' of [join [dict keys $codes] {, }] ([dict get $f why])"
        continue
    }
    set want [dict get $f outcome]
    set fb [file join $scratch faults $name]
    file delete -force $fb
    file mkdir $fb
    lassign [run env -u ACCU_SRC -u ACCU_VIEW PATH=$path ACCU_BUILD=$fb ACCU_FAULTS=$fdir ACCU_FAULT_ROOT=$src \
                 tclsh flow/fault.tcl $name] rc out
    set vf [file join $fb faults $name verdict]
    set verdict [expr {[file exists $vf] ? [string trim [::accu::slurp $vf]] : "no verdict file"}]
    set said [lsearch -inline -regexp [split $out \n] "^fault $name: (caught|NOT caught|could not run) \\("]
    set ok [expr {$verdict eq $want && $rc == [dict get $codes $want] && [string match "fault $name: $want (*" $said]}]
    result $ok "fault.tcl: $name ([dict get $f why]; expect [lrange [dict get $f expect] 3 end]) -> $want, exit [dict get $codes $want]" \
        "exit $rc, verdict '$verdict', said '$said'"
}

# ---- 3. flow/layout/rc_report.tcl: what it makes of a run (no run: files written by hand) ----
source [file join $::accu::root flow layout rc_report.tcl]
foreach {line want} {"0m1.250s 0m0.500s" 1.75  "1m2.000s 0m0.010s" 62.01} {
    set got [::rcrep::cpu_seconds $line]
    result [expr {abs($got - $want) < 1e-9}] "rc_report: times' children line '$line' -> $want CPU s" "got $got"
}
foreach line {"" "0m1.250s" "user 1.2 sys 0.3"} {
    set rc [catch {::rcrep::cpu_seconds $line} got]
    result $rc "rc_report: a times line '$line' without user and system times is an error" "it gave $got"
}
set keepb $::accu::build
set ::accu::build [file join $scratch rcrep]
file delete -force $::accu::build
# rcrun: a run of bench rc_b at tt_27 as sim.tcl leaves it: figures in build/meas (ok), a .fail text, figures.tsv in the run folder
proc rcrun {ok fail runfigs} {
    set mp [::accu::meas_path rc_b tt_27]
    set ff [file join [::accu::sim_dir rc_b tt_27] figures.tsv]
    file delete -force $mp [file rootname $mp].fail $ff
    if {$ok ne ""} { ::accu::write_meas $mp $ok }
    if {$fail ne ""} { ::accu::spit [file rootname $mp].fail $fail }
    if {$runfigs ne ""} { ::accu::write_meas $ff $runfigs }
    ::rcrep::outcome rc_b tt_27
}
set o [rcrun {tau 1e-10} "" {tau 1e-10}]
result [expr {[lindex $o 0] eq "ok" && [lindex $o 1] eq {tau 1e-10}}] "rc_report: a run that passed -> its build/meas figures" $o
set o [rcrun "" "assert tau <= 150e-12 failed: tau = 1.6e-10\n" {tau 1.6e-10}]
result [expr {[lindex $o 0] eq "assert" && [lindex $o 1] eq {tau 1.6e-10} && [string match "assert tau*" [lindex $o 2]]}] "rc_report: a run that failed only its assertion -> its run folder's figures, marked" $o
set o [rcrun "" "assert tau <= 150e-12 failed: tau = 1.6e-10\npost script ring_rc.tcl: stale extraction\n" {tau 1.6e-10}]
result [expr {[lindex $o 0] eq "fail" && [lindex $o 1] eq {}}] "rc_report: an assertion and another failure -> no figures" $o
set o [rcrun "" "assert tau <= 150e-12 failed: tau = 1.6e-10\n" ""]
result [expr {[lindex $o 0] eq "fail"}] "rc_report: a failed assertion without the run folder's figures -> no figures" $o
set o [rcrun "" "" ""]
result [expr {[lindex $o 0] eq "fail" && [lindex $o 2] eq "no figures written"}] "rc_report: no files at all -> no figures" $o
set outs [dict create {rc_b tt_27} {assert {tau 1.6e-10} why} {rc_c tt_27} {ok {x 1} ""} {rc_d tt_27} {fail {} why}]
lassign [::rcrep::cell $outs rc_b tt_27 tau 1e-12] txt x
result [expr {$txt eq "160 (tb_rc_b, its assertion FAILS)" && $x == 160}] "rc_report: a figure of an assertion-failed run names its bench and the failure" $txt
lassign [::rcrep::cell $outs rc_c tt_27 tau 1e-12] txt x
result [expr {[string match "- (tb_rc_c*" $txt] && $x eq ""}] "rc_report: a figure missing from a run -> '-'" $txt
lassign [::rcrep::cell $outs rc_d tt_27 x 1] txt x
result [expr {[string match "- (tb_rc_d*" $txt] && $x eq ""}] "rc_report: a failed run -> '-'" $txt
set ::accu::build $keepb

summary
