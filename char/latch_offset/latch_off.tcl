# latch_off.tcl: post script of tb_latch_off (sourced by flow/sim.tcl): the checks of the
# deck's reads (flow/lib/bisect.tcl, from its READ, BRACKET, SETTLE and THR lines), per size:
# the read at least the margin past clock + tcq, the latch at the largest overdrive resolved
# at it, no bisection ended at an end of its bracket, no read found outp and outn less than
# 20 % of VDD apart with the data farther than the band from that draw's threshold. The
# figures are the deck's (MEAS lines) and reads_undecided, the undecided reads within the band.
source [file join $::accu::root flow lib bisect.tcl]

# the distance from a draw's threshold within which a read may find the latch undecided
set ::post::band 0.5e-12

# undecided: "" when a probe {tx outp outn} has outp and outn at least 20 % of vdd apart
proc ::post::undecided {p vdd} {
    lassign $p tx op on
    if {abs($op - $on) < 0.2 * $vdd} { return "outp [format %.3f $op] V and outn [format %.3f $on] V, less than 20 % of VDD apart" }
    return ""
}

# figures: none of its own; the checks of the reads (see the header)
proc ::post::figures {log figs dir} {
    set reads [dict create]; set brackets [dict create]; set settle [dict create]; set thr [dict create]
    foreach l [split $log \n] {
        set l [string trim $l \"]
        if {[regexp {^READ\s+(\S+)\s+(.*)$} $l -> sz rest]} { dict set reads $sz [::accu::log_numbers "READ $sz" $rest 7] }
        if {[regexp {^BRACKET\s+(\S+)\s+(.*)$} $l -> sz rest]} { dict set brackets $sz [::accu::log_numbers "BRACKET $sz" $rest 3] }
        if {[regexp {^SETTLE\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $l -> sz r s rest]} {
            dict lappend settle "$sz [expr {round($r)}]" [::accu::log_numbers "SETTLE $sz $r $s" $rest 2]
        }
        if {[regexp {^THR\s+(\S+)\s+(\S+)\s+(.*)$} $l -> sz r rest]} { dict set thr "$sz [expr {round($r)}]" [lindex [::accu::log_numbers "THR $sz $r" $rest 1] 0] }
    }
    if {[lsort [dict keys $reads]] ne {1 2 4}} { error "READ lines for sizes {[lsort [dict keys $reads]]}, {1 2 4} expected" }
    set mid 0
    foreach sz {1 2 4} {
        lassign [dict get $reads $sz] vdd tck tcq margin tread op on
        ::accu::read_margin $tread $tck $tcq $margin
        set why "clock [::accu::ns $tck] ns, tcq [::accu::ps $tcq] ps"
        ::accu::read_resolved "size $sz: outp at the largest overdrive" $op 1 $vdd $tread $why
        ::accu::read_resolved "size $sz: outn at the largest overdrive" $on 0 $vdd $tread $why
        if {![dict exists $brackets $sz]} { error "no BRACKET line for size $sz" }
        lassign [dict get $brackets $sz] lo hi n
        set n [expr {round($n)}]
        set draws [lmap k [dict keys $thr] {expr {[lindex $k 0] == $sz ? $k : [continue]}}]
        if {![llength $draws]} { error "size $sz: no THR lines" }
        foreach k $draws {
            set what "size $sz draw [lindex $k 1]"
            set ls [expr {[dict exists $settle $k] ? [dict get $settle $k] : {}}]
            if {[llength $ls] != $n} { error "$what: [llength $ls] SETTLE lines, $n expected" }
            # the deck's decision: outp above vdd/2
            lassign [::accu::bisect_probes $lo $hi [lmap x $ls {lindex $x 0}] [expr {$vdd / 2.0}]] p t
            set t0 [dict get $thr $k]
            if {abs($t - $t0) > 1e-15} { error "$what: THR ($t0) is not the threshold of its SETTLE reads ($t)" }
            ::accu::bisect_end $what $t $lo $hi $n
            set probes [lmap pr $p x $ls {list [lindex $pr 0] {*}$x}]
            incr mid [::accu::bisect_transit $what $probes $t $vdd $::post::band $tread ::post::undecided]
        }
    }
    return [dict create reads_undecided $mid]
}
