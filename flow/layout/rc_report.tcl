#!/usr/bin/env tclsh
# rc_report.tcl: the R+C extraction (flattened, extresist) of the ring cell and the VCDL cell
# beside their C extraction and schematic, as information (C is the held view: tb_ring_pex and
# tb_vcdl_pex in CI). Per corner it runs, through flow/sim.tcl (short form, RC_JOBS runs at a
# time, default 3):
#   ring_tau  the 8-cell ring of the schematic cell          tau, i_ring
#   ring_pex  the same ring of the C extraction              tau, i_ring
#   ring_rc   the same ring of the R+C extraction            tau, i_ring
#   vcdl_pex  tau_c per unit cap, schematic and C cell       tauc_sch, tauc_ext
#   vcdl_rc   tau_c per unit cap, schematic and R+C cell     tauc_sch, tauc_ext
# times each run (wall seconds, and CPU seconds of the run and its ngspice from the shell's
# `times`) and writes build/report/rc_extraction.md: the figures schematic / C / R+C per
# corner, each naming its bench, and the runs with their verdicts and seconds. A run that
# failed only its own assertions (tb_ring_pex holds tau <= 150 ps) still gives its figures
# (its run folder's figures.tsv), marked so; a run with no figures leaves a '-' and the report
# exits 1. Needs both leaves' C and R+C extractions: `make rc-report` makes them first.
#   tclsh flow/layout/rc_report.tcl ?corner ...?        (default tt_27 ss_125)
source [file join [file dirname [info script]] .. lib common.tcl]
namespace eval ::rcrep {}

set ::rcrep::benches {ring_tau ring_pex ring_rc vcdl_pex vcdl_rc}
# the table: label, unit, SI scale, then per view {bench figure}
set ::rcrep::rows {
    {ring tau}                     ps 1e-12 {ring_tau tau}      {ring_pex tau}      {ring_rc tau}
    {ring current}                 mA 1e-3  {ring_tau i_ring}   {ring_pex i_ring}   {ring_rc i_ring}
    {VCDL tau_c per unit cap}      ps 1e-12 {vcdl_pex tauc_sch} {vcdl_pex tauc_ext} {vcdl_rc tauc_ext}
}

# cpu_seconds: user + system seconds of the children line of sh's `times` output ("XmY.YYYs XmY.YYYs")
proc ::rcrep::cpu_seconds {line} {
    set s 0.0
    set n 0
    foreach {- m x} [regexp -all -inline {(\d+)m([0-9.]+)s} $line] { set s [expr {$s + 60 * $m + $x}]; incr n }
    if {$n != 2} { error "no user and system times in '$line'" }
    return $s
}

# start: launch one run (sim.tcl then the shell's times) in the background; its output is
# collected by done
proc ::rcrep::start {bench corner} {
    set cmd "tclsh flow/sim.tcl $bench $corner short 2>&1; rc=\$?; echo RCTIMES; times; exit \$rc"
    set ch [open [list |sh -c $cmd] r]
    fconfigure $ch -blocking 0
    set ::rcrep::out($ch) ""
    set ::rcrep::t0($ch) [clock milliseconds]
    fileevent $ch readable [list ::rcrep::done $ch $bench $corner]
}

# done: read a run's output; at its end record {rc wall cpu output} and start the next run
proc ::rcrep::done {ch bench corner} {
    append ::rcrep::out($ch) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [expr {[catch {close $ch}] ? 1 : 0}]
    set wall [expr {([clock milliseconds] - $::rcrep::t0($ch)) / 1000.0}]
    set text $::rcrep::out($ch)
    set cpu ""
    set i [string first RCTIMES $text]
    if {$i >= 0} {
        set tl [split [string trim [string range $text [expr {$i + 7}] end]] \n]
        catch { set cpu [cpu_seconds [lindex $tl 1]] }
        set text [string range $text 0 [expr {$i - 1}]]
    }
    dict set ::rcrep::result [list $bench $corner] [list $rc $wall $cpu $text]
    puts "  $bench @ $corner: exit $rc, [format %.1f $wall] s wall, [expr {$cpu eq "" ? "?" : [format %.1f $cpu]}] s CPU"
    flush stdout
    incr ::rcrep::live -1
    next
}

