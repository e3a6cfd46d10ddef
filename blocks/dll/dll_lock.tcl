# dll_lock.tcl: post script of tb_dll_lock (sourced by flow/sim.tcl).
# Phase error per reference cycle from the path edges the deck wrote (dll_edges.txt),
# lock time, settled offset and dither at the phase detector, the error conversions leave
# on the next DLL edges; the fine line's delay
# against its number of load caps (DCELL lines) and the residual of 16 tau_c against tau.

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

# figures: lock time, phase-detector offset and dither, tau_c, linearity, residual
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
    set all [errors [rising $rows 1 $vh] [rising $rows 2 $vh]]
    # the loop on its own: the cycles before the first conversion; after it, the largest
    # error a conversion's kick leaves on the next DLL edges
    set tf [dict get $figs t_fire]
    set cyc {}; set after {}
    foreach c $all { if {[lindex $c 0] < $tf} { lappend cyc $c } else { lappend after [expr {abs([lindex $c 1])}] } }
    if {[llength $cyc] < 12} { error "only [llength $cyc] reference cycles before the conversions" }
    if {[llength $after] < 2} { error "only [llength $after] reference cycles after the first conversion" }
    set conv [expr {[tcl::mathfunc::max {*}$after] / $lsb}]
    # settled: the last 8 cycles; locked from the first cycle after which |e| <= 1 LSB
    set last [lrange $cyc end-7 end]
    set es [lmap c $last {lindex $c 1}]
    set eoff [expr {([tcl::mathop::+ {*}$es]) / [llength $es]}]
    set dither [expr {([tcl::mathfunc::max {*}$es] - [tcl::mathfunc::min {*}$es]) / 2.0 / $lsb}]
    set tlock Inf
    for {set i [expr {[llength $cyc] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $cyc $i 1]) > $lsb} break
        set tlock [expr {[lindex $cyc $i 0] - [dict get $figs t_release]}]
    }
    if {$i == [llength $cyc] - 1} { set tlock Inf }
    set rep "# cycle\tt_a (s)\te = t_b - t_a (s)\n"
    set n 0
    foreach c $all { append rep "[incr n]\t[lindex $c 0]\t[lindex $c 1]\n" }
    ::accu::spit [file join $dir phase_error.tsv] $rep
    # fine line: d_n against n
    # (each cell's delay averaged over the four conversions)
    set sum [dict create]
    foreach line [split $log \n] {
        if {[regexp {^"?DCELL\s+(\d+)\s+(\d+)\s+(\S+?)"?$} [string trim $line] -> c k d]} { dict lappend sum $c $d }
    }
    set ns [lsort -integer [dict keys $sum]]
    if {[llength $ns] != 16} { error "[llength $ns] cells in the log, 16 expected" }
    set ds {}
    foreach n $ns {
        set v [dict get $sum $n]
        if {[llength $v] != 4} { error "cell $n: [llength $v] conversions, 4 expected" }
        lappend ds [expr {[tcl::mathop::+ {*}$v] / 4.0}]
    }
    # tau_c from the end points (what sets the line's span, and so the wrap bin
    # tau - (d_16 - d_1)); linearity against the end-point line, in LSB
    set tauc [expr {([lindex $ds end] - [lindex $ds 0]) / 15.0}]
    set d0 [expr {[lindex $ds 0] - $tauc}]
    set lin 0
    foreach n $ns d $ds { set lin [expr {max($lin, abs($d - ($d0 + $tauc * $n)))}] }
    set rep "# caps\tdelay (s)\tend-point line (s)\n"
    foreach n $ns d $ds { append rep "$n\t$d\t[expr {$d0 + $tauc * $n}]\n" }
    ::accu::spit [file join $dir delay_vs_caps.tsv] $rep
    return [dict create t_lock $tlock pd_offset $eoff dither_lsb $dither conv_err_lsb $conv tauc $tauc \
                lin_lsb [expr {$lin / $lsb}] residual_lsb [expr {abs(16 * $tauc - $tau) / $lsb}]]
}
