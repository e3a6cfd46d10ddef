# coarse_range.tcl: post script of tb_coarse_range (sourced by flow/sim.tcl).
# Reads each count of the lap counter at an instant the circuit sets: the last crossing of
# vdd/2 by any bit after the clock edge that starts the count's ripple, plus the deck's
# margin. From the waveforms the deck writes (coarse_range_bits.txt: time, ck1, p0..p10,
# ck2, w0..w10) and its line 'WINDOW <stage allowance> <margin> <range if counted right>'.
# A read the run cannot back fails, naming it and its event: no bit change after the edge,
# a count still changing less than one stage allowance before the run's end (the ripple may
# not be over), or the top count's read past the 8th edge.

# waves: dict name -> list of samples (the column 'time' included) from a wrdata file
# written with wr_singlescale and wr_vecnames
proc ::post::waves {path} {
    if {![file exists $path]} { error "waveform file [file tail $path] missing" }
    set lines [split [string trim [::accu::slurp $path]] \n]
    if {[llength $lines] < 3} { error "waveform file [file tail $path] has [llength $lines] lines" }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols [lmap n $names {list}]
    set k 1
    foreach line [lrange $lines 1 end] {
        incr k
        set vs [regexp -all -inline {\S+} $line]
        if {[llength $vs] != [llength $names]} { error "waveform file [file tail $path] line $k: [llength $vs] values for [llength $names] names" }
        set i 0
        foreach v $vs {
            if {![::accu::is_number $v]} { error "waveform file [file tail $path] line $k: '$v' is not a number" }
            lset cols $i end+1 $v
            incr i
        }
    }
    set d [dict create]
    foreach n $names c $cols { dict set d [string tolower $n] $c }
    return $d
}

# crossings: the times (linear interpolation) at which samples vs over ts cross vh, as a
# list of {time rise|fall}
proc ::post::crossings {ts vs vh} {
    set out {}
    set t0 [lindex $ts 0]; set v0 [lindex $vs 0]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        if {($v0 > $vh) != ($v > $vh)} {
            set tc [expr {$t0 + ($vh - $v0) * ($t - $t0) / double($v - $v0)}]
            lappend out [list $tc [expr {$v > $vh ? "rise" : "fall"}]]
        }
        set t0 $t; set v0 $v
    }
    return $out
}

# rises: the rising crossing times of one signal
proc ::post::rises {ts vs vh} {
    set out {}
    foreach c [crossings $ts $vs $vh] { if {[lindex $c 1] eq "rise"} { lappend out [lindex $c 0] } }
    return $out
}

# last_change: the latest crossing time of any of the crossing lists xs strictly after t0
# and before t1 ("" when none)
proc ::post::last_change {xs t0 {t1 Inf}} {
    set last ""
    foreach x $xs {
        foreach c $x {
            set t [lindex $c 0]
            if {$t > $t0 && $t < $t1 && ($last eq "" || $t > $last)} { set last $t }
        }
    }
    return $last
}

# count_at: the count at time t of bits (LSB first) with start levels v0s (volts) and
# crossing lists xs: a bit is its start level flipped once per crossing before t
proc ::post::count_at {v0s xs t vh} {
    set n 0; set i 0
    foreach v0 $v0s x $xs {
        set b [expr {$v0 > $vh}]
        foreach c $x { if {[lindex $c 0] < $t} { set b [expr {!$b}] } }
        incr n [expr {$b << $i}]
        incr i
    }
    return $n
}

# read_after: the instant to read a count whose ripple starts at edge te and last changed
# at tlast ("" if no bit changed after te): tlast + margin. Fails, naming read and event,
# when nothing changed, or when the run (to tend) shows less than one stage allowance
# 'quiet' without change after tlast
proc ::post::read_after {read event te tlast margin quiet tend} {
    if {$tlast eq ""} { error "$read: no bit changed after $event (at [ns $te] ns): nothing to read" }
    if {$tend - $tlast < $quiet} {
        error "$read: the counter still changed [ns [expr {$tlast - $te}]] ns after $event, [ns [expr {$tend - $tlast}]] ns before the run's end (less than the [ns $quiet] ns stage allowance): the ripple may not be over, no settled count to read"
    }
    return [expr {$tlast + $margin}]
}

