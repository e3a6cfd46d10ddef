#!/usr/bin/env tclsh
# tdc_density.tcl: the behavioural code-density loop of the whole TDC ("High-precision
# time-interval measurement techniques and methods", sec. 4.5, eq. 10-11),
# fed only by measured figures of one corner:
#   phase delays   tb_coarse_tau (tau_p0..15; at mc every draw's TAUS line)
#   residue error  tb_residue_sweep (out - r about its offset, interpolated in r; at mc the
#                  tt_27 sweep: the sweep is not run under mismatch)
#   fine stage     tb_fine_dnl thresholds (cell delay minus latch offset, every draw)
# Intervals T spread evenly over one lap: N, C from the last phase edge before T, the
# residue r = T - that edge carried with its error, the fine code from the thresholds by
# the encoder's rule (flow/lib/decode.tcl fine_code); code = (16 C + N) 16 + A over the
# lap's 256 codes; DNL_i = n_i / n_avg - 1, INL = running sum; the figures are the worst
# over the draws. Mismatch draws pair coarse draw j with fine draw j: the two are separate
# circuits drawn apart, so the pairing is arbitrary. Their counts may differ (the short form
# runs 10 coarse and 20 fine draws): the first min of the two pair up, the rest are left out,
# and the run says so (a 'note:' line, figures ndraw_phase and ndraw_fine beside ndraw). No
# draw at all (no phase delays, no thresholds, no residue points) is an error, never zeros.
#   tclsh flow/tdc_density.tcl <corner>  ->  build/meas/tdc_density/<corner>.tsv
source [file join [file dirname [info script]] lib spec.tcl]
source [file join $::accu::root flow lib decode.tcl]

