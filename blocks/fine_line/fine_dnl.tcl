# fine_dnl.tcl: post script of tb_fine_dnl (sourced by flow/sim.tcl).
# The behavioural code-density loop of the fine stage, fed only by the measured per-cell
# delays d_n and latch offsets off_n of each draw (DRAW lines).

# density: {dnl_max inl_max} of one draw, thresholds r (16 values) over one coarse tau
proc ::post::density {r tau} {
    set k [llength $r]
    set n 6400
    set r1 [lindex $r 0]
    set hist [lrepeat $k 0]
    for {set s 0} {$s < $n} {incr s} {
        set x [expr {$r1 + ($s + 0.5) * $tau / $n}]
        # ones-count of the thermometer (bubble-tolerant); all k ones = the last bin
        set ones 0
        foreach t $r { if {$t <= $x} { incr ones } }
        lset hist [expr {$ones - 1}] [expr {[lindex $hist [expr {$ones - 1}]] + 1}]
    }
    set avg [expr {double($n) / $k}]
    set dmax 0; set imax 0; set inl 0
    foreach h $hist {
        set dnl [expr {$h / $avg - 1}]
        set inl [expr {$inl + $dnl}]
        set dmax [expr {max($dmax, abs($dnl))}]
        set imax [expr {max($imax, abs($inl))}]
    }
    return [list $dmax $imax $hist]
}

# figures: worst DNL/INL over the draws, and tau_c statistics of the first draw
proc ::post::figures {log figs dir} {
    set tau [dict get $figs tau_ref]
    set dw 0; set iw 0; set nd 0
    set rows "# draw\tdnl_max\tinl_max\thistogram\n"
    foreach line [split $log \n] {
        if {![regexp {^"?DRAW\s+(\S+)\s+([^"]*)"?$} [string trim $line] -> j rest]} continue
        set v $rest
        if {[llength $v] != 32} { error "DRAW $j has [llength $v] numbers, 32 expected" }
        set d [lrange $v 0 15]
        set off [lrange $v 16 31]
        set r [lmap a $d b $off {expr {$a - $b}}]
        lassign [density $r $tau] dm im hist
        set dw [expr {max($dw, $dm)}]
        set iw [expr {max($iw, $im)}]
        if {$nd == 0} {
            set steps [lmap a [lrange $d 1 end] b [lrange $d 0 end-1] {expr {$a - $b}}]
            set tmin [tcl::mathfunc::min {*}$steps]
            set tmax [tcl::mathfunc::max {*}$steps]
            set tmean [expr {([lindex $d end] - [lindex $d 0]) / 15.0}]
        }
        append rows "[expr {round($j)}]\t[format %.3f $dm]\t[format %.3f $im]\t$hist\n"
        incr nd
    }
    if {$nd == 0} { error "no DRAW lines in the log" }
    ::accu::spit [file join $dir density.tsv] $rows
    return [dict create dnl_max $dw inl_max $iw tauc_mean $tmean tauc_min $tmin tauc_max $tmax]
}
