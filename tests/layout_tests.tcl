#!/usr/bin/env tclsh
# layout_tests.tcl: sign-off tests of the hand-drawn Magic leaves (flow/layout/leaves.tcl).
#   for every leaf: Magic full DRC == 0, KLayout DRC (feol, beol, offgrid) == 0, extraction
#   produced (LVS, C and R+C netlists), ports in subckt order, LVS clean (unique match, pins,
#   sizes); then a tiling check (leaves abutted, a second row flipped onto the shared vdd
#   rail, Magic full DRC == 0) and every planted layout fault (tests/faults/layout_*.patch,
#   applied to a copy by flow/layout/faults.tcl): each must be caught by the check its patch
#   names, and a case exactly at a rule (its first line says so) must pass both decks.
# One line per check: "PASS  <name>" or "FAIL  <name>: <why>"; last line "N passed, N failed";
# exit 1 on any failure.
# The work runs as LAYOUT_JOBS (env, default 4) processes at a time: the leaves in groups of
# about equal size (flow/layout/check_leaf.tcl: one KLayout process per group), the tiling
# check (flow/layout/tile.tcl) and each fault (flow/layout/faults.tcl <fault>); the lines are
# reported in the fixed order leaves, tiling, faults.
#   tclsh tests/layout_tests.tcl ?leaf ...?      (leaves given: only their checks)
source [file join [file dirname [info script]] .. flow layout common.tcl]
source [file join $::lay::dir faults.tcl]

source [file join $::accu::root tests harness.tcl]

set t0 [clock seconds]
set all [expr {![llength $argv]}]
set leaves [expr {$all ? [::lay::names] : $argv}]
foreach l $leaves { ::lay::get $l mag }
set jobs [expr {[info exists ::env(LAYOUT_JOBS)] ? max(1, $::env(LAYOUT_JOBS)) : 4}]

# leaf groups: 2 per job slot, filled largest leaf first (size of its .mag and subcells')
set ngroup [expr {min([llength $leaves], 2*$jobs)}]
proc cost {leaf} {
    set c [file size [::lay::get $leaf mag]]
    foreach s [::lay::allsubs $leaf] { incr c [file size [::lay::get $s mag]] }
    return $c
}
set bycost [lsort -integer -decreasing -index 1 [lmap l $leaves {list $l [cost $l]}]]
for {set g 0} {$g < $ngroup} {incr g} { set grp($g) {}; set load($g) 0 }
foreach lc $bycost {
    lassign $lc l c
    set best 0
    for {set g 1} {$g < $ngroup} {incr g} { if {$load($g) < $load($best)} { set best $g } }
    lappend grp($best) $l; incr load($best) $c
}
# the queue: leaf groups, then the tiling check and the faults
set queue {}
for {set g 0} {$g < $ngroup} {incr g} {
    lappend queue [list leaves [list tclsh [file join $::lay::dir check_leaf.tcl] {*}$grp($g)]]
}
set faults [::lay::fault::names]
if {$all} {
    lappend queue [list tile [list tclsh [file join $::lay::dir tile.tcl]]]
    if {![llength $faults]} { result 0 "layout faults" "no tests/faults/layout_*.patch" }
    foreach f $faults {
        lappend queue [list "fault $f" [list tclsh [file join $::lay::dir faults.tcl] $f]]
    }
}

# run the queue, $jobs processes at a time (pipes); each job's output kept whole
array set out {}
set ::running 0
proc start {id cmd} {
    set fh [open [list | {*}$cmd 2>@1] r]
    fconfigure $fh -blocking 0
    set ::out($id) ""
    fileevent $fh readable [list collect $id $fh]
    incr ::running
}
proc collect {id fh} {
    append ::out($id) [read $fh]
    if {[eof $fh]} {
        fconfigure $fh -blocking 1
        catch {close $fh}
        incr ::running -1
        set ::tick 1
    }
}
set i 0
while {[llength $queue] || $::running} {
    while {[llength $queue] && $::running < $jobs} {
        lassign [lindex $queue 0] kind cmd
        start $i:$kind $cmd
        set queue [lrange $queue 1 end]
        incr i
    }
    vwait ::tick
}

# sort the lines: per leaf (after "LEAF <leaf>"), tiling, faults
array set lines {}
foreach id [array names out] {
    set kind [join [lrange [split $id :] 1 end] :]
    set cur $kind
    foreach l [split $out($id) \n] {
        if {[regexp {^LEAF (\S+)$} $l -> leaf]} { set cur $leaf; continue }
        if {[regexp {^(PASS|FAIL)  } $l]} { lappend lines($cur) $l }
    }
    if {$kind ne "leaves" && ![info exists lines($kind)]} {
        set lines($kind) [list "FAIL  $kind: no result ([string range [string trim $out($id)] end-300 end])"]
    }
}
# one result per line (a PASS line's detail after ": " is dropped, as is "not" of a fault)
proc report {l} {
    regexp {^(PASS|FAIL)  (.*)$} $l -> st rest
    set name $rest; set why ""
    regexp {^([^:]*): (.*)$} $rest -> name why
    regsub { not caught$} $name { caught} name
    result [expr {$st eq "PASS"}] $name $why
}
foreach leaf $leaves {
    if {![info exists lines($leaf)] || ![llength $lines($leaf)]} {
        result 0 "leaf $leaf" "no result"
        continue
    }
    foreach l $lines($leaf) { report $l }
}
if {$all} {
    foreach l $lines(tile) { report $l }
    foreach f $faults { foreach l $lines(fault $f) { report $l } }
}

puts "# layout tests took [expr {[clock seconds] - $t0}] s ($jobs jobs)"
summary
