# latch_bank.tcl: post script of tb_latch_bank (sourced by flow/sim.tcl): every draw's 16
# latch offsets as figures off_<draw>_<latch> (read by blocks/fine_line/fine_dnl.tcl), their
# pooled sigma and the largest one; and the checks of the deck's reads (flow/lib/bisect.tcl,
# from its READ, BRACKET, C0, SETTLE and THR lines): the read at least the margin past
# clock + tcq, latch 1 at the largest overdrive resolved at it, no bisection ended at an end
# of its bracket, no read caught q in transition farther than the band from that latch's
# final threshold. The reads in transition within the band are counted (reads_mid).
source [file join $::accu::root flow lib bisect.tcl]

# the distance from a latch's final threshold within which a read may catch q in transition
set ::post::band 0.5e-12

# off_stats: {off_sigma off_max} of latch offsets all: their pooled sigma sqrt(mean off^2)
# and the largest |off|
proc ::post::off_stats {all} {
    if {[llength $all] == 0} { error "no latch offsets" }
    set ss 0.0
    foreach o $all { set ss [expr {$ss + $o * $o}] }
    return [list [expr {sqrt($ss / [llength $all])}] [tcl::mathfunc::max {*}[lmap o $all {expr {abs($o)}}]]]
}

# settle_lines: dict run -> list of per-step level lists from the SETTLE lines ('SETTLE <run>
# <step> <n levels>'; run c0 is the common instant's bisection, one level a step)
proc ::post::settle_lines {log} {
    set d [dict create]
    foreach l [split $log \n] {
        set l [string trim $l \"]
        if {![regexp {^SETTLE\s+(\S+)\s+(\S+)\s+(.*)$} $l -> j s rest]} continue
        set n [expr {$j eq "c0" ? 1 : 16}]
        if {$j ne "c0"} { set j [expr {round($j)}] }
        dict lappend d $j [::accu::log_numbers "SETTLE $j $s" $rest $n]
    }
    return $d
}

# figures: off_j_n for every draw j and latch n, off_sigma, off_max, reads_mid; the checks
# of the reads (see the header)
proc ::post::figures {log figs dir} {
    lassign [::accu::log_line $log READ 7] vdd tck tcq margin tread qclo qbclo
    ::accu::read_margin $tread $tck $tcq $margin
    set why "clock [::accu::ns $tck] ns + tcq [::accu::ps $tcq] ps + margin [::accu::ps $margin] ps"
    ::accu::read_resolved "latch 1's q at the largest overdrive" $qclo 1 $vdd $tread $why
    ::accu::read_resolved "latch 1's qb at the largest overdrive" $qbclo 0 $vdd $tread $why
    lassign [::accu::log_line $log BRACKET 5] clo chi nc0 wd nd
    lassign [::accu::log_line $log C0 1] c0
    set vh [expr {$vdd / 2.0}]
    set nc0 [expr {round($nc0)}]; set nd [expr {round($nd)}]
    set settle [settle_lines $log]
    # c0's bisection (latch 1, mismatch off)
    set q0 [expr {[dict exists $settle c0] ? [concat {*}[dict get $settle c0]] : {}}]
    if {[llength $q0] != $nc0} { error "[llength $q0] SETTLE c0 lines, $nc0 expected" }
    dict unset settle c0
    lassign [::accu::bisect_probes $clo $chi $q0 $vh] p0 t0
    if {abs($t0 - $c0) > 1e-15} { error "C0 line ($c0) is not the threshold of the SETTLE c0 lines ($t0)" }
    ::accu::bisect_end "c0 (latch 1, mismatch off)" $c0 $clo $chi $nc0
    set mid [::accu::bisect_transit "c0 (latch 1, mismatch off)" $p0 $c0 $vdd $::post::band $tread]
    set out [dict create]
    set all {}
    set nthr 0
    set lo [expr {$c0 - $wd}]; set hi [expr {$c0 + $wd}]
    foreach line [split $log \n] {
        set l [string trim $line \"]
        if {[regexp {^THR\s+(\S+)\s+(.*)$} $l -> j rest]} {
            set th [::accu::log_numbers "THR $j" $rest 16]
            set j [expr {round($j)}]
            incr nthr
            set ns [expr {[dict exists $settle $j] ? [llength [dict get $settle $j]] : 0}]
            if {$ns != $nd} { error "draw $j: $ns SETTLE lines, $nd expected" }
            for {set n 0} {$n < 16} {incr n} {
                set what "draw $j latch [expr {$n + 1}]"
                set qs [lmap r [dict get $settle $j] {lindex $r $n}]
                lassign [::accu::bisect_probes $lo $hi $qs $vh] pn tn
                set t [lindex $th $n]
                if {abs($tn - $t) > 1e-15} { error "$what: THR ($t) is not the threshold of its SETTLE reads ($tn)" }
                ::accu::bisect_end $what $t $lo $hi $nd
                incr mid [::accu::bisect_transit $what $pn $t $vdd $::post::band $tread]
            }
            continue
        }
        if {![regexp {^OFF\s+(\S+)\s+(.*)$} $l -> j rest]} continue
        set v [regexp -all -inline {\S+} $rest]
        if {[llength $v] != 16} { error "OFF $j has [llength $v] numbers, 16 expected" }
        set j [expr {round($j)}]
        set n 0
        foreach o $v { dict set out off_${j}_[incr n] $o; lappend all $o }
    }
    if {[llength $all] == 0} { error "no OFF lines in the log" }
    if {$nthr != [dict size $settle]} { error "$nthr THR lines for [dict size $settle] draws of SETTLE lines" }
    if {[llength $all] != 16 * $nthr} { error "[expr {[llength $all] / 16}] OFF lines for $nthr draws" }
    lassign [off_stats $all] sig omax
    dict set out off_sigma $sig
    dict set out off_max $omax
    dict set out reads_mid $mid
    return $out
}
