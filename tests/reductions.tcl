#!/usr/bin/env tclsh
# reductions.tcl: every worst/least/greatest reduction that the flow judges or reports, each
# fed unequal inputs in both orders and held to the value expected, so that a min in place of
# a max (a best-of in place of a worst-of, a dropped abs() where both signs count) fails:
#   flow/tdc_density.tcl       max |DNL| and |INL| of a draw, the worst over draws, no draw
#                              is an error (end to end too), a draw-count mismatch is said
#   blocks/residue             err_max (|out - r - offset|), launch_dev
#   blocks/tdc                 conv_err (hi - lo) / 2, c_top
#   blocks/coarse              t1_err_max, t1_err_far (|err|)
#   blocks/dll                 dither, lock time (backward scan), settled offset, locked
#   blocks/fine_latch          off_max (max |off|), off_sigma
#   flow/lib/hand.tcl          slowest / fastest corner tau, worst ring current
#   flow/lib/unmet.tcl         best_agrees tolerance max(|b|, |v|)
# Procs are called as the flow calls them (post scripts sourced into ::post); no ngspice, no
# measured build; writes only build/tests/reductions/. One line per check, "PASS  <name>" or
# "FAIL  <name>: <why>"; last line 'N passed, N failed'; exit 1 on a failure.
#   tclsh tests/reductions.tcl
source [file join [file dirname [info script]] .. flow lib spec.tcl]
source [file join $::accu::root flow lib hand.tcl]
source [file join $::accu::root flow tdc_density.tcl]
source [file join $::accu::root tests harness.tcl]

set scratch [file join $::accu::root build tests reductions]
file delete -force $scratch
file mkdir $scratch

# same: numbers equal to a part in 1e9 (text compared as text)
proc same {got want} {
    if {[::accu::is_number $got] && [::accu::is_number $want]} {
        return [expr {abs($got - $want) <= 1e-9 * max(abs($got), abs($want)) + 1e-30}]
    }
    return [expr {$got eq $want}]
}

