# flop_window.tcl: post script of tb_flop_window (sourced by flow/sim.tcl): the checks of the
# deck's reads (flow/lib/bisect.tcl, from its READ, BRACKET and SETTLE lines): the read at
# least the margin past clock + tcq_read, both flops at the largest overdrive resolved at
# it, neither bisection ended at an end of its bracket, no read caught q in transition
# farther than the band from the final threshold (t_rise for the rising data, t_fall for
# the falling). Figure: reads_mid, the reads in transition within the band.
source [file join $::accu::root flow lib bisect.tcl]

# the distance from the final threshold within which a read may catch q in transition:
# 1 ps, under 1 % of a coarse tau (t_rise places the STOP of the coarse benches within a
# tau of 106..136 ps); the extracted flop at tt_27 catches q in transition 0.57 ps from
# t_rise at its read
set ::post::band 1e-12

# figures: reads_mid; the checks of the reads (see the header)
proc ::post::figures {log figs dir} {
    lassign [::accu::log_line $log READ 9] vdd tck tcq margin tread qr qrb qf qfb
    ::accu::read_margin $tread $tck $tcq $margin
    set why "clock [::accu::ns $tck] ns, tcq [::accu::ps $tcq] ps"
    # the data edge 300 ps ahead: q of the flop on d rises, q of the flop on db falls
    ::accu::read_resolved "the rising-data flop's q at the largest overdrive" $qr 1 $vdd $tread $why
    ::accu::read_resolved "the rising-data flop's qb at the largest overdrive" $qrb 0 $vdd $tread $why
    ::accu::read_resolved "the falling-data flop's q at the largest overdrive" $qf 0 $vdd $tread $why
    ::accu::read_resolved "the falling-data flop's qb at the largest overdrive" $qfb 1 $vdd $tread $why
    lassign [::accu::log_line $log BRACKET 3] lo hi n
    set n [expr {round($n)}]
    set qs [dict create 0 {} 1 {}]
    foreach l [split $log \n] {
        set l [string trim $l \"]
        if {![regexp {^SETTLE\s+(\S+)\s+(\S+)\s+(.*)$} $l -> pol s rest]} continue
        if {$pol ni {0 1}} { error "SETTLE line of polarity '$pol', 0 or 1 expected" }
        dict lappend qs $pol [lindex [::accu::log_numbers "SETTLE $pol $s" $rest 1] 0]
    }
    set mid 0
    foreach pol {0 1} fig {t_rise t_fall} what {"t_rise (data rising)" "t_fall (data falling)"} {
        if {[llength [dict get $qs $pol]] != $n} { error "$what: [llength [dict get $qs $pol]] SETTLE lines, $n expected" }
        if {![dict exists $figs $fig]} { error "figure $fig missing" }
        # the rising data's flop took the new value when q rose above vdd/2; the falling's when it fell
        lassign [::accu::bisect_probes $lo $hi [dict get $qs $pol] [expr {$vdd / 2.0}] [expr {$pol == 0}]] p t
        if {abs($t - [dict get $figs $fig]) > 1e-15} { error "$fig ([dict get $figs $fig]) is not the threshold of its SETTLE reads ($t)" }
        ::accu::bisect_end $what $t $lo $hi $n
        incr mid [::accu::bisect_transit $what $p $t $vdd $::post::band $tread]
    }
    return [dict create reads_mid $mid]
}
