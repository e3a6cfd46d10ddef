#!/usr/bin/env tclsh
# layout_tests.tcl: sign-off tests of the hand-drawn Magic leaves (flow/layout/leaves.tcl).
#   for every leaf: Magic full DRC == 0, KLayout DRC (feol, beol, offgrid) == 0, extraction
#   produced (LVS, C and R+C netlists), LVS clean (unique match, pins, sizes)
#   then a tiling check (leaves abutted, a second row flipped onto the shared vdd rail,
#   Magic full DRC == 0) and the planted faults of flow/layout/faults.tcl, each of which
#   must be caught.
# One line per check: "PASS  <name>" or "FAIL  <name>: <why>"; last line "N passed, N failed";
# exit 1 on any failure. Leaves run four at a time (env LAYOUT_JOBS; flow/layout/check_leaf.tcl).
#   tclsh tests/layout_tests.tcl ?leaf ...?
source [file join [file dirname [info script]] .. flow layout common.tcl]

set ::pass 0
set ::fail 0

# result: count one check and print its line
proc result {ok name {why ""}} {
    if {$ok} { incr ::pass; puts "PASS  $name" } else {
        incr ::fail
        puts "FAIL  $name[expr {$why ne "" ? ": $why" : ""}]"
    }
    flush stdout
}

set t0 [clock seconds]
set leaves [expr {[llength $argv] ? $argv : [::lay::names]}]

# run the per-leaf checks, LAYOUT_JOBS (4) leaves at a time (pipes; each leaf's lines kept in order)
set jobs [expr {[info exists ::env(LAYOUT_JOBS)] ? $::env(LAYOUT_JOBS) : 4}]
set script [file join $::lay::dir check_leaf.tcl]
array set out {}
set ::running 0
proc start {leaf} {
    set fh [open [list | tclsh $::script $leaf 2>@1] r]
    fconfigure $fh -blocking 0
    set ::out($leaf) ""
    fileevent $fh readable [list collect $leaf $fh]
    incr ::running
}
proc collect {leaf fh} {
    append ::out($leaf) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        incr ::running -1
        set ::tick 1
    }
}
set queue $leaves
while {[llength $queue] || $::running} {
    while {[llength $queue] && $::running < $jobs} {
        start [lindex $queue 0]; set queue [lrange $queue 1 end]
    }
    vwait ::tick
}
# report in leaf order
foreach leaf $leaves {
    set lines [split [string trim $out($leaf)] \n]
    set seen 0
    foreach l $lines {
        if {[regexp {^(PASS|FAIL)  (.*)$} $l -> st rest]} {
            incr seen
            if {$st eq "PASS"} { result 1 $rest } else {
                regexp {^([^:]*): (.*)$} $rest -> n w
                result 0 $n $w
            }
        }
    }
    if {!$seen} { result 0 "leaf $leaf" "no result ([join [lrange $lines end-3 end] { }])" }
}

# tiling: leaves abutted in a row, and a row flipped onto the shared vdd rail
if {[catch {::lay::tile_drc {ring_cell inv nand2 tgate nor2 ring_cell vcdl_cell vcdl_slice dll_bias dll_ro_inv dll_dly} \
                            {inv_x4 fine_latch inv_x16 phase_flop cnt_flop inv_x64 dll_pd start_conv}} r]} {
    result 0 "drc/magic tiled leaves == 0" $r
} else {
    lassign $r n why
    result [expr {$n == 0}] "drc/magic tiled leaves == 0" "$n errors: [join $why {; }]"
}

# planted faults
source [file join $::lay::dir faults.tcl]
foreach f $::lay::fault::names {
    if {[catch {::lay::fault::check $f} r]} {
        result 0 "fault $f caught" $r
    } else {
        result [lindex $r 0] "fault $f caught" [lindex $r 1]
    }
}

puts "# layout tests took [expr {[clock seconds] - $t0}] s"
puts "$::pass passed, $::fail failed"
exit [expr {$::fail ? 1 : 0}]