# read_before: the same for a count that must be read before the next edge tnext: fails
# when tlast + margin is not before tnext
proc ::post::read_before {read event te tlast margin next tnext} {
    if {$tlast eq ""} { error "$read: no bit changed after $event (at [ns $te] ns): nothing to read" }
    set t [expr {$tlast + $margin}]
    if {$t >= $tnext} {
        error "$read: the counter settles [ns [expr {$tlast - $te}]] ns after $event: its read at [ns $t] ns falls past $next (at [ns $tnext] ns)"
    }
    return $t
}

proc ::post::ns {t} { format %.3f [expr {$t * 1e9}] }

# window_line: {stage allowance, margin, range if counted right} from the log's WINDOW line
proc ::post::window_line {log} {
    if {![regexp -line {^WINDOW\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log -> q m r]} { error "no WINDOW line in the log" }
    foreach v [list $q $m $r] { if {![::accu::is_number $v]} { error "WINDOW line: '$v' is not a finite number" } }
    return [list $q $m $r]
}

# part: {start levels, crossing lists} of the bits prefix0..prefix10
proc ::post::part {w prefix vh} {
    set ts [dict get $w time]
    set v0s {}; set xs {}
    for {set i 0} {$i < 11} {incr i} {
        set n "v($prefix$i)"
        if {![dict exists $w $n]} { error "waveform $n missing" }
        lappend v0s [lindex [dict get $w $n] 0]
        lappend xs [crossings $ts [dict get $w $n] $vh]
    }
    return [list $v0s $xs]
}

# figures: range count_run count_top count_wrap t_run_settle t_top_settle t_wrap_settle
proc ::post::figures {log figs dir} {
    lassign [window_line $log] quiet margin rmax
    set w [waves [file join $dir coarse_range_bits.txt]]
    foreach n {time v(ck1) v(ck2)} { if {![dict exists $w $n]} { error "waveform $n missing" } }
    set ts [dict get $w time]
    set tend [lindex $ts end]
    # vdd/2: the clock's swing (its high level is vdd)
    set vdd [tcl::mathfunc::max {*}[dict get $w v(ck1)]]
    set vh [expr {$vdd / 2.0}]
    set e1 [rises $ts [dict get $w v(ck1)] $vh]
    set e2 [rises $ts [dict get $w v(ck2)] $vh]
    if {[llength $e1] != 40} { error "part 1: [llength $e1] clock edges, not 40" }
    if {[llength $e2] != 8} { error "part 2: [llength $e2] clock edges, not 8" }
    lassign [part $w p $vh] p0s pxs
    lassign [part $w w $vh] w0s wxs
    set e40 [lindex $e1 39]; set e7 [lindex $e2 6]; set e8 [lindex $e2 7]
    set l_run [last_change $pxs $e40]
    set t_run [read_after count_run "the 40th clock edge" $e40 $l_run $margin $quiet $tend]
    set l_top [last_change $wxs $e7 $e8]
    set t_top [read_before count_top "the 7th clock edge" $e7 $l_top $margin "the 8th clock edge" $e8]
    set l_wrap [last_change $wxs $e8]
    set t_wrap [read_after count_wrap "the 8th clock edge (the wrap)" $e8 $l_wrap $margin $quiet $tend]
    set c_run [count_at $p0s $pxs $t_run $vh]
    set c_top [count_at $w0s $wxs $t_top $vh]
    set c_wrap [count_at $w0s $wxs $t_wrap $vh]
    # the range as the deck printed it (0 if either part counts wrong)
    set range 0
    if {$c_run == 40 && $c_top == 2047 && $c_wrap == 0} { set range $rmax }
    return [dict create range $range count_run $c_run count_top $c_top count_wrap $c_wrap \
                t_run_settle [format %.4g [expr {$l_run - $e40}]] t_top_settle [format %.4g [expr {$l_top - $e7}]] \
                t_wrap_settle [format %.4g [expr {$l_wrap - $e8}]]]
}