# next: start queued runs up to the job count; when nothing runs and nothing waits, wake run_all
proc ::rcrep::next {} {
    while {$::rcrep::live < $::rcrep::jobs && [llength $::rcrep::queue]} {
        set ::rcrep::queue [lassign $::rcrep::queue job]
        incr ::rcrep::live
        start {*}$job
    }
    if {$::rcrep::live == 0} { set ::rcrep::all_done 1 }
}

# run_all: every {bench corner} job, jobs at a time; returns dict {bench corner} -> {rc wall cpu output}
proc ::rcrep::run_all {runs jobs} {
    set ::rcrep::result [dict create]
    set ::rcrep::queue $runs
    set ::rcrep::jobs $jobs
    set ::rcrep::live 0
    set ::rcrep::all_done 0
    next
    if {!$::rcrep::all_done} { vwait ::rcrep::all_done }
    return $::rcrep::result
}

# outcome: {verdict figures why} of one run: ok (passed, build/meas figures), assert (failed
# only its assertions: the run folder's figures), fail (no figures)
proc ::rcrep::outcome {bench corner} {
    set mp [::accu::meas_path $bench $corner]
    set fp [file rootname $mp].fail
    set ff [file join [::accu::sim_dir $bench $corner] figures.tsv]
    if {[file exists $mp] && ![file exists $fp]} { return [list ok [::accu::read_meas $mp] ""] }
    set why [expr {[file exists $fp] ? [string map {\n {; }} [string trim [::accu::slurp $fp]]] : "no figures written"}]
    set msgs [expr {[file exists $fp] ? [split [string trim [::accu::slurp $fp]] \n] : {}}]
    set asserts [expr {[llength $msgs] && [llength [lsearch -all -inline -not -glob $msgs "assert *"]] == 0}]
    if {$asserts && [file exists $ff]} { return [list assert [::accu::read_meas $ff] $why] }
    return [list fail {} $why]
}

# git_head: the commit the run is on (short hash, "+ uncommitted changes" when the tree differs), or "unknown"
proc ::rcrep::git_head {} {
    if {[catch {exec git -C $::accu::root rev-parse --short HEAD} h]} { return unknown }
    if {![catch {exec git -C $::accu::root status --porcelain --untracked-files=no} st] && [string trim $st] ne ""} {
        append h " + uncommitted changes"
    }
    return $h
}

# cell: a table cell for one figure: value in unit, its bench, a mark for a failed assertion
proc ::rcrep::cell {outcomes bench corner fig scale} {
    lassign [dict get $outcomes [list $bench $corner]] v figs why
    if {$v eq "fail" || ![dict exists $figs $fig] || ![::accu::is_number [dict get $figs $fig]]} { return [list "- (tb_$bench: no figure)" ""] }
    set x [expr {[dict get $figs $fig] / $scale}]
    return [list "[format %.4g $x] (tb_$bench[expr {$v eq "assert" ? ", its assertion FAILS" : ""}])" $x]
}

