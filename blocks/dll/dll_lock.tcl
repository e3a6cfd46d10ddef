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

# lock_figures: dict t_lock pd_offset dither_lsb locked of the cycles cyc ({t_a e} each),
# fine LSB lsb (s), the loop's release time t_release (s).
# Settled: the mean (pd_offset) and spread (dither_lsb, half of max - min in LSB) of the
# last 8 cycles. Locked from the first cycle after which the error stays within 0.5 LSB of
# that settled value (scanned backward from the last cycle), provided the settled value
# itself is within 2 LSB of zero (the arbiter's own offset under mismatch is a few ps; a
# loop that ran to a rail settles too, far away) and all 8 settled cycles are inside that
# band; t_lock is Inf and locked 0 otherwise.
proc ::post::lock_figures {cyc lsb t_release} {
    if {[llength $cyc] < 12} { error "only [llength $cyc] reference cycles in the run" }
    set last [lrange $cyc end-7 end]
    set es [lmap c $last {lindex $c 1}]
    set eoff [expr {([tcl::mathop::+ {*}$es]) / [llength $es]}]
    set dither [expr {([tcl::mathfunc::max {*}$es] - [tcl::mathfunc::min {*}$es]) / 2.0 / $lsb}]
    set tlock Inf
    for {set i [expr {[llength $cyc] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $cyc $i 1] - $eoff) > 0.5 * $lsb} break
        set tlock [expr {[lindex $cyc $i 0] - $t_release}]
    }
    if {$i > [llength $cyc] - 9 || abs($eoff) > 2 * $lsb} { set tlock Inf }
    set locked [expr {$tlock eq "Inf" ? 0 : 1}]
    return [dict create t_lock $tlock pd_offset $eoff dither_lsb $dither locked $locked]
}

# window_after_lock: error when a locked loop (t_lock finite) locked, at t_release + t_lock,
# later than margin before the averaging window's start tw0 (tw1 its end); nothing when
# the loop did not lock (the assertion on locked reports that)
proc ::post::window_after_lock {t_lock t_release tw0 tw1 margin} {
    if {$t_lock eq "Inf"} return
    set tl [expr {$t_release + $t_lock}]
    if {$tl + $margin > $tw0} {
        error "the loop locked at [format %.4f [expr {$tl * 1e6}]] us (t_lock [format %.4f [expr {$t_lock * 1e6}]] us after the release), less than the [format %.3f [expr {$margin * 1e6}]] us margin before the window vctrl_lock and i_dll average over ([format %.3f [expr {$tw0 * 1e6}]]..[format %.3f [expr {$tw1 * 1e6}]] us): not locked through it"
    }
}

# figures: lock time, phase-detector offset and dither, locked (1 when the loop met its
# lock criterion, t_lock finite; 0 otherwise)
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
    set out [lock_figures $cyc $lsb [dict get $figs t_release]]
    if {![regexp -line {^"?WINDOW\s+(\S+)\s+(\S+)\s+(\S+?)"?\s*$} $log -> tw0 tw1 twm]} { error "no WINDOW line in the log" }
    foreach v [list $tw0 $tw1 $twm] { if {![::accu::is_number $v]} { error "WINDOW line: '$v' is not a finite number" } }
    window_after_lock [dict get $out t_lock] [dict get $figs t_release] $tw0 $tw1 $twm
    set rep "# cycle\tt_a (s)\te = t_b - t_a (s)\n"
    set n 0
    foreach c $cyc { append rep "[incr n]\t[lindex $c 0]\t[lindex $c 1]\n" }
    ::accu::spit [file join $dir phase_error.tsv] $rep
    return $out
}
