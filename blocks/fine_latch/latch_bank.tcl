# latch_bank.tcl: post script of tb_latch_bank (sourced by flow/sim.tcl): every draw's 16
# latch offsets as figures off_<draw>_<latch> (read by blocks/fine_line/fine_dnl.tcl), their
# pooled sigma and the largest one.

# off_stats: {off_sigma off_max} of latch offsets all: their pooled sigma sqrt(mean off^2)
# and the largest |off|
proc ::post::off_stats {all} {
    if {[llength $all] == 0} { error "no latch offsets" }
    set ss 0.0
    foreach o $all { set ss [expr {$ss + $o * $o}] }
    return [list [expr {sqrt($ss / [llength $all])}] [tcl::mathfunc::max {*}[lmap o $all {expr {abs($o)}}]]]
}

# figures: off_j_n for every draw j and latch n, off_sigma, off_max
proc ::post::figures {log figs dir} {
    set out [dict create]
    set all {}
    foreach line [split $log \n] {
        if {![regexp {^"?OFF\s+(\S+)\s+([^"]*)"?$} [string trim $line] -> j rest]} continue
        set v $rest
        if {[llength $v] != 16} { error "OFF $j has [llength $v] numbers, 16 expected" }
        set j [expr {round($j)}]
        set n 0
        foreach o $v { dict set out off_${j}_[incr n] $o; lappend all $o }
    }
    if {[llength $all] == 0} { error "no OFF lines in the log" }
    lassign [off_stats $all] sig omax
    dict set out off_sigma $sig
    dict set out off_max $omax
    return $out
}