# report: the markdown text of the report
proc ::rcrep::report {corners results outcomes head} {
    set t "# R+C extraction beside C and schematic (information, not a gate)\n\n"
    append t "Made by `make rc-report` (flow/layout/rc_report.tcl) on commit $head, [clock format [clock seconds] -format %Y-%m-%d]: "
    append t "both leaves extracted by `tclsh flow/layout/magic_ext.tcl <leaf>` (C: `ext2spice cthresh 0`; R+C: flattened, "
    append t "`extresist`, ::lay::ext_text), then each bench by `tclsh flow/sim.tcl <bench> <corner> short`. "
    append t "C is the held view (tb_ring_pex, tb_vcdl_pex at tt_27 in CI); the R+C figures are information. "
    append t "Magic's extresist adds 220-250 ohm at each source/drain terminal: its R+C is an upper bound.\n\n"
    append t "| figure | corner | schematic | C | R+C | R+C vs C |\n|---|---|---|---|---|---|\n"
    foreach {label unit scale sch c rc} $::rcrep::rows {
        foreach corner $corners {
            set vals {}
            set cells {}
            foreach bf [list $sch $c $rc] {
                lassign [cell $outcomes [lindex $bf 0] $corner [lindex $bf 1] $scale] txt x
                lappend cells $txt
                lappend vals $x
            }
            lassign $vals - vc vrc
            set d [expr {$vc ne "" && $vrc ne "" && $vc != 0 ? [format %+.1f%% [expr {100.0 * ($vrc / $vc - 1)}]] : "-"}]
            append t "| $label ($unit) | $corner | [join $cells { | }] | $d |\n"
        }
    }
    append t "\nViews: schematic = the written netlist (blocks/ring_cell/ring_cell.spice, blocks/vcdl_cell/vcdl_cell.spice); "
    append t "C = build/layout/<leaf>/<leaf>.c.spice; R+C = build/layout/<leaf>/<leaf>.rc.spice. "
    append t "The VCDL schematic figure is tb_vcdl_pex's schematic cell (tb_vcdl_rc runs the same schematic cell in its deck). "
    append t "The ring figures are tb_ring_tau's body (blocks/ring_cell/ring8_bench.spice) on each view, tau the mean of the 16 phase delays over the steady laps, "
    append t "i_ring the average supply current of the ring; tau_c = (delay with 17 unit caps - delay with 1) / 16 at Vbias = 1.2 V.\n\n"
    append t "## Runs\n\n| bench | corner | view | verdict | wall s | CPU s | netlist |\n|---|---|---|---|---|---|---|\n"
    set views {ring_tau schematic ring_pex C ring_rc R+C vcdl_pex "schematic + C" vcdl_rc "schematic + R+C"}
    set tot [dict create]
    foreach corner $corners {
        foreach b $::rcrep::benches {
            lassign [dict get $results [list $b $corner]] rc wall cpu
            lassign [dict get $outcomes [list $b $corner]] v figs why
            set verdict [dict get {ok PASS assert "FAIL (assertion; figures kept)" fail FAIL} $v]
            if {$why ne ""} { append verdict ": [string range $why 0 160]" }
            set net "-"
            if {[dict exists $figs pex_caps]} {
                set net "[dict get $figs pex_caps] C"
                if {[dict exists $figs pex_res]} { append net ", [dict get $figs pex_res] R" }
            }
            set view [dict get $views $b]
            append t "| tb_$b | $corner | $view | $verdict | [format %.1f $wall] | [expr {$cpu eq "" ? "?" : [format %.1f $cpu]}] | $net |\n"
            set k [expr {[string match *_rc $b] ? "R+C" : "schematic and C"}]
            if {$cpu ne ""} { dict set tot $k [expr {([dict exists $tot $k] ? [dict get $tot $k] : 0) + $cpu}] }
        }
    }
    append t "\nCPU seconds (user + system of sim.tcl and its ngspice, one thread): "
    append t [join [lmap {k v} $tot {string cat "$k runs [format %.1f $v] s"}] ", "]
    append t ". Wall seconds with up to $::rcrep::jobs runs at a time.\n"
    return $t
}

if {[info script] eq $::argv0} {
    set corners [expr {[llength $argv] ? $argv : {tt_27 ss_125}}]
    foreach c $corners { if {[catch {::accu::corner $c} e]} { ::accu::die $e } }
    set jobs [expr {[info exists ::env(RC_JOBS)] && [string is integer -strict $::env(RC_JOBS)] && $::env(RC_JOBS) > 0 ? $::env(RC_JOBS) : 3}]
    cd $::accu::root
    set head [::rcrep::git_head]
    # the R+C ring runs are the long ones: they go first
    set runs {}
    foreach b {ring_rc ring_pex ring_tau vcdl_rc vcdl_pex} { foreach c $corners { lappend runs [list $b $c] } }
    puts "rc-report: [llength $runs] runs, $jobs at a time"
    set results [::rcrep::run_all $runs $jobs]
    set outcomes [dict create]
    set bad 0
    foreach r $runs {
        set o [::rcrep::outcome {*}$r]
        dict set outcomes $r $o
        if {[lindex $o 0] eq "fail"} { incr bad; puts stderr "FAIL [lindex $r 0] @ [lindex $r 1]: [lindex $o 2]" }
    }
    set md [::rcrep::report $corners $results $outcomes $head]
    set p [file join $::accu::build report rc_extraction.md]
    ::accu::spit $p $md
    puts -nonewline $md
    puts "report -> $p"
    exit [expr {$bad > 0}]
}
