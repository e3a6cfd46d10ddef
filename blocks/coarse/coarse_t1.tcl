# coarse_t1.tcl: post script of tb_coarse_t1 (sourced by flow/sim.tcl).
# Decodes every RAW point with the readout model flow/lib/decode.tcl and returns the
# error figures in coarse codes.
source [file join $::accu::root flow lib decode.tcl]

# t1_worst: {t1_err_max t1_err_far t1_lap_err} of the points' errors {err dmin} (codes; dmin
# the distance to the nearest phase edge, s): the largest |err|, the largest |err| of the
# points more than 5 ps from an edge, and how many points are 8 codes or more off
proc ::post::t1_worst {pts} {
    set emax 0; set efar 0; set elap 0
    foreach p $pts {
        lassign $p err dmin
        set ae [expr {abs($err)}]
        set emax [expr {max($emax, $ae)}]
        if {$dmin > 5e-12} { set efar [expr {max($efar, $ae)}] }
        if {$ae >= 8} { incr elap }
    }
    return [list $emax $efar $elap]
}

# read_errors: the points read while a bit still moved (MOVING j bit vmin vmax), and a log
# without the WINDOW line (the read window was not measured), each as a message
proc ::post::read_errors {log} {
    set errs {}
    if {[regexp -line {^NOWINDOW\s+(.*)$} $log -> why]} {
        lappend errs "no read window: $why"
    } elseif {![regexp -line {^WINDOW\s+\S+\s+\S+} $log]} { lappend errs "no WINDOW line: the read window was not measured" }
    foreach line [split $log \n] {
        if {[regexp {^MOVING\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> j bit lo hi]} {
            lappend errs [format "point %d: bit %s crossed VDD/2 at the read (%.2f to %.2f V from 0.1 ns before it to the run's end)" [expr {round($j)}] $bit $lo $hi]
        }
    }
    return $errs
}

# figures: RAW lines -> t1_err_max, t1_err_far (points > 5 ps from a phase edge),
# t1_lap_err (errors of 8 codes or more: a lap-boundary failure), npts
proc ::post::figures {log figs dir} {
    set pts {}; set n 0
    set rows "# point\tq\ta\tb0\tC\tN\tcode\tideal\terr\tedge_ps\n"
    foreach line [split $log \n] {
        if {![regexp {^RAW\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> j qw aw bw ideal dmin]} continue
        set qw [expr {round($qw)}]
        set q {}
        for {set i 0} {$i < 16} {incr i} { lappend q [expr {($qw >> $i) & 1}] }
        lassign [::accu::lap_decode $q [expr {round($aw)}] [expr {round($bw)}]] c nn
        set code [expr {$c*16 + $nn}]
        set err [expr {$code - (round($ideal) - 1)}]
        lappend pts [list $err $dmin]
        incr n
        append rows "[expr {round($j)}]\t$qw\t[expr {round($aw)}]\t[expr {round($bw)}]\t$c\t$nn\t$code\t[expr {round($ideal) - 1}]\t$err\t[format %.2f [expr {$dmin*1e12}]]\n"
    }
    if {$n == 0} { error "no RAW points in the log" }
    set werr [read_errors $log]
    if {[llength $werr]} { error "read window: [join $werr {; }]" }
    lassign [t1_worst $pts] emax efar elap
    ::accu::spit [file join $dir t1_points.tsv] $rows
    return [dict create t1_err_max $emax t1_err_far $efar t1_lap_err $elap npts $n]
}
