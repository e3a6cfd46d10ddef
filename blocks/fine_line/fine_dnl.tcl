# fine_dnl.tcl: post script of tb_fine_dnl (sourced by flow/sim.tcl).
# The behavioural code-density loop of the fine stage, fed only by the measured per-cell
# delays d_n of each draw (DRAW lines), the latch offsets off_n of the same draw
# (tb_latch_bank's figures) and the DLL lock point (LOCK lines).
source [file join $::accu::root flow lib decode.tcl]

# density: {dnl_max inl_max} of one draw, thresholds r (16 values) over one coarse tau
proc ::post::density {r tau} {
    set k [llength $r]
    set n 6400
    set r1 [lindex $r 0]
    set hist [lrepeat $k 0]
    for {set s 0} {$s < $n} {incr s} {
        set x [expr {$r1 + ($s + 0.5) * $tau / $n}]
        # the thermometer the latches see, encoded by the fine encoder's rule
        # (blocks/fine_enc, flow/lib/decode.tcl): a neighbour swap is taken as one code
        set code [::accu::fine_code [lmap t $r {expr {$t <= $x}}]]
        lset hist $code [expr {[lindex $hist $code] + 1}]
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

# offsets: the 16 latch offsets of draw j (tb_latch_bank's figures off_<j>_<n>), zeros
# when there are none (nominal corners)
proc ::post::offsets {offs j} {
    if {![dict size $offs]} { return [lrepeat 16 0.0] }
    set out {}
    for {set n 1} {$n <= 16} {incr n} {
        if {![dict exists $offs off_${j}_$n]} { error "latch offsets of draw $j missing from tb_latch_bank's figures" }
        lappend out [dict get $offs off_${j}_$n]
    }
    return $out
}

# stats: {mean sigma} of a list (sigma 0 for one value)
proc ::post::stats {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    if {$n < 2} { return [list $m 0.0] }
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($ss / ($n - 1))}]]
}

# figures: worst DNL/INL over the draws, tau_c (first draw's steps; sigma over the draws),
# per-cell delay sigma, the worst residual 16 tau_c - tau, the DLL's lock point
proc ::post::figures {log figs dir} {
    set tau [dict get $figs tau_ref]
    set lsb [expr {$tau / 16.0}]
    set dw 0; set iw 0; set nd 0; set rw 0; set lw 0
    set tcs {}; set cells [lrepeat 16 {}]; set vcs {}; set vbs {}
    # latch offsets: tb_latch_bank's draws under mismatch, all equal (zero) otherwise
    set offs {}
    if {[dict get $figs with_offsets] == 1} {
        set p [::accu::meas_path latch_bank mc]
        if {![file exists $p]} { error "latch offsets missing: run bench latch_bank at mc first ($p)" }
        set offs [::accu::read_meas $p]
    }
    set rows "# draw\tdnl_max\tinl_max\tresidual_lsb\thistogram\n"
    set thr "# draw\tthresholds r_1..r_16 (s): cell delay minus latch offset (flow/tdc_density.tcl)\n"
    foreach line [split $log \n] {
        set l [string trim $line \"]
        if {[regexp {^LOCK\s+\S+\s+(\S+)\s+(\S+)$} $l -> vc vb]} {
            lappend vcs $vc; lappend vbs $vb
            continue
        }
        if {![regexp {^DRAW\s+(\S+)\s+(.*)$} $l -> j rest]} continue
        set d $rest
        if {[llength $d] != 16} { error "DRAW $j has [llength $d] numbers, 16 expected" }
        set off [offsets $offs [expr {round($j)}]]
        set r [lmap a $d b $off {expr {$a - $b}}]
        append thr "[expr {round($j)}]\t[join $r \t]\n"
        lassign [density $r $tau] dm im hist
        set dw [expr {max($dw, $dm)}]
        set iw [expr {max($iw, $im)}]
        set tc [expr {([lindex $d end] - [lindex $d 0]) / 15.0}]
        lappend tcs $tc
        set res [expr {abs(16 * $tc - $tau) / $lsb}]
        set rw [expr {max($rw, $res)}]
        for {set n 0} {$n < 16} {incr n} {
            set lw [expr {max($lw, abs([lindex $d $n] - [lindex $d 0] - $n * $tc) / $lsb)}]
        }
        # each cell's delay about its draw's straight line d_1 + (n-1) tau_c
        for {set n 0} {$n < 16} {incr n} {
            lset cells $n [concat [lindex $cells $n] [expr {[lindex $d $n] - [lindex $d 0] - $n * $tc}]]
        }
        if {$nd == 0} {
            set steps [lmap a [lrange $d 1 end] b [lrange $d 0 end-1] {expr {$a - $b}}]
            set tmin [tcl::mathfunc::min {*}$steps]
            set tmax [tcl::mathfunc::max {*}$steps]
        }
        append rows "[expr {round($j)}]\t[format %.3f $dm]\t[format %.3f $im]\t[format %.3f $res]\t$hist\n"
        incr nd
    }
    if {$nd == 0} { error "no DRAW lines in the log" }
    if {[llength $vcs] != $nd} { error "[llength $vcs] LOCK lines for $nd draws" }
    ::accu::spit [file join $dir density.tsv] $rows
    ::accu::spit [file join $dir thresholds.tsv] $thr
    lassign [stats $tcs] tmean tsig
    set csig 0.0
    foreach c $cells { set csig [expr {max($csig, [lindex [stats $c] 1])}] }
    return [dict create dnl_max $dw inl_max $iw tauc_mean $tmean tauc_min $tmin tauc_max $tmax \
                tauc_sigma $tsig cell_sigma $csig lin_max_lsb $lw residual_max_lsb $rw \
                vctrl_lock [lindex [stats $vcs] 0] vb_lock [lindex $vbs 0]]
}
