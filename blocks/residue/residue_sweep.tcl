# residue_sweep.tcl: post script of tb_residue_sweep (sourced by flow/sim.tcl).
# For each conversion of the train: N from the phase bits (the readout's rule,
# flow/lib/decode.tcl), the edge of phase N that came last before the flops' decision
# instant, the residue in r and out STOP_RES - START_RES; then the least-squares gain, the
# offset (mean of out - r) and the worst departure from r + offset, in fine LSB (tau/16),
# and how far any conversion's launch edge sits from conversion 0's (a train whose
# conversions do not start alike measures nothing).
source [file join $::accu::root flow lib decode.tcl]
source [file join $::accu::root flow lib train.tcl]

# train: {edges points launch0} from a train log (EDGE, RAW and LAUNCH0 lines); edges is a
# dict index -> time of conversion 0, points a list of the RAW fields
proc ::post::train {log nraw} {
    set edges [dict create]; set pts {}; set l0 ""
    foreach line [split $log \n] {
        if {[regexp {^EDGE\s+(\S+)\s+(\S+)} $line -> k te]} { dict set edges [expr {round($k)}] $te }
        if {[regexp {^LAUNCH0\s+(\S+)} $line -> l0]} continue
        if {[regexp {^RAW\s+(.*)$} $line -> rest] && [llength $rest] == $nraw} { lappend pts $rest }
    }
    if {![llength $pts] || [dict size $edges] != 33 || $l0 eq ""} { error "train incomplete: [llength $pts] points, [dict size $edges] edges" }
    return [list $edges $pts $l0]
}

# last_edge: the time of the edge of phase n that the flops took as the last before their
# decision instant t, in a conversion started dt after conversion 0: the one nearest to
# t - tau/2 (t is known only to within the flop's own sampling delay, so "before t" is not
# a safe test near an edge)
proc ::post::last_edge {edges n t dt tau} {
    set best ""
    dict for {k te} $edges {
        if {$k % 16 != $n} continue
        set te [expr {$te + $dt}]
        if {$best eq "" || abs($te - ($t - $tau/2)) < abs($best - ($t - $tau/2))} { set best $te }
    }
    return $best
}

# launch_dev: the largest |l - l0| over the conversions' launch edges ls (s)
proc ::post::launch_dev {ls l0} {
    set ldev 0.0
    foreach l $ls { set ldev [expr {max($ldev, abs($l - $l0))}] }
    return $ldev
}

# err_max: the largest |out - r - off| over residues xs in and ys out (s)
proc ::post::err_max {xs ys off} {
    set emax 0.0
    foreach x $xs y $ys { set emax [expr {max($emax, abs($y - $x - $off))}] }
    return $emax
}

# figures: gain, offset_lsb, err_max_lsb, launch_dev_ps, npts (table in residue.tsv)
proc ::post::figures {log figs dir} {
    set tau [dict get $figs tau_ref]
    set lsb [expr {$tau / 16.0}]
    lassign [train $log 7] edges pts l0
    # every conversion read settled (flow/lib/train.tcl), or the bench fails naming the event
    set werr [::accu::train_window_errors $log [lmap p $pts {expr {round([lindex $p 0])}}]]
    if {[llength $werr]} { error "read window: [join $werr {; }]" }
    set ts0 [expr {[dict get $edges 0] - $l0}]
    set xs {}; set ys {}; set lrels {}
    set rows "# point\tN\tr_in_ps\tout_ps\n"
    foreach p $pts {
        lassign $p j qw tdm tsr ttr lrel ts
        lappend lrels $lrel
        set q {}
        for {set i 0} {$i < 16} {incr i} { lappend q [expr {(round($qw) >> $i) & 1}] }
        set n [::accu::thermo_pos $q]
        set r [expr {$tdm - [last_edge $edges $n $tdm [expr {$ts - $ts0}] $tau]}]
        set out [expr {$ttr - $tsr}]
        lappend xs $r; lappend ys $out
        append rows "[expr {round($j)}]\t$n\t[format %.2f [expr {$r*1e12}]]\t[format %.2f [expr {$out*1e12}]]\n"
    }
    set np [llength $xs]
    set mx [expr {[tcl::mathop::+ {*}$xs] / $np}]
    set my [expr {[tcl::mathop::+ {*}$ys] / $np}]
    set sxy 0.0; set sxx 0.0
    foreach x $xs y $ys { set sxy [expr {$sxy + ($x-$mx)*($y-$my)}]; set sxx [expr {$sxx + ($x-$mx)**2}] }
    set gain [expr {$sxx > 0 ? $sxy / $sxx : 0.0}]
    set off [expr {$my - $mx}]
    set emax [err_max $xs $ys $off]
    set ldev [launch_dev $lrels $l0]
    ::accu::spit [file join $dir residue.tsv] $rows
    return [dict create gain $gain offset_lsb [expr {$off / $lsb}] err_max_lsb [expr {$emax / $lsb}] \
                launch_dev_ps [expr {$ldev * 1e12}] npts $np]
}
