# dll_lock.tcl: post script of tb_dll_lock (sourced by flow/sim.tcl).
# Phase error per reference cycle from the path edges the deck wrote (dll_edges.txt):
# lock time, settled offset and dither at the phase detector.

# rising: times where column col of rows crosses level upward (linear interpolation)
proc ::post::rising {rows col level} {
    set out {}
    set prev {}
    foreach r $rows {
        set t [lindex $r 0]; set v [lindex $r $col]
        if {$prev ne "" && [lindex $prev 1] < $level && $v >= $level} {
            lassign $prev t0 v0
            lappend out [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
        }
        set prev [list $t $v]
    }
    return $out
}

# errors: {t_a e} per cycle, e = t_b - t_a for the pb edge nearest each pa edge
# (within 5 ns; a cycle without a pb edge gets e = 5 ns, far outside any lock band)
proc ::post::errors {ta tb} {
    set out {}
    foreach a $ta {
        set e 5e-9
        foreach b $tb { if {abs($b - $a) < abs($e)} { set e [expr {$b - $a}] } }
        lappend out [list $a $e]
    }
    return $out
}

# figures: lock time, phase-detector offset, dither and locked (1 when the lock criterion was met)
proc ::post::figures {log figs dir} {
    set tau [dict get $figs tau_ref]
    set lsb [expr {$tau / 16.0}]
    set vh [expr {[dict get $figs vdd_half_meas]}]
    set rows {}
    set f [open [file join $dir dll_edges.txt]]
    while {[gets $f line] >= 0} {
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] >= 4} { lappend rows [list [lindex $v 0] [lindex $v 1] [lindex $v 3]] }
    }
    close $f
    set cyc [errors [rising $rows 1 $vh] [rising $rows 2 $vh]]
    if {[llength $cyc] < 12} { error "only [llength $cyc] reference cycles in the run" }
    # settled: the mean and spread of the last 8 cycles. Locked from the first cycle after
    # which the error stays within 0.5 LSB of that settled value, provided the settled
    # value itself is within 2 LSB of zero (the arbiter's own offset under mismatch is a few
    # ps; a loop that ran to a rail settles too, far away) and all 8 settled cycles are inside
    # that band.
    set last [lrange $cyc end-7 end]
    set es [lmap c $last {lindex $c 1}]
    set eoff [expr {([tcl::mathop::+ {*}$es]) / [llength $es]}]
    set dither [expr {([tcl::mathfunc::max {*}$es] - [tcl::mathfunc::min {*}$es]) / 2.0 / $lsb}]
    set tlock Inf
    for {set i [expr {[llength $cyc] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $cyc $i 1] - $eoff) > 0.5 * $lsb} break
        set tlock [expr {[lindex $cyc $i 0] - [dict get $figs t_release]}]
    }
    if {$i > [llength $cyc] - 9 || abs($eoff) > 2 * $lsb} { set tlock Inf }
    set rep "# cycle\tt_a (s)\te = t_b - t_a (s)\n"
    set n 0
    foreach c $cyc { append rep "[incr n]\t[lindex $c 0]\t[lindex $c 1]\n" }
    ::accu::spit [file join $dir phase_error.tsv] $rep
    return [dict create t_lock $tlock pd_offset $eoff dither_lsb $dither locked [expr {[::accu::is_number $tlock] ? 1 : 0}]]
}
