# ring_tau.tcl: post script of tb_ring_tau (sourced by flow/sim.tcl), and the lap reductions
# that blocks/coarse/coarse_tau.tcl and ring_pex.tcl source from here. The decks print raw
# numbers only, at full precision (ngspice 'print line', first value the draw index):
#   draw_steady = ( d tau_0 .. tau_15 )   phase delays, mean over the steady laps
#   draw_lap1   = ( d l_0 .. l_15 )       phase delays of lap 1, same edge rule
#   draw_curr   = ( d i_1 .. )            average supply currents (ngspice sign: negative)
# with 'NDRAW n' (the number of draws the deck ran) and each draw's 'TAUS d <16 delays>'
# (echo, 6 digits: the tau_p figures, as ngspice printed them). Every min, max, mean and worst-of is here.
# A missing, repeated or malformed line is an error, never a zero.

# ndraw: the draw count the deck announced (one 'NDRAW n' line, n >= 1)
proc ::post::ndraw {log} {
    set n {}
    foreach line [split $log \n] {
        set l [string trim [string trim $line] \"]
        if {![regexp {^NDRAW(\s|$)} $l]} continue
        if {![regexp {^NDRAW\s+(\d+)$} $l -> v] || $v < 1} { error "malformed NDRAW line: '$l'" }
        if {$n ne ""} { error "NDRAW printed twice" }
        set n $v
    }
    if {$n eq ""} { error "no NDRAW line in the log (the deck did not say how many draws it ran)" }
    return $n
}

# rows: list (in draw order) of the n values of every 'name = ( d v_1 .. v_n )' line, draws 0..nd-1
proc ::post::rows {log name n nd} {
    set got [dict create]
    foreach line [split $log \n] {
        set l [string trim $line]
        if {![regexp "^${name}\\s*=" $l]} continue
        if {![regexp "^${name}\\s*=\\s*\\((.*)\\)\$" $l -> body]} { error "malformed $name line: '$l'" }
        set v [regexp -all -inline {\S+} $body]
        if {[llength $v] != $n + 1} { error "$name line has [expr {[llength $v] - 1}] values after the draw index, $n expected: '$l'" }
        foreach x $v {
            if {![::accu::is_number $x]} { error "$name line: '$x' is not a finite number" }
        }
        set d [lindex $v 0]
        if {$d != round($d) || $d < 0} { error "$name line: draw index '$d' is not a draw number" }
        set d [expr {int(round($d))}]
        if {[dict exists $got $d]} { error "$name of draw $d printed twice" }
        dict set got $d [lrange $v 1 end]
    }
    set out {}
    for {set d 0} {$d < $nd} {incr d} {
        if {![dict exists $got $d]} { error "$name of draw $d missing from the log ($nd draws announced)" }
        lappend out [dict get $got $d]
    }
    if {[dict size $got] != $nd} { error "$name: [dict size $got] draws in the log, $nd announced" }
    return $out
}

# taus_rows: the 16 values of every 'TAUS d <16 values>' line (ngspice's 6 digits), draws 0..nd-1; a malformed, repeated or missing one is an error
proc ::post::taus_rows {log nd} {
    set got [dict create]
    foreach line [split $log \n] {
        set l [string trim [string trim $line] \"]
        if {![regexp {^TAUS(\s|$)} $l]} continue
        set v [lrange [regexp -all -inline {\S+} $l] 1 end]
        if {[llength $v] != 17} { error "TAUS line with [expr {[llength $v] - 1}] values, 16 expected: '$l'" }
        foreach x $v { if {![::accu::is_number $x]} { error "TAUS line: '$x' is not a finite number" } }
        set d [lindex $v 0]
        if {$d != round($d) || $d < 0} { error "TAUS line: draw index '$d' is not a draw number" }
        set d [expr {int(round($d))}]
        if {[dict exists $got $d]} { error "TAUS of draw $d printed twice" }
        dict set got $d [lrange $v 1 end]
    }
    if {[dict size $got] != $nd} { error "[dict size $got] TAUS lines for $nd draws" }
    set out {}
    for {set d 0} {$d < $nd} {incr d} {
        if {![dict exists $got $d]} { error "TAUS of draw $d missing from the log" }
        lappend out [dict get $got $d]
    }
    return $out
}

# mean: arithmetic mean of a non-empty list
proc ::post::mean {xs} {
    if {![llength $xs]} { error "mean of an empty list" }
    expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}
}

# greatest, least: the largest and smallest value of a non-empty list (flow/lib/common.tcl)
interp alias {} ::post::greatest {} ::accu::greatest
interp alias {} ::post::least {} ::accu::least

# worst_abs: the largest magnitude |x| of a non-empty list
proc ::post::worst_abs {xs} {
    greatest [lmap x $xs {expr {abs($x)}}]
}

# worst_signed: the value of largest magnitude, its sign kept (first one on a tie)
proc ::post::worst_signed {xs} {
    if {![llength $xs]} { error "worst_signed of an empty list" }
    set w [lindex $xs 0]
    foreach x $xs { if {abs($x) > abs($w)} { set w $x } }
    return $w
}

# lsb: the fine LSB of one draw, mean phase delay / k
proc ::post::lsb {taus k} { expr {[mean $taus] / double($k)} }

# spread_lsb: max - min of the phase delays, in LSB
proc ::post::spread_lsb {taus k} {
    expr {([greatest $taus] - [least $taus]) / [lsb $taus $k]}
}

# var_lsb2: mean square deviation of the phase delays about their mean, in LSB^2
proc ::post::var_lsb2 {taus k} {
    set m [mean $taus]
    set l [lsb $taus $k]
    mean [lmap t $taus {expr {(($t - $m) / $l) ** 2}}]
}

# first_lap: {worst mean} of the per-phase lap-1 excess (l_i - tau_i) / LSB: worst |excess| (both signs count), signed mean
proc ::post::first_lap {taus lap1 k} {
    if {[llength $taus] != [llength $lap1]} { error "first lap: [llength $lap1] lap-1 delays for [llength $taus] phases" }
    set l [lsb $taus $k]
    set ex [lmap a $lap1 t $taus {expr {($a - $t) / $l}}]
    list [worst_abs $ex] [mean $ex]
}

# same_taus: error unless a TAUS line (6 digits) carries draw d's draw_steady delays
proc ::post::same_taus {taus6 taus d} {
    if {[llength $taus6] != [llength $taus]} { error "TAUS of draw $d: [llength $taus6] values for [llength $taus] phases" }
    foreach x $taus6 y $taus {
        if {abs($x - $y) > 1e-5 * abs($y)} { error "TAUS of draw $d disagrees with its draw_steady line ($x vs $y)" }
    }
}

# fmt: a figure at the 6 significant digits the MEAS lines carry
proc ::post::fmt {x} { format %.6g $x }

# ring_figures: the figures of tb_ring_tau / tb_ring_pex (one draw): tau, its extremes and
# spread, the first lap (mean delay, worst and mean excess), the ring current, tau_p0..15
# (the extremes and tau_p as the TAUS line's 6 digits: rounding keeps the order, so the least
# of the rounded delays is the rounded least)
proc ::post::ring_figures {log dir} {
    set k [dict get $::accu::param k]
    set nd [ndraw $log]
    if {$nd != 1} { error "the ring bench runs one draw, the log announces $nd" }
    set taus [lindex [rows $log draw_steady 16 1] 0]
    set lap1 [lindex [rows $log draw_lap1 16 1] 0]
    set cur  [lindex [rows $log draw_curr 1 1] 0]
    set taus6 [lindex [taus_rows $log 1] 0]
    same_taus $taus6 $taus 0
    lassign [first_lap $taus $lap1 $k] fw fm
    set out [dict create tau [fmt [mean $taus]] tau_min [least $taus6] tau_max [greatest $taus6] \
                 tau_spread_lsb [fmt [spread_lsb $taus $k]] tau_first [fmt [mean $lap1]] \
                 first_lap_excess_lsb [fmt $fw] first_lap_mean_lsb [fmt $fm] \
                 i_ring [fmt [expr {-[lindex $cur 0]}]]]
    set tab "# phase\ttau_steady (s)\ttau_lap1 (s)\texcess (LSB)\n"
    set l [lsb $taus $k]
    for {set j 0} {$j < 16} {incr j} {
        dict set out tau_p$j [lindex $taus6 $j]
        append tab "$j\t[lindex $taus $j]\t[lindex $lap1 $j]\t[format %.4f [expr {([lindex $lap1 $j] - [lindex $taus $j]) / $l}]]\n"
    }
    if {$dir ne ""} { ::accu::spit [file join $dir phases.tsv] $tab }
    return $out
}

# figures: tb_ring_tau's figures
proc ::post::figures {log figs dir} { ring_figures $log $dir }