# phase_draws: list of 16-delay lists (one per draw) from tb_coarse_tau at corner c
proc ::accu::phase_draws {c} {
    if {$c eq "mc"} {
        set log [file join [::accu::sim_dir coarse_tau mc] ngspice.log]
        if {![file exists $log]} { error "coarse_tau at mc has no log ($log): run it first" }
        set out {}
        foreach line [split [slurp $log] \n] {
            if {[regexp {^TAUS\s+\S+\s+(.*)$} [string trim $line \"] -> v]} {
                if {[llength $v] != 16} { error "TAUS line with [llength $v] delays, 16 expected, in $log" }
                lappend out $v
            }
        }
        if {![llength $out]} { error "no TAUS lines (phase-delay draws) in $log" }
        return $out
    }
    set d [read_meas [meas_path coarse_tau $c]]
    return [list [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { dict get $d tau_p$i }]]
}

# fine_draws: list of 16-threshold lists (one per draw) from tb_fine_dnl at corner c
proc ::accu::fine_draws {c} {
    set p [file join [::accu::sim_dir fine_dnl $c] thresholds.tsv]
    if {![file exists $p]} { error "fine_dnl thresholds missing ($p): run fine_dnl at $c first" }
    set out {}
    foreach line [split [string trim [slurp $p]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend out [lrange [split $line \t] 1 end]
    }
    if {![llength $out]} { error "fine_dnl thresholds file has no draws ($p)" }
    return $out
}

# residue_err: sorted {r err} pairs (s) of the residue sweep at corner c, err about the offset
proc ::accu::residue_err {c} {
    set src [expr {$c eq "mc" ? "tt_27" : $c}]
    set p [file join [::accu::sim_dir residue_sweep $src] residue.tsv]
    if {![file exists $p]} { error "residue sweep table missing ($p): run residue_sweep at $src first" }
    set pts {}
    foreach line [split [string trim [slurp $p]] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] j n r out
        lappend pts [list [expr {$r * 1e-12}] [expr {($out - $r) * 1e-12}]]
    }
    if {![llength $pts]} { error "residue sweep table has no points ($p)" }
    set off [expr {[tcl::mathop::+ {*}[lmap p $pts {lindex $p 1}]] / [llength $pts]}]
    return [lsort -real -index 0 [lmap p $pts {list [lindex $p 0] [expr {[lindex $p 1] - $off}]}]]
}

# interp: the error at r, linear between the sweep's points, held beyond its ends
proc ::accu::interp {pts r} {
    if {$r <= [lindex $pts 0 0]} { return [lindex $pts 0 1] }
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a ra ea; lassign $b rb eb
        if {$r <= $rb} { return [expr {$rb > $ra ? $ea + ($eb - $ea) * ($r - $ra) / ($rb - $ra) : $eb}] }
    }
    return [lindex $pts end 1]
}

# density: {dnl_max inl_max} over one lap for phase delays taus, thresholds thr, residue error res
proc ::accu::density {taus thr res {per_code 40}} {
    set edges {0.0}
    foreach t [lrange $taus 0 end-1] { lappend edges [expr {[lindex $edges end] + $t}] }
    set lap [expr {[lindex $edges end] + [lindex $taus end]}]
    set ncode 256
    set ns [expr {$ncode * $per_code}]
    set hist [lrepeat $ncode 0]
    set th1 [lindex $thr 0]
    set n 0
    for {set s 0} {$s < $ns} {incr s} {
        set t [expr {($s + 0.5) * $lap / $ns}]
        while {$n < 15 && [lindex $edges [expr {$n + 1}]] <= $t} { incr n }
        set r [expr {$t - [lindex $edges $n]}]
        set x [expr {$th1 + $r + [interp $res $r]}]
        set a [fine_code [lmap th $thr {expr {$th <= $x}}]]
        set code [expr {16 * $n + $a}]
        lset hist $code [expr {[lindex $hist $code] + 1}]
    }
    return [dnl_inl $hist $per_code]
}

# dnl_inl: {max |DNL| max |INL|} of a code histogram hist with per_code hits per ideal code
proc ::accu::dnl_inl {hist per_code} {
    set dmax 0; set imax 0; set inl 0
    foreach h $hist {
        set dnl [expr {double($h) / $per_code - 1}]
        set inl [expr {$inl + $dnl}]
        set dmax [expr {max($dmax, abs($dnl))}]
        set imax [expr {max($imax, abs($inl))}]
    }
    return [list $dmax $imax]
}

# density_worst: dict dnl_max inl_max (the worst over the draws) ndraw ndraw_phase ndraw_fine
# of phase-delay draws pd, fine-threshold draws fd (draw j with draw j, the first min of the
# two counts) and residue error res; an error names an input with no draw
proc ::accu::density_worst {pd fd res} {
    if {![llength $pd]} { error "no phase-delay draws (tb_coarse_tau tau_p0..15 or TAUS lines)" }
    if {![llength $fd]} { error "no fine-threshold draws (tb_fine_dnl thresholds.tsv)" }
    if {![llength $res]} { error "no residue-error points (tb_residue_sweep residue.tsv)" }
    set j 0
    foreach d $pd { if {[llength $d] != 16} { error "phase draw $j has [llength $d] delays, 16 expected" }; incr j }
    set j 0
    foreach d $fd { if {[llength $d] != 16} { error "fine draw $j has [llength $d] thresholds, 16 expected" }; incr j }
    set nd [expr {min([llength $pd], [llength $fd])}]
    set dw 0; set iw 0
    for {set j 0} {$j < $nd} {incr j} {
        lassign [density [lindex $pd $j] [lindex $fd $j] $res] dm im
        set dw [expr {max($dw, $dm)}]; set iw [expr {max($iw, $im)}]
    }
    return [dict create dnl_max $dw inl_max $iw ndraw $nd ndraw_phase [llength $pd] ndraw_fine [llength $fd]]
}

if {[info script] eq $::argv0} {
    set c [lindex $argv 0]
    if {$c eq ""} { puts stderr "usage: tclsh flow/tdc_density.tcl <corner>"; exit 2 }
    set out [::accu::meas_path tdc_density $c]
    file delete -force $out
    if {[catch {
        set pd [::accu::phase_draws $c]; set fd [::accu::fine_draws $c]; set res [::accu::residue_err $c]
        set w [::accu::density_worst $pd $fd $res]
        dict with w {}
        if {$ndraw_phase != $ndraw_fine} {
            puts "  tdc_density @ $c: note: $ndraw_phase phase-delay draws, $ndraw_fine fine draws: the first $ndraw of each pair up"
        }
        ::accu::write_meas $out $w
    } e]} { puts stderr "FAIL tdc_density @ $c: $e"; exit 1 }
    puts "  tdc_density @ $c: [string map {\n { } \t =} [string trim [::accu::slurp $out]]]"
}
