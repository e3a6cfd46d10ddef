# fine_dnl.tcl: post script of tb_fine_dnl (sourced by flow/sim.tcl).
# The behavioural code-density loop of the fine stage, fed only by the measured per-cell
# delays d_n of each draw (DRAW lines), the latch offsets off_n of the same draw
# (tb_latch_bank's figures) and the DLL lock point (LOCK lines). Every reduction over cells,
# codes and draws is a small proc below (tests/bench_posts.tcl holds them on unequal inputs).
source [file join $::accu::root flow lib decode.tcl]

# density: {dnl_max inl_max hist} of one draw, thresholds r (16 values) over one coarse tau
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
    return [concat [dnl_inl $hist] [list $hist]]
}

# dnl_inl: {max |DNL| max |INL|} of a code histogram, DNL_i = n_i/n_avg - 1, INL its running sum (both signs count)
proc ::post::dnl_inl {hist} {
    if {![llength $hist]} { error "dnl_inl of an empty histogram" }
    set avg [expr {double([tcl::mathop::+ {*}$hist]) / [llength $hist]}]
    if {$avg <= 0} { error "dnl_inl: the histogram holds no hits" }
    set dnl {}; set inl {}; set run 0.0
    foreach h $hist {
        set x [expr {$h / $avg - 1}]
        set run [expr {$run + $x}]
        lappend dnl [expr {abs($x)}]
        lappend inl [expr {abs($run)}]
    }
    list [greatest $dnl] [greatest $inl]
}

# greatest, least: the largest and smallest value of a non-empty list (flow/lib/common.tcl)
interp alias {} ::post::greatest {} ::accu::greatest
interp alias {} ::post::least {} ::accu::least

# step_range: {least greatest} of the 15 steps d_(n+1) - d_n of one draw's cell delays
proc ::post::step_range {d} {
    set steps [lmap a [lrange $d 1 end] b [lrange $d 0 end-1] {expr {$a - $b}}]
    list [least $steps] [greatest $steps]
}

# tauc: the end-point step (d_16 - d_1) / 15 of one draw's cell delays
proc ::post::tauc {d} { expr {([lindex $d end] - [lindex $d 0]) / double([llength $d] - 1)} }

# lin_dev: the largest |d_n - d_1 - (n-1) tau_c| of one draw, in LSB (departure from the end-point line)
proc ::post::lin_dev {d lsb} {
    set tc [tauc $d]
    set dev {}
    for {set n 0} {$n < [llength $d]} {incr n} {
        lappend dev [expr {abs([lindex $d $n] - [lindex $d 0] - $n * $tc) / $lsb}]
    }
    greatest $dev
}

# k_measured: fine steps per coarse tau at the lock point, round(tau / tau_c)
proc ::post::k_measured {tau tauc} {
    if {$tauc <= 0} { error "fine step tau_c = $tauc: no k" }
    expr {int(round($tau / $tauc))}
}

