# coarse_tau.tcl: post script of tb_coarse_tau (sourced by flow/sim.tcl). The deck prints raw
# numbers per draw (draw_steady, draw_lap1, draw_curr, TAUS; blocks/ring_cell/ring_tau.tcl
# describes the lines and holds the lap reductions); every reduction is here. The TAUS lines
# are also read by flow/tdc_density.tcl (every draw's phase delays at mc).
# Per draw: mean tau, spread (max - min of the 16 phase delays, LSB = tau/k), mean square
# deviation, the first lap's worst per-phase |excess| and its signed mean, the currents.
# Over the draws: mean tau, worst spread, pooled sigma, worst first lap, the first-lap mean
# of largest magnitude, mean currents; tau_p0..15 when the deck ran one draw (the corners),
# from the TAUS line (the 6 digits ngspice printed them with before).
source [file join [file dirname [info script]] .. ring_cell ring_tau.tcl]

# figures: tb_coarse_tau's figures from the raw draws (see the header)
proc ::post::figures {log figs dir} {
    set k [dict get $::accu::param k]
    set nd [ndraw $log]
    set steady [rows $log draw_steady 16 $nd]
    set lap1s  [rows $log draw_lap1 16 $nd]
    set curs   [rows $log draw_curr 2 $nd]
    # the TAUS lines (6 digits) must carry the same phase delays as draw_steady
    set taus6 [taus_rows $log $nd]
    for {set d 0} {$d < $nd} {incr d} { same_taus [lindex $taus6 $d] [lindex $steady $d] $d }
    set taus_d {}; set spread_d {}; set var_d {}; set fw_d {}; set fm_d {}; set ir_d {}; set ic_d {}
    set tab "# draw\ttau (s)\tspread (LSB)\tsigma (LSB)\tfirst lap worst (LSB)\tfirst lap mean (LSB)\ti_ring (A)\ti_coarse (A)\n"
    set d 0
    foreach taus $steady lap1 $lap1s cur $curs {
        lassign [first_lap $taus $lap1 $k] fw fm
        lassign $cur ivddr ivdd
        # ngspice's supply currents are negative into the circuit
        set ir [expr {-$ivddr}]
        set ic [expr {-($ivddr + $ivdd)}]
        lappend taus_d [mean $taus]
        lappend spread_d [spread_lsb $taus $k]
        lappend var_d [var_lsb2 $taus $k]
        lappend fw_d $fw
        lappend fm_d $fm
        lappend ir_d $ir
        lappend ic_d $ic
        append tab [join [list $d [lindex $taus_d end] [format %.4f [lindex $spread_d end]] \
            [format %.4f [expr {sqrt([lindex $var_d end])}]] [format %.4f $fw] [format %.4f $fm] $ir $ic] \t]\n
        incr d
    }
    if {$dir ne ""} { ::accu::spit [file join $dir draws.tsv] $tab }
    set out [dict create tau [fmt [mean $taus_d]] tau_spread_lsb [fmt [greatest $spread_d]] \
                 tau_sigma_lsb [fmt [expr {sqrt([mean $var_d])}]] \
                 first_lap_excess_lsb [fmt [greatest $fw_d]] first_lap_mean_lsb [fmt [worst_signed $fm_d]] \
                 i_ring [fmt [mean $ir_d]] i_coarse [fmt [mean $ic_d]]]
    if {$nd == 1} {
        for {set j 0} {$j < 16} {incr j} { dict set out tau_p$j [lindex $taus6 0 $j] }
    }
    return $out
}