# value: check that script (run at global level) returns want (a list: element by element)
proc value {name script want} {
    if {[catch {uplevel #0 $script} got]} { result 0 $name "error: $got"; return }
    set ok [expr {[llength $got] == [llength $want]}]
    foreach g $got w $want { if {![same $g $w]} { set ok 0 } }
    result $ok $name "got {$got}, expected {$want}"
}

# fails: check that script (run at global level) raises an error whose message matches glob pat
proc fails {name script pat} {
    if {![catch {uplevel #0 $script} got]} { result 0 $name "no error: returned {$got}"; return }
    result [string match $pat $got] $name "error '$got' does not match '$pat'"
}

# load_post: source a bench's post script into a fresh ::post, as flow/sim.tcl does
proc load_post {path} {
    catch {namespace delete ::post}
    namespace eval ::post {}
    uplevel #0 [list source [file join $::accu::root $path]]
}

# ---- flow/tdc_density.tcl: one draw's max |DNL| and |INL| ---------------------------------
# hist {0 3 3 2} at 2 per code: DNL {-1 .5 .5 0}, INL {-1 -.5 0 0}; reversed: DNL {0 .5 .5 -1},
# INL {0 .5 1 0}. The worst magnitudes are 1 both ways; without abs() or with min they are not.
value "density dnl_inl: hist {0 3 3 2} -> max |DNL| 1, max |INL| 1" {::accu::dnl_inl {0 3 3 2} 2} {1.0 1.0}
value "density dnl_inl: hist {2 3 3 0} -> max |DNL| 1, max |INL| 1" {::accu::dnl_inl {2 3 3 0} 2} {1.0 1.0}
value "density dnl_inl: hist {1 2 3 2} -> max |DNL| 0.5, max |INL| 0.5" {::accu::dnl_inl {1 2 3 2} 2} {0.5 0.5}
value "density dnl_inl: hist {2 3 2 1} -> max |DNL| 0.5, max |INL| 0.5" {::accu::dnl_inl {2 3 2 1} 2} {0.5 0.5}

# synthetic draws: 16 phases of 100 ps, thresholds 1 LSB apart (LSB = tau/16), no residue
# error; a bad draw has one phase 0.9 LSB long (its last fine code 1.9 LSB wide)
set tau 100e-12
set lsb [expr {$tau / 16}]
set good_taus [lrepeat 16 $tau]
set bad_taus [lreplace $good_taus 5 5 [expr {$tau + 0.9 * $lsb}]]
set thr [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {expr {1e-12 + $i * $lsb}}]
set res [list [list 0.0 0.0] [list $tau 0.0]]
lassign [::accu::parse_limit [dict get [lindex [lmap r [lindex [::accu::read_spec [file join $::accu::root spec spec.tsv]] 0] {
    expr {[dict get $r id] eq "tdc_dnl" ? $r : [continue]}}] 0] project_limit]] dnl_op dnl_lim
set dnl_limit [list $dnl_op $dnl_lim]
result [expr {$dnl_limit eq {< 0.8}}] "density: spec row tdc_dnl holds '< 0.8'" "spec says '$dnl_limit'"
if {[catch {::accu::density $good_taus $thr $res} g]} { set g {9 9} }
result [expr {[lindex $g 0] < 0.05 && [lindex $g 1] < 0.05}] "density: an ideal draw has max |DNL|, |INL| < 0.05" "got {$g}"
if {[catch {::accu::density $bad_taus $thr $res} b]} { set b {0 0} }
result [expr {[lindex $b 0] > 0.8 && [lindex $b 0] < 1.0}] "density: one phase 0.9 LSB long -> max |DNL| 0.8..1.0" "got {$b}"

# worst over draws: 5 draws, the bad one first, in the middle or last; 4 good alone
foreach pos {0 2 4} {
    set pd [lrepeat 5 $good_taus]
    lset pd $pos $bad_taus
    set fd [lrepeat 5 $thr]
    set name "density_worst: 5 draws, bad draw $pos"
    if {[catch {::accu::density_worst $pd $fd $res} w]} { result 0 $name "error: $w"; continue }
    result [expr {[same [dict get $w dnl_max] [lindex $b 0]] && [same [dict get $w inl_max] [lindex $b 1]]}] \
        "$name -> the bad draw's DNL, INL" "got dnl_max [dict get $w dnl_max] inl_max [dict get $w inl_max], bad draw {$b}"
    result [expr {![::accu::within $dnl_limit [dict get $w dnl_max]]}] "$name -> fails tdc_dnl (< 0.8)" \
        "dnl_max [dict get $w dnl_max] passes"
}
if {[catch {::accu::density_worst [lrepeat 4 $good_taus] [lrepeat 4 $thr] $res} w]} { set w {dnl_max 9} }
result [::accu::within $dnl_limit [dict get $w dnl_max]] "density_worst: 4 good draws -> passes tdc_dnl (< 0.8)" "dnl_max [dict get $w dnl_max]"
# the same bad fine draw (threshold 8 moved 0.9 LSB late) paired with good phase draws, both orders
set bad_thr [lreplace $thr 8 8 [expr {[lindex $thr 8] + 0.9 * $lsb}]]
foreach fd [list [list $bad_thr $thr $thr] [list $thr $thr $bad_thr]] tag {first last} {
    set name "density_worst: bad fine draw $tag of 3"
    if {[catch {::accu::density_worst [lrepeat 3 $good_taus] $fd $res} w]} { result 0 $name "error: $w"; continue }
    result [expr {[dict get $w dnl_max] > 0.8}] "$name -> dnl_max > 0.8" "dnl_max [dict get $w dnl_max]"
}

# no draw: an error naming the missing input, never zeros
fails "density_worst: no phase draws -> error" {::accu::density_worst {} [list $thr] $res} "*phase-delay draws*"
fails "density_worst: no fine draws -> error" {::accu::density_worst [list $good_taus] {} $res} "*fine-threshold draws*"
fails "density_worst: no residue points -> error" {::accu::density_worst [list $good_taus] [list $thr] {}} "*residue*"
fails "density_worst: a fine draw of 15 thresholds -> error" {::accu::density_worst [list $good_taus] [list [lrange $thr 1 end]] $res} "*fine draw 0 has 15*"
# counts that differ: the first min pair up, both counts kept
value "density_worst: 3 phase draws, 5 fine draws -> ndraw 3, both counts said" {
    set w [::accu::density_worst [lrepeat 3 $good_taus] [lrepeat 5 $thr] $res]
    list [dict get $w ndraw] [dict get $w ndraw_phase] [dict get $w ndraw_fine]
} {3 3 5}
value "density_worst: 5 phase draws, 3 fine draws -> ndraw 3, both counts said" {
    set w [::accu::density_worst [lrepeat 5 $good_taus] [lrepeat 3 $thr] $res]
    list [dict get $w ndraw] [dict get $w ndraw_phase] [dict get $w ndraw_fine]
} {3 5 3}

# end to end: tclsh flow/tdc_density.tcl mc on a synthetic build
# e2e: write the three inputs of an mc run under build dir b (taus: draws; thr: draws; res rows)
proc e2e_build {b taus thrs resrows} {
    set log ""
    set j 0
    foreach t $taus { append log "TAUS [incr j] [join $t { }]\n" }
    ::accu::spit [file join $b sim coarse_tau mc ngspice.log] $log
    set t "# draw\tthresholds r_1..r_16 (s)\n"
    set j 0
    foreach d $thrs { append t "[incr j]\t[join $d \t]\n" }
    ::accu::spit [file join $b sim fine_dnl mc thresholds.tsv] $t
    set t "# point\tN\tr_in_ps\tout_ps\n"
    foreach r $resrows { append t "[join $r \t]\n" }
    ::accu::spit [file join $b sim residue_sweep tt_27 residue.tsv] $t
}
# e2e_run: {exit output meas-text} of tdc_density at mc on build dir b
proc e2e_run {b} {
    lassign [run env ACCU_BUILD=$b ACCU_VIEW=sch tclsh [file join $::accu::root flow tdc_density.tcl] mc] rc out
    set m [file join $b meas tdc_density mc.tsv]
    return [list $rc $out [expr {[file exists $m] ? [::accu::slurp $m] : ""}]]
}
set resrows {{0 0 0.00 5.00} {1 3 50.00 55.00} {2 7 99.00 104.00}}
set b [file join $scratch e2e ok]
e2e_build $b [list $good_taus $bad_taus $good_taus] [lrepeat 5 $thr] $resrows
lassign [e2e_run $b] rc out m
result [expr {$rc == 0 && [regexp {dnl_max\t(\S+)} $m -> v] && $v > 0.8}] "tdc_density mc end to end: bad draw 2 of 3 -> dnl_max > 0.8" "exit $rc: $out"
result [expr {[string match "*note: 3 phase-delay draws, 5 fine draws: the first 3*" $out] && [string match "*ndraw_fine\t5*" $m]}] \
    "tdc_density mc end to end: 3 phase, 5 fine draws -> a note and both counts" "exit $rc: $out"
foreach {tag taus thrs rows pat} [list \
    "zero TAUS lines" {} [lrepeat 5 $thr] $resrows "*no TAUS lines*" \
    "an empty thresholds file" [list $good_taus] {} $resrows "*thresholds file has no draws*" \
    "an empty residue table" [list $good_taus] [list $thr] {} "*residue sweep table has no points*"] {
    set b [file join $scratch e2e [string map {{ } _} $tag]]
    e2e_build $b $taus $thrs $rows
    lassign [e2e_run $b] rc out m
    result [expr {$rc != 0 && [string match "*FAIL tdc_density @ mc: $pat" $out] && $m eq ""}] \
        "tdc_density mc end to end: $tag -> fails naming it, writes no figure" "exit $rc, figures '[string trim $m]': $out"
}

# ---- blocks/residue/residue_sweep.tcl ------------------------------------------------------
load_post blocks/residue/residue_sweep.tcl
# out - r - off = {0.5 -2 1} ps: the worst is 2 ps, the largest signed 1 ps, the least 0.5 ps
set xs {0.0 10e-12 20e-12}
set off 3e-12
set ys [lmap x $xs d {0.5e-12 -2e-12 1e-12} {expr {$x + $off + $d}}]
value "residue err_max: departures {0.5 -2 1} ps -> 2 ps" {::post::err_max $xs $ys $off} 2e-12
value "residue err_max: departures {1 -2 0.5} ps -> 2 ps" {::post::err_max [lreverse $xs] [lreverse $ys] $off} 2e-12
value "residue err_max: departures {-0.5 2 -1} ps -> 2 ps" {
    ::post::err_max $xs [lmap x $xs d {-0.5e-12 2e-12 -1e-12} {expr {$x + $off + $d}}] $off
} 2e-12
set l0 5e-9
set ls [lmap d {1e-12 -3e-12 2e-12} {expr {$l0 + $d}}]
value "residue launch_dev: launches {+1 -3 +2} ps from l0 -> 3 ps" {::post::launch_dev $ls $l0} 3e-12
value "residue launch_dev: launches {+2 -3 +1} ps from l0 -> 3 ps" {::post::launch_dev [lreverse $ls] $l0} 3e-12
value "residue launch_dev: launches {-1 +3 -2} ps from l0 -> 3 ps" {::post::launch_dev [lmap d {-1e-12 3e-12 -2e-12} {expr {$l0 + $d}}] $l0} 3e-12

# ---- blocks/tdc/tdc_conv.tcl ------------------------------------------------------------------
load_post blocks/tdc/tdc_conv.tcl
# conv_err = (hi - lo) / 2 about the mid-range offset (hi + lo) / 2
foreach errs {{-1.5 0.5 2.0} {2.0 0.5 -1.5}} {
    value "tdc_conv err_span: errors {$errs} -> lo -1.5, hi 2" [list ::post::err_span $errs] {-1.5 2.0}
    value "tdc_conv conv_err: errors {$errs} -> (hi - lo)/2 = 1.75" \
        "lassign \[::post::err_span {$errs}\] lo hi; expr {(\$hi - \$lo) / 2}" 1.75
}
fails "tdc_conv err_span: no conversions -> error" {::post::err_span {}} "*no conversion errors*"
set cps {{2045 1} {5 0} {2046 1} {3000 0}}
value "tdc_conv c_top: range-top C {2045 2046}, others {5 3000} -> 2046" {::post::c_top $cps} 2046
value "tdc_conv c_top: the same reversed -> 2046" {::post::c_top [lreverse $cps]} 2046
value "tdc_conv c_top: no range-top conversion -> -1" {::post::c_top {{5 0} {7 0}}} -1

# ---- blocks/coarse/coarse_t1.tcl --------------------------------------------------------------
load_post blocks/coarse/coarse_t1.tcl
# errors {-3 near an edge, 1, -2, 0}: err_max 3, err_far 2 (the -3 is 1 ps from an edge)
set pts {{-3 1e-12} {1 10e-12} {-2 8e-12} {0 20e-12}}
value "coarse_t1 t1_worst: errors {-3(edge) 1 -2 0} -> max 3, far 2, lap 0" {::post::t1_worst $pts} {3 2 0}
value "coarse_t1 t1_worst: the same reversed -> max 3, far 2, lap 0" {::post::t1_worst [lreverse $pts]} {3 2 0}
set pts {{3 1e-12} {-1 10e-12} {2 8e-12} {0 20e-12} {-9 2e-12}}
value "coarse_t1 t1_worst: errors {3(edge) -1 2 0 -9(edge)} -> max 9, far 2, lap 1" {::post::t1_worst $pts} {9 2 1}
value "coarse_t1 t1_worst: the same reversed -> max 9, far 2, lap 1" {::post::t1_worst [lreverse $pts]} {9 2 1}

# ---- blocks/dll/dll_lock.tcl --------------------------------------------------------------------
load_post blocks/dll/dll_lock.tcl
set dlsb 8e-12
set trel 40.1e-9
# cycles: the error (ps) of cycle i at t_release + (i + 1) 10 ns
proc cycles {eps} {
    set i 0
    lmap e $eps { list [expr {$::trel + [incr i] * 10e-9}] [expr {$e * 1e-12}] }
}
# settled on 1 ps (the last 8: mean 1, max 3, min -1: dither 0.25 LSB); an early cycle in the
# band (cycle 4), out again (cycle 5, 10 ps), in for good from cycle 6: t_lock 60 ns
set last8 {1 3 -1 2 0 1.5 0.5 1}
set from_above [cycles [concat {60 40 20 1 10 2 0} $last8]]
set from_below [cycles [concat {-60 -40 -20 1 -10 2 0} $last8]]
set last8r [cycles [concat {60 40 20 1 10 2 0} [lreverse $last8]]]
value "dll lock_figures: settling from above -> t_lock 60 ns" {dict get [::post::lock_figures $from_above $dlsb $trel] t_lock} 60e-9
value "dll lock_figures: settling from below -> t_lock 60 ns" {dict get [::post::lock_figures $from_below $dlsb $trel] t_lock} 60e-9
value "dll lock_figures: last 8 {1 3 -1 2 0 1.5 0.5 1} ps -> dither 0.25 LSB, offset 1 ps" {
    set f [::post::lock_figures $from_above $dlsb $trel]; list [dict get $f dither_lsb] [dict get $f pd_offset]
} {0.25 1e-12}
value "dll lock_figures: the last 8 reversed -> dither 0.25 LSB, offset 1 ps" {
    set f [::post::lock_figures $last8r $dlsb $trel]; list [dict get $f dither_lsb] [dict get $f pd_offset]
} {0.25 1e-12}
value "dll lock_figures: locked run -> locked 1" {dict get [::post::lock_figures $from_above $dlsb $trel] locked} 1
# settled 1.875 LSB from zero: locked; 2.5 LSB either side: not locked
foreach s {15 -15} {
    value "dll lock_figures: settled at $s ps (|offset| < 2 LSB) -> locked 1" \
        "dict get \[::post::lock_figures \[cycles {60 40 [lrepeat 12 $s]}\] $dlsb $trel\] locked" 1
}
foreach s {20 -20} {
    value "dll lock_figures: settled at $s ps (|offset| > 2 LSB) -> t_lock Inf, locked 0" \
        "set f \[::post::lock_figures \[cycles {60 40 [lrepeat 12 $s]}\] $dlsb $trel\]; list \[dict get \$f t_lock\] \[dict get \$f locked\]" {Inf 0}
}
# a cycle 10 ps off inside the last 8 (either sign): not locked
foreach s {10 -10} {
    value "dll lock_figures: a $s ps cycle among the last 8 -> t_lock Inf, locked 0" \
        "set f \[::post::lock_figures \[cycles {60 40 0 0 0 0 0 0 0 $s 0 0 0}\] $dlsb $trel\]; list \[dict get \$f t_lock\] \[dict get \$f locked\]" {Inf 0}
}
fails "dll lock_figures: 11 cycles -> error" {::post::lock_figures [cycles {0 0 0 0 0 0 0 0 0 0 0}] $dlsb $trel} "*only 11 reference cycles*"

# ---- blocks/fine_latch/latch_bank.tcl -------------------------------------------------------------
load_post blocks/fine_latch/latch_bank.tcl
set offs {0.5e-12 -2e-12 1e-12}
set sig [expr {sqrt((0.25 + 4 + 1) / 3.0) * 1e-12}]
value "latch_bank off_stats: offsets {0.5 -2 1} ps -> sigma, max |off| 2 ps" {::post::off_stats $offs} [list $sig 2e-12]
value "latch_bank off_stats: offsets {1 -2 0.5} ps -> sigma, max |off| 2 ps" {::post::off_stats [lreverse $offs]} [list $sig 2e-12]
value "latch_bank off_stats: offsets {-0.5 2 -1} ps -> sigma, max |off| 2 ps" {::post::off_stats {-0.5e-12 2e-12 -1e-12}} [list $sig 2e-12]
fails "latch_bank off_stats: no offsets -> error" {::post::off_stats {}} "*no latch offsets*"
catch {namespace delete ::post}

# ---- flow/lib/hand.tcl: the hand analysis's corner reductions ---------------------------------------
set taus {tt_27 118e-12 ss_125 144e-12 ff_m40 101e-12 ss_125_1v62 170e-12 ff_m40_1v98 90e-12}
set taus_r [dict create {*}[concat {*}[lreverse [lmap {c v} $taus {list $c $v}]]]]
foreach t [list $taus $taus_r] tag {{} { (reversed)}} {
    value "hand at_vdd: 1.8 V corners$tag -> tt_27 ss_125 ff_m40" [list lsort [dict keys [::accu::at_vdd $t 1.8]]] {ff_m40 ss_125 tt_27}
    value "hand tau_max: slowest 1.8 V corner$tag -> 144 ps (not 1.62 V's 170)" [list ::accu::slowest [::accu::at_vdd $t 1.8]] 144e-12
    value "hand tau_min: fastest corner$tag -> 90 ps" [list ::accu::fastest $t] 90e-12
    value "hand tau_min_1v8: fastest 1.8 V corner$tag -> 101 ps" [list ::accu::fastest [::accu::at_vdd $t 1.8]] 101e-12
}
value "hand i_ring: worst of {1.2 0.9 1.6} mA -> 1.6 mA" {::accu::worst_current {tt_27 1.2e-3 ss_125 0.9e-3 ff_m40 1.6e-3}} 1.6e-3
value "hand i_ring: worst of {1.6 0.9 1.2} mA -> 1.6 mA" {::accu::worst_current {ff_m40 1.6e-3 ss_125 0.9e-3 tt_27 1.2e-3}} 1.6e-3

# ---- flow/lib/unmet.tcl: best_agrees, 1 % of the larger magnitude ----------------------------------
# 100 against 101.005: 1.005 apart, within 1 % of 101.005 (1.01005), not of 100 (1.0)
foreach {b v want} {100 101.005 1  101.005 100 1  -100 -101.005 1  -101.005 -100 1  100 101.02 0  101.02 100 0  -100 -101.02 0} {
    value "best_agrees: best '$b ps' against $v -> [expr {$want ? {agrees} : {disagrees}}]" [list ::accu::best_agrees "$b ps" $v ps] $want
}

summary
