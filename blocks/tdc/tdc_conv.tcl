# tdc_conv.tcl: post script of tb_tdc_conv (sourced by flow/sim.tcl).
# Decodes every conversion of the train (phase bits, lap count, parity, fine thermometer)
# with the readout's rules (flow/lib/decode.tcl) into code = (16 C + N) 16 + A, holds it
# against the ideal (t_dec - launch edge) / LSB, LSB = tau/16 with tau the mean phase step
# of conversion 0, and gives the worst error about the best constant offset (half the
# spread of code - ideal), in LSB; also the conversion current i_conv. A range-top
# conversion (the bench's counter preset skipped pre laps) adds those laps to its ideal,
# and c_top is the largest C such a conversion decoded (the range's last lap is C = 2046).
source [file join $::accu::root flow lib decode.tcl]
source [file join $::accu::root blocks residue residue_sweep.tcl]

# bits: the low n bits of the integer w as a list, bit 0 first
proc ::post::bits {w n} {
    set w [expr {round($w)}]
    return [lmap i [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0 [expr {$n - 1}]] {expr {($w >> $i) & 1}}]
}

# err_span: {lo hi} of the conversions' errors errs (code - ideal, LSB): the worst error
# about the best constant offset is (hi - lo) / 2, that offset (hi + lo) / 2
proc ::post::err_span {errs} {
    if {![llength $errs]} { error "no conversion errors" }
    return [list [tcl::mathfunc::min {*}$errs] [tcl::mathfunc::max {*}$errs]]
}

# c_top: the largest lap count C of the range-top conversions (pre > 0) among {C pre} pairs,
# -1 when there is none
proc ::post::c_top {cps} {
    set ctop -1
    foreach cp $cps {
        lassign $cp c pre
        if {round($pre) > 0} { set ctop [expr {max($ctop, $c)}] }
    }
    return $ctop
}

# figures: conv_err_lsb, launch_dev_ps, npts, i_conv, c_top (table in conv.tsv)
proc ::post::figures {log figs dir} {
    lassign [train $log 11] edges pts l0
    # every conversion read settled (flow/lib/train.tcl), or the bench fails naming the event
    set werr [::accu::train_window_errors $log [lmap p $pts {expr {round([lindex $p 0])}}]]
    if {[llength $werr]} { error "read window: [join $werr {; }]" }
    set e0 [dict get $edges 0]
    set lsb [expr {([dict get $edges 32] - $e0) / 32.0 / 16.0}]
    set errs {}; set lrels {}; set cps {}
    set rows "# point\tC\tN\tA\tcode\tideal\terr\n"
    foreach p $pts {
        lassign $p j qw tdm tsr ttr lrel ts aw bw fw pre
        lappend lrels $lrel
        lassign [::accu::lap_decode [bits $qw 16] [expr {round($aw)}] [expr {round($bw)}]] c n
        set a [::accu::fine_code [bits $fw 16]]
        set code [expr {(16 * $c + $n) * 16 + $a}]
        # a range-top conversion's preset skipped pre laps of 16 * 16 LSB
        set ideal [expr {($tdm - ($ts + $lrel)) / $lsb + 256 * round($pre)}]
        set e [expr {$code - $ideal}]
        lappend cps [list $c $pre]
        lappend errs $e
        append rows "[expr {round($j)}]\t$c\t$n\t$a\t$code\t[format %.2f $ideal]\t[format %.2f $e]\n"
    }
    lassign [err_span $errs] lo hi
    set ldev [launch_dev $lrels $l0]
    set ctop [c_top $cps]
    append rows "# offset (mid-range) [format %.2f [expr {($hi + $lo) / 2}]] LSB\n"
    ::accu::spit [file join $dir conv.tsv] $rows
    set iconv [expr {[dict get $figs i_core_run] + [dict get $figs i_dll_ref] + [dict get $figs q_end] / 1e-6}]
    return [dict create conv_err_lsb [expr {($hi - $lo) / 2}] launch_dev_ps [expr {$ldev * 1e12}] \
                npts [llength $pts] i_conv $iconv c_top $ctop]
}