# offsets: the 16 latch offsets of draw j: zeros when the bench runs without them (use 0:
# nominal corners); with them (use 1), tb_latch_bank's figures off_<j>_<n> from src, every
# one required (an empty file or a missing draw is an error, never a zero)
proc ::post::offsets {use offs j src} {
    if {$use == 0} { return [lrepeat 16 0.0] }
    if {$use != 1} { error "with_offsets is '$use', 0 or 1 expected" }
    if {![dict size $offs]} { error "latch offsets missing: $src holds no figures (empty file)" }
    set out {}
    for {set n 1} {$n <= 16} {incr n} {
        if {![dict exists $offs off_${j}_$n]} { error "latch offset off_${j}_$n of draw $j missing from $src" }
        set o [dict get $offs off_${j}_$n]
        if {![::accu::is_number $o]} { error "latch offset off_${j}_$n in $src is not a number: '$o'" }
        lappend out $o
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

# ns: a time in ns for messages
proc ::post::ns {t} { format %.4f [expr {$t * 1e9}] }

# bias_settled: error naming draw j unless its bias read at tread came before START_RES's
# edge tedge, the supply current's window tw0..tread starts at least tsm after tset (the
# last instant the current lay more than 1 % from its value at the read) and is at least
# tmin long, and over it the line's bias stayed within 1 mV (vbmin..vbmax) and the current
# within 1 % of its mean imean (ia, ib: its least and greatest)
proc ::post::bias_settled {j tread tedge tset tw0 tsm tmin vbmin vbmax imean ia ib} {
    if {$tread >= $tedge} {
        error "draw $j: the bias read at [ns $tread] ns does not fall before START_RES's edge ([ns $tedge] ns)"
    }
    if {$tw0 < $tset + $tsm - 1e-14 || $tread - $tw0 < $tmin - 1e-14} {
        error "draw $j: the supply current settled (to 1 % of its value at the read) only at [ns $tset] ns: less than [format %.0f [expr {$tsm * 1e12}]] ps margin plus a [format %.0f [expr {$tmin * 1e12}]] ps window before the read at [ns $tread] ns, no settled current before START_RES's edge"
    }
    if {$vbmax - $vbmin > 1e-3} {
        error "draw $j: the line's bias moved [format %.3f [expr {($vbmax - $vbmin) * 1e3}]] mV (more than 1 mV) over [ns $tw0]..[ns $tread] ns: not settled"
    }
    if {abs($ib - $ia) > 0.01 * abs($imean)} {
        error "draw $j: the supply current moved [format %.2f [expr {abs($ib - $ia) / abs($imean) * 100}]] % of its mean (more than 1 %) over [ns $tw0]..[ns $tread] ns: not settled"
    }
}

# figures: k (measured), worst DNL/INL over the draws, tau_c (mean over the draws, the first
# draw's least and greatest step, sigma over the draws), per-cell delay sigma (the worst cell),
# the worst residual |k tau_c - tau| and departure from the end-point line, the DLL's lock point
proc ::post::figures {log figs dir} {
    set tau [dict get $figs tau_ref]
    set kd [dict get $::accu::param k]
    set lsb [expr {$tau / double($kd)}]
    set use [dict get $figs with_offsets]
    if {$use != 0 && $use != 1} { error "with_offsets is '$use', 0 or 1 expected" }
    # latch offsets: tb_latch_bank's draws under mismatch, all equal (zero) otherwise
    set offs {}
    set src -
    if {$use == 1} {
        set src [::accu::meas_path latch_bank mc]
        if {![file exists $src]} { error "latch offsets missing: run bench latch_bank at mc first ($src)" }
        set offs [::accu::read_meas $src]
    }
    set dms {}; set ims {}; set ress {}; set lins {}; set tcs {}
    set cells [lrepeat $kd {}]; set vcs {}; set vbs {}; set first {}
    set nbias 0
    set rows "# draw\tdnl_max\tinl_max\tresidual_lsb\thistogram\n"
    set thr "# draw\tthresholds r_1..r_16 (s): cell delay minus latch offset (flow/tdc_density.tcl)\n"
    foreach line [split $log \n] {
        set l [string trim $line \"]
        if {[regexp {^LOCK(\s|$)} $l]} {
            if {![regexp {^LOCK\s+\S+\s+(\S+)\s+(\S+)$} $l -> vc vb] || ![::accu::is_number $vc] || ![::accu::is_number $vb]} {
                error "malformed LOCK line: '$l'"
            }
            lappend vcs $vc; lappend vbs $vb
            continue
        }
        if {[regexp {^BIAS(\s|$)} $l]} {
            if {![regexp {^BIAS\s+(\S+)\s+(.*)$} $l -> jb rest]} { error "malformed BIAS line: '$l'" }
            set b [regexp -all -inline {\S+} $rest]
            if {[llength $b] != 11} { error "BIAS $jb has [llength $b] numbers, 11 expected" }
            foreach x $b { if {![::accu::is_number $x]} { error "BIAS $jb: '$x' is not a finite number" } }
            bias_settled [expr {round($jb)}] {*}$b
            incr nbias
            continue
        }
        if {![regexp {^DRAW(\s|$)} $l]} continue
        if {![regexp {^DRAW\s+(\S+)\s+(.*)$} $l -> j d]} { error "malformed DRAW line: '$l'" }
        if {[llength $d] != $kd} { error "DRAW $j has [llength $d] numbers, $kd expected" }
        foreach x [concat $j $d] { if {![::accu::is_number $x]} { error "DRAW $j: '$x' is not a finite number" } }
        set j [expr {round($j)}]
        set off [offsets $use $offs $j $src]
        set r [lmap a $d b $off {expr {$a - $b}}]
        append thr "$j\t[join $r \t]\n"
        lassign [density $r $tau] dm im hist
        lappend dms $dm; lappend ims $im
        set tc [tauc $d]
        lappend tcs $tc
        set res [expr {abs($kd * $tc - $tau) / $lsb}]
        lappend ress $res
        lappend lins [lin_dev $d $lsb]
        # each cell's delay about its draw's straight line d_1 + (n-1) tau_c
        for {set n 0} {$n < $kd} {incr n} {
            lset cells $n [concat [lindex $cells $n] [expr {[lindex $d $n] - [lindex $d 0] - $n * $tc}]]
        }
        if {$first eq ""} { set first $d }
        append rows "$j\t[format %.3f $dm]\t[format %.3f $im]\t[format %.3f $res]\t$hist\n"
    }
    set nd [llength $dms]
    if {$nd == 0} { error "no DRAW lines in the log" }
    if {[llength $vcs] != $nd} { error "[llength $vcs] LOCK lines for $nd draws" }
    if {$nbias != $nd} { error "$nbias BIAS lines for $nd draws" }
    ::accu::spit [file join $dir density.tsv] $rows
    ::accu::spit [file join $dir thresholds.tsv] $thr
    lassign [stats $tcs] tmean tsig
    lassign [step_range $first] tmin tmax
    set csig [greatest [lmap c $cells {lindex [stats $c] 1}]]
    return [dict create k [k_measured $tau $tmean] dnl_max [greatest $dms] inl_max [greatest $ims] \
                tauc_mean $tmean tauc_min $tmin tauc_max $tmax \
                tauc_sigma $tsig cell_sigma $csig lin_max_lsb [greatest $lins] residual_max_lsb [greatest $ress] \
                vctrl_lock [lindex [stats $vcs] 0] vb_lock [lindex $vbs 0] ndraw $nd]
}
