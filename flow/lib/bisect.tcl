# bisect.tcl: the read checks of the benches that bisect on a clocked decision (tb_latch_bank,
# tb_flop_window, tb_latch_off), sourced by their post scripts. Each deck reads its latch at an
# instant it derives (clock + clock-to-q at the largest overdrive + a margin) and prints the
# level it read at every bisection step; these procs rebuild the steps from those levels and
# fail, naming the event, on a read the circuit does not back:
#  - a read less than a stated margin past the clock plus the clock-to-q at the largest
#    overdrive, or the latch at the largest overdrive not resolved at the read (too early);
#  - a bisection that ends at an end of its bracket (the threshold may lie outside; a data
#    source that did not move shows so);
#  - a read that catches the output in transition (between 20 % and 80 % of VDD, or a test
#    of the bench's own) with the data farther than a stated band from the final threshold.
source [file join [file dirname [info script]] common.tcl]

# log_numbers: the words of text as numbers, n of them (error naming what when not)
proc ::accu::log_numbers {what text n} {
    set v [regexp -all -inline {\S+} $text]
    if {[llength $v] != $n} { error "$what has [llength $v] numbers, $n expected" }
    foreach x $v { if {![is_number $x]} { error "$what: '$x' is not a finite number" } }
    return $v
}

# log_line: the n numbers of the one log line 'KEY ...' (echo lines may come quoted)
proc ::accu::log_line {log key n} {
    if {![regexp -line "^\"?$key\\s+(\[^\"\]*)\"?\\s*\$" $log -> rest]} { error "no $key line in the log" }
    log_numbers "$key line" $rest $n
}

# ps, ns: a time in ps or ns for messages
proc ::accu::ps {t} { format %.3f [expr {$t * 1e12}] }
proc ::accu::ns {t} { format %.4f [expr {$t * 1e9}] }

# read_resolved: error naming what unless level v (volts) has resolved at the read tread:
# above 80 % of vdd when high is 1, below 20 % when 0
proc ::accu::read_resolved {what v high vdd tread why} {
    set ok [expr {$high ? $v >= 0.8 * $vdd : $v <= 0.2 * $vdd}]
    if {!$ok} {
        error "$what has not resolved at the read ([ns $tread] ns, $why): [format %.3f $v] V, not [expr {$high ? "above 80 %" : "below 20 %"}] of VDD"
    }
}

# read_margin: error unless the read tread falls at least margin past the clock's 50 %
# crossing tck plus the clock-to-q tcq at the largest overdrive (to the 6 digits ngspice
# prints them with: a part in 1e5 of tread)
proc ::accu::read_margin {tread tck tcq margin} {
    if {$tread < ($tck + $tcq + $margin) * (1 - 1e-5)} {
        error "the read at [ns $tread] ns falls less than the [ps $margin] ps margin past the clock ([ns $tck] ns) plus the clock-to-q at the largest overdrive ([ps $tcq] ps)"
    }
}

# bisect_probes: {probes threshold} of a bisection over lo..hi whose step k read level
# lindex qs k: probes {{tx q} ...}; a read counts as 1 (the bracket's low end moves up) when
# q > vh, or when q < vh for sense 0
proc ::accu::bisect_probes {lo hi qs vh {sense 1}} {
    set out {}
    foreach q $qs {
        set tx [expr {($lo + $hi) / 2.0}]
        lappend out [list $tx $q]
        if {($q > $vh) == $sense} { set lo $tx } else { set hi $tx }
    }
    list $out [expr {($lo + $hi) / 2.0}]
}

# bisect_at_end: true when x, the midpoint of a bisection's final interval over lo..hi in n
# steps, is its first or its last (every decision the same)
proc ::accu::bisect_at_end {x lo hi n} {
    set w [expr {($hi - $lo) / 2.0 ** $n}]
    expr {min($x - $lo, $hi - $x) < $w}
}

# bisect_end: error naming what when its threshold x ended at an end of lo..hi (n steps)
proc ::accu::bisect_end {what x lo hi n} {
    if {[bisect_at_end $x $lo $hi $n]} {
        error "$what: its bisection ended at an end of its bracket ([ps $lo]..[ps $hi] ps) at [ps $x] ps: the threshold may lie outside (every decision the same: did the data source move?)"
    }
}

# in_transit: "" when a probe's level q (the second of {tx q ...}) is outside 20 %..80 % of
# vdd, else what the read found
proc ::accu::in_transit {p vdd} {
    set q [lindex $p 1]
    if {$q > 0.2 * $vdd && $q < 0.8 * $vdd} { return "the output at [format %.3f $q] V, between 20 % and 80 % of VDD" }
    return ""
}

# bisect_transit: how many of the probes ({tx q ...} each) were not resolved at the read
# tread by the test undecided (a command given the probe and vdd, returning "" or what it
# found; default in_transit); error naming what and the step of the first one farther than
# band from the final threshold thr
proc ::accu::bisect_transit {what probes thr vdd band tread {undecided ::accu::in_transit}} {
    set n 0
    set s 0
    foreach p $probes {
        set found [{*}$undecided $p $vdd]
        if {$found ne ""} {
            set tx [lindex $p 0]
            if {abs($tx - $thr) > $band} {
                error "$what, bisection step $s: $found at the read ([ns $tread] ns), with the data [ps [expr {$tx - $thr}]] ps from the final threshold (more than the [ps $band] ps band): not resolved"
            }
            incr n
        }
        incr s
    }
    return $n
}
