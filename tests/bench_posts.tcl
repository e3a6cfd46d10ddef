#!/usr/bin/env tclsh
# bench_posts.tcl: the post scripts of tb_coarse_tau (blocks/coarse/coarse_tau.tcl),
# tb_ring_tau, tb_ring_pex and tb_ring_rc (blocks/ring_cell/ring_tau.tcl) and tb_fine_dnl
# (blocks/fine_line/fine_dnl.tcl) on synthetic logs: every reduction on unequal inputs in
# both orders, the spec rows they feed held just past and just inside their limits, and every
# missing or malformed input an error. Self-contained: writes only build/tests/bench_posts/.
#   tclsh tests/bench_posts.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
# the post scripts read other benches' figures under the build folder: it is the scratch's
set scratch [scratch_flow bench_posts]

set K [dict get $::accu::param k]

# ---- helpers ---------------------------------------------------------------------------

# load: a fresh ::post namespace with one post script sourced
proc load {rel} {
    catch {namespace delete ::post}
    namespace eval ::post {}
    source [file join $::root $rel]
}

# near: |a - b| within tol
proc near {a b {tol 1e-9}} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }

# limit: the parsed project limit of a spec row
proc limit {id} {
    lassign [::accu::read_spec [file join $::root spec spec.tsv]] rows errs
    foreach r $rows { if {[dict get $r id] eq $id} { return [::accu::parse_limit [dict get $r project_limit]] } }
    error "spec row '$id' not found"
}

# errs: check that script fails with a message matching pattern
proc errs {name script pattern} {
    set rc [catch {uplevel 1 $script} msg]
    result [expr {$rc == 1 && [string match -nocase $pattern $msg]}] $name \
        [expr {$rc ? "error '$msg' does not match '$pattern'" : "no error: returned '$msg'"}]
}

# check: result of a boolean with the values shown on failure
proc check {name ok why} { result $ok $name $why }

# dir: a scratch run folder
proc dir {name} { set d [file join $::scratch $name]; file mkdir $d; return $d }

# row: ngspice 'print line' of vector name with the draw index first
proc row {name d vals} {
    return "$name = (  [join [lmap v [concat $d $vals] {format %.12e $v}] \t]\t)"
}

# taus_line: the deck's echo of one draw's steady phase delays (6 digits)
proc taus_line {d vals} { return "\"TAUS $d [join [lmap v $vals {format %.6g $v}] { }]\"" }

# lap_log: a synthetic tb_coarse_tau / tb_ring_tau log; draws: list of {steady lap1 currents}
proc lap_log {draws} {
    set t "Circuit: synthetic\nNDRAW [llength $draws]\n"
    set d 0
    foreach dr $draws {
        lassign $dr st l1 cur
        append t [row draw_steady $d $st]\n[row draw_lap1 $d $l1]\n[row draw_curr $d $cur]\n[taus_line $d $st]\n
        incr d
    }
    return $t
}

set T 100e-12
set L [expr {$T / $K}]
# flat: 16 equal phase delays of tau
proc flat {{t ""}} { if {$t eq ""} { set t $::T }; lrepeat 16 $t }
# bump: list xs with element i moved by dx
proc bump {xs i dx} { lset xs $i [expr {[lindex $xs $i] + $dx}]; return $xs }

# ---- 1. the lap reductions (ring_tau.tcl, shared by coarse_tau.tcl and ring_pex.tcl) ----
load blocks/ring_cell/ring_tau.tcl
foreach {xs g l} {{1 3 2} 3 1  {3 2 1} 3 1  {-1 -3 2} 2 -3  {2 -3 -1} 2 -3} {
    check "greatest {$xs} = $g" [near [::post::greatest $xs] $g] "got [::post::greatest $xs]"
    check "least {$xs} = $l" [near [::post::least $xs] $l] "got [::post::least $xs]"
}
foreach {xs w s} {{0.1 -0.6 0.3} 0.6 -0.6  {-0.6 0.3 0.1} 0.6 -0.6  {0.6 -0.1} 0.6 0.6  {-0.1 0.6} 0.6 0.6} {
    check "worst_abs {$xs} = $w" [near [::post::worst_abs $xs] $w] "got [::post::worst_abs $xs]"
    check "worst_signed {$xs} = $s" [near [::post::worst_signed $xs] $s] "got [::post::worst_signed $xs]"
}
errs "mean of nothing is an error" {::post::mean {}} "*empty*"
errs "greatest of nothing is an error" {::post::greatest {}} "*empty*"
# spread: one phase 0.3 LSB long and one 0.2 LSB short (mean kept at T), in both orders
set a [bump [bump [flat] 0 [expr {0.3 * $L}]] 15 [expr {-0.3 * $L}]]
set b [bump [bump [flat] 0 [expr {-0.3 * $L}]] 15 [expr {0.3 * $L}]]
foreach {nm xs} [list "long first" $a "long last" $b] {
    check "spread_lsb, $nm: 0.6" [near [::post::spread_lsb $xs $K] 0.6 1e-9] "got [::post::spread_lsb $xs $K]"
}
# variance in LSB^2: phases +-0.5 LSB alternate -> 0.25
set alt {}
for {set i 0} {$i < 16} {incr i} { lappend alt [expr {$T + ($i % 2 ? 0.5 : -0.5) * $L}] }
check "var_lsb2 of +-0.5 LSB phases: 0.25" [near [::post::var_lsb2 $alt $K] 0.25 1e-9] "got [::post::var_lsb2 $alt $K]"

# first lap per phase, straight on the proc: slow, fast, short, in both phase orders
foreach {nm lap1 w m} [list \
    "phase 3 slow 0.6" [bump [flat] 3 [expr {0.6 * $L}]] 0.6 [expr {0.6 / 16}] \
    "phase 12 slow 0.6" [bump [flat] 12 [expr {0.6 * $L}]] 0.6 [expr {0.6 / 16}] \
    "phase 3 fast 0.6" [bump [flat] 3 [expr {-0.6 * $L}]] 0.6 [expr {-0.6 / 16}] \
    "phase 3 fast 0.6, phase 12 slow 0.2" [bump [bump [flat] 3 [expr {-0.6 * $L}]] 12 [expr {0.2 * $L}]] 0.6 [expr {-0.4 / 16}] \
    "phase 3 slow 0.2, phase 12 fast 0.6" [bump [bump [flat] 3 [expr {0.2 * $L}]] 12 [expr {-0.6 * $L}]] 0.6 [expr {-0.4 / 16}] \
    "every phase 0.1 fast" [flat [expr {$T - 0.1 * $L}]] 0.1 -0.1] {
    lassign [::post::first_lap [flat] $lap1 $K] gw gm
    check "first_lap, $nm: worst $w" [near $gw $w 1e-9] "got $gw"
    check "first_lap, $nm: mean [format %.4g $m]" [near $gm $m 1e-9] "got $gm"
}
errs "first_lap with 15 lap-1 delays is an error" {::post::first_lap [flat] [lrange [flat] 1 end] $K} "*15 lap-1 delays*"

# ---- 2. the first-lap spec row (first_lap, <= 0.5) on tb_coarse_tau and tb_ring_tau ----
set lim_first [limit first_lap]
set cur_c {-8e-4 -2e-4}
# the same cases through each bench's whole post script; steady phases unequal (+-0.1 LSB)
set steady [bump [bump [flat] 2 [expr {0.1 * $L}]] 9 [expr {-0.1 * $L}]]
set Ls [expr {[::post::mean $steady] / $K}]
foreach {nm lap1 w m want} [list \
    "one phase of lap 1 slow by 0.6 LSB" [bump $steady 5 [expr {0.6 * $Ls}]] 0.6 [expr {0.6 / 16}] 0 \
    "one phase of lap 1 fast by 0.6 LSB" [bump $steady 5 [expr {-0.6 * $Ls}]] 0.6 [expr {-0.6 / 16}] 0 \
    "short first lap: every phase 0.1 LSB fast" [lmap t $steady {expr {$t - 0.1 * $Ls}}] 0.1 -0.1 1 \
    "one phase of lap 1 slow by 0.4 LSB" [bump $steady 11 [expr {0.4 * $Ls}]] 0.4 [expr {0.4 / 16}] 1] {
    foreach {bench post cur} [list coarse_tau blocks/coarse/coarse_tau.tcl $cur_c ring_tau blocks/ring_cell/ring_tau.tcl {-8e-4}] {
        load $post
        set f [::post::figures [lap_log [list [list $steady $lap1 $cur]]] {} [dir $bench]]
        set got [dict get $f first_lap_excess_lsb]
        check "$bench, $nm: first_lap_excess_lsb $w" [near $got $w 1e-5] "got $got"
        check "$bench, $nm: first_lap_mean_lsb [format %.4g $m]" [near [dict get $f first_lap_mean_lsb] $m 1e-5] "got [dict get $f first_lap_mean_lsb]"
        set ok [::accu::within $lim_first $got]
        check "$bench, $nm: spec row first_lap [expr {$want ? "passes" : "fails"}]" [expr {$ok == $want}] "first_lap_excess_lsb $got held to $lim_first gives $ok"
    }
}

# ---- 3. tb_ring_tau: tau_min, tau_max, spread, tau_first, current; the whole run ---------
load blocks/ring_cell/ring_tau.tcl
foreach {nm st} [list "slow phase first" [bump [bump [flat] 0 [expr {0.3 * $L}]] 15 [expr {-0.2 * $L}]] \
                      "slow phase last" [bump [bump [flat] 0 [expr {-0.2 * $L}]] 15 [expr {0.3 * $L}]]] {
    set l1 [lmap t $st {expr {$t + 0.05 * $L}}]
    set f [::post::figures [lap_log [list [list $st $l1 {-8.5e-4}]]] {} [dir ring_tau]]
    set m [::post::mean $st]
    check "ring_tau, $nm: tau_max" [near [dict get $f tau_max] [expr {$T + 0.3 * $L}] 1e-16] "got [dict get $f tau_max]"
    check "ring_tau, $nm: tau_min" [near [dict get $f tau_min] [expr {$T - 0.2 * $L}] 1e-16] "got [dict get $f tau_min]"
    check "ring_tau, $nm: tau_spread_lsb 0.5" [near [dict get $f tau_spread_lsb] [expr {0.5 * $L / ($m / $K)}] 1e-5] "got [dict get $f tau_spread_lsb]"
    check "ring_tau, $nm: tau_first is the lap-1 mean" [near [dict get $f tau_first] [::post::mean $l1] 1e-15] "got [dict get $f tau_first]"
    check "ring_tau, $nm: i_ring positive 0.85 mA" [near [dict get $f i_ring] 8.5e-4 1e-9] "got [dict get $f i_ring]"
    check "ring_tau, $nm: tau_p0 and tau_p15 from the TAUS line" \
        [expr {[near [dict get $f tau_p0] [lindex $st 0] 1e-15] && [near [dict get $f tau_p15] [lindex $st 15] 1e-15]}] "got [dict get $f tau_p0] [dict get $f tau_p15]"
}
set h [::accu::bench_header [::accu::bench_file ring_tau]]
set r [::accu::finish ring_tau [lap_log [list [list [flat] [flat] {-8e-4}]]] [dict get $h figures] [dir ring_tau_finish]]
check "ring_tau: a whole synthetic run gives every listed figure" [expr {[lindex $r 0] eq "ok"}] [lindex $r 1]
set r [::accu::finish ring_tau "NDRAW 1\n[row draw_steady 0 [flat]]\n[taus_line 0 [flat]]\n" [dict get $h figures] [dir ring_tau_finish]]
check "ring_tau: a run without lap-1 or current lines fails" [expr {[lindex $r 0] eq "fail" && [string match *draw_lap1* [lindex $r 1]]}] [lindex $r 1]
load blocks/ring_cell/ring_tau.tcl
errs "ring_tau: a two-draw log is an error" {::post::figures [lap_log [list [list [flat] [flat] {-1e-3}] [list [flat] [flat] {-1e-3}]]] {} [dir ring_tau]} "*one draw*"
# tb_ring_pex reduces with the same procs (its extraction check needs a real extraction)
load blocks/ring_cell/ring_pex.tcl
set f [::post::ring_figures [lap_log [list [list [flat] [bump [flat] 4 [expr {-0.6 * $L}]] {-8e-4}]]] [dir ring_pex]]
check "ring_pex: first lap one phase 0.6 LSB fast: 0.6, the row fails" \
    [expr {[near [dict get $f first_lap_excess_lsb] 0.6 1e-5] && ![::accu::within $lim_first [dict get $f first_lap_excess_lsb]]}] "got [dict get $f first_lap_excess_lsb]"
check "ring_pex: its figures proc is the extraction-checking one" [string match *pexcheck* [info body ::post::figures]] [info body ::post::figures]
# the R+C ring reduces with the same procs
load blocks/ring_cell/ring_rc.tcl
set f [::post::ring_figures [lap_log [list [list [flat] [bump [flat] 4 [expr {-0.6 * $L}]] {-8e-4}]]] [dir ring_rc]]
check "ring_rc: first lap one phase 0.6 LSB fast: 0.6" [near [dict get $f first_lap_excess_lsb] 0.6 1e-5] "got [dict get $f first_lap_excess_lsb]"
# each post-extraction bench's post script checks the kind of netlist its bench includes (one,
# under build/layout/), and the R+C benches are information: no assertion
source [file join $root flow layout pex_check.tcl]
foreach {bench post kind} {ring_pex blocks/ring_cell/ring_pex.tcl c  ring_rc blocks/ring_cell/ring_rc.tcl rc
                           vcdl_pex blocks/vcdl_cell/vcdl_pex.tcl c  vcdl_rc blocks/vcdl_cell/vcdl_rc.tcl rc} {
    load $post
    set body [info body ::post::figures]
    set tb [::accu::bench_file $bench]
    check "$bench: its post script checks a $kind netlist through its own bench" \
        [expr {[regexp "::pexcheck::check \\\$::post::bench \\S+ $kind " $body] && [file normalize $::post::bench] eq [file normalize $tb]}] "$body (bench $::post::bench)"
    set inc [::pexcheck::extraction_includes $tb]
    check "$bench: the bench includes the $kind netlist alone" [expr {[llength $inc] == 1 && [string match *.$kind.spice [lindex $inc 0]]}] $inc
    if {$kind eq "rc"} {
        check "$bench: no assertion (R+C is information, C the held view)" [expr {![llength [dict get [::accu::bench_header $tb] assert]]}] [dict get [::accu::bench_header $tb] assert]
    }
}

# ---- 4. tb_coarse_tau over draws (mc) --------------------------------------------------
load blocks/coarse/coarse_tau.tcl
set lim_spread [limit tau_spread]
# three draws: spreads 0.1, 0.6, 0.2 LSB; lap-1 worsts 0.2, 0.3 (fast), 0.7 (slow);
# taus 100, 101, 99 ps; currents 0.8/0.2, 0.9/0.1, 0.7/0.3 mA (ring/rest)
proc sdraw {t sp} {
    set l [expr {$t / $::K}]
    bump [bump [flat $t] 1 [expr {$sp / 2 * $l}]] 14 [expr {-$sp / 2 * $l}]
}
set d1 [list [sdraw 100e-12 0.1] {} {-8e-4 -2e-4}]
set d2 [list [sdraw 101e-12 0.6] {} {-9e-4 -1e-4}]
set d3 [list [sdraw 99e-12 0.2] {} {-7e-4 -3e-4}]
lset d1 1 [bump [lindex $d1 0] 7 [expr {0.2 * 100e-12 / $K}]]
lset d2 1 [bump [lindex $d2 0] 3 [expr {-0.3 * 101e-12 / $K}]]
lset d3 1 [bump [lindex $d3 0] 8 [expr {0.7 * 99e-12 / $K}]]
foreach {nm draws} [list "order 1 2 3" [list $d1 $d2 $d3] "order 3 2 1" [list $d3 $d2 $d1] "order 2 3 1" [list $d2 $d3 $d1]] {
    set f [::post::figures [lap_log $draws] {} [dir coarse_mc]]
    check "coarse_tau mc, $nm: tau_spread_lsb the worst draw's 0.6" [near [dict get $f tau_spread_lsb] 0.6 1e-5] "got [dict get $f tau_spread_lsb]"
    check "coarse_tau mc, $nm: the worst spread fails tau_spread (<= 0.5)" [expr {![::accu::within $lim_spread [dict get $f tau_spread_lsb]]}] "got [dict get $f tau_spread_lsb]"
    check "coarse_tau mc, $nm: first_lap_excess_lsb the worst draw's 0.7" [near [dict get $f first_lap_excess_lsb] 0.7 1e-5] "got [dict get $f first_lap_excess_lsb]"
    check "coarse_tau mc, $nm: first_lap_mean_lsb the largest-magnitude draw mean 0.7/16" [near [dict get $f first_lap_mean_lsb] [expr {0.7 / 16}] 1e-6] "got [dict get $f first_lap_mean_lsb]"
    check "coarse_tau mc, $nm: tau the mean 100 ps" [near [dict get $f tau] 100e-12 1e-16] "got [dict get $f tau]"
    check "coarse_tau mc, $nm: i_ring the mean 0.8 mA" [near [dict get $f i_ring] 8e-4 1e-9] "got [dict get $f i_ring]"
    check "coarse_tau mc, $nm: i_coarse the mean 1.0 mA" [near [dict get $f i_coarse] 1e-3 1e-9] "got [dict get $f i_coarse]"
    check "coarse_tau mc, $nm: no tau_p figures over draws" [expr {![dict exists $f tau_p0]}] [dict keys $f]
}
# lap-1 worst of one draw fast by 0.7 among slower ones: both signs count over draws too
lset d3 1 [bump [lindex $d3 0] 8 [expr {-0.7 * 99e-12 / $K}]]
foreach {nm draws} [list "fast draw last" [list $d1 $d2 $d3] "fast draw first" [list $d3 $d1 $d2]] {
    set f [::post::figures [lap_log $draws] {} [dir coarse_mc]]
    check "coarse_tau mc, $nm: first_lap_excess_lsb 0.7 (a fast phase)" [near [dict get $f first_lap_excess_lsb] 0.7 1e-5] "got [dict get $f first_lap_excess_lsb]"
    check "coarse_tau mc, $nm: first_lap_mean_lsb keeps the sign (-0.7/16)" [near [dict get $f first_lap_mean_lsb] [expr {-0.7 / 16}] 1e-6] "got [dict get $f first_lap_mean_lsb]"
}
# pooled sigma: draws with +-0.5 LSB and +-0.1 LSB alternating phases -> sqrt((0.25+0.01)/2)
set alt1 {}; set alt2 {}
for {set i 0} {$i < 16} {incr i} {
    lappend alt1 [expr {$T + ($i % 2 ? 0.5 : -0.5) * $L}]
    lappend alt2 [expr {$T + ($i % 2 ? 0.1 : -0.1) * $L}]
}
set f [::post::figures [lap_log [list [list $alt1 $alt1 {-1e-3 0}] [list $alt2 $alt2 {-1e-3 0}]]] {} [dir coarse_mc]]
check "coarse_tau mc: tau_sigma_lsb pooled over the draws" [near [dict get $f tau_sigma_lsb] [expr {sqrt(0.13)}] 1e-5] "got [dict get $f tau_sigma_lsb]"
# one draw (a corner): tau_p from the TAUS line, the whole run through flow/sim.tcl's finish
set h [::accu::bench_header [::accu::bench_file coarse_tau]]
set r [::accu::finish coarse_tau [lap_log [list $d1]] [dict get $h figures] [dir coarse_finish]]
check "coarse_tau: a whole synthetic run gives every listed figure" [expr {[lindex $r 0] eq "ok"}] [lindex $r 1]
check "coarse_tau: one draw gives tau_p0..15" [expr {[dict exists [lindex $r 1] tau_p0] && [dict exists [lindex $r 1] tau_p15]}] [lindex $r 1]
check "coarse_tau: first_lap_mean_lsb is a listed figure" [expr {"first_lap_mean_lsb" in [dict get $h figures]}] [dict get $h figures]
load blocks/coarse/coarse_tau.tcl
check "coarse_tau: flow/tdc_density.tcl's TAUS reader still reads the lines" \
    [expr {[llength [regexp -all -inline -line {^"?TAUS\s+\S+\s+(.*)$} [lap_log [list $d1 $d2]]]] == 4}] ""

# missing or malformed inputs: each an error naming it
set good [lap_log [list $d1 $d2]]
errs "coarse_tau: no NDRAW line" {::post::figures [regsub -line {^NDRAW.*$} $good ""] {} [dir coarse_bad]} "*NDRAW*"
errs "coarse_tau: NDRAW 3 with two draws" {::post::figures [regsub -line {^NDRAW.*$} $good "NDRAW 3"] {} [dir coarse_bad]} "*draw 2 missing*"
errs "coarse_tau: a draw's lap-1 line missing" {::post::figures [regsub -line {^draw_lap1 = \(\s+1\.0+e\+00.*$} $good ""] {} [dir coarse_bad]} "*draw_lap1 of draw 1 missing*"
errs "coarse_tau: a draw's current line missing" {::post::figures [regsub -line {^draw_curr = \(\s+0\.0+e\+00.*$} $good ""] {} [dir coarse_bad]} "*draw_curr of draw 0 missing*"
errs "coarse_tau: a steady line with 15 values" {::post::figures [regsub -line {^(draw_steady = \(\s+1\.0+e\+00)\s+\S+} $good {\1}] {} [dir coarse_bad]} "*15 values*"
errs "coarse_tau: a steady line holding nan" {::post::figures [regsub -line {^(draw_steady = \(\s+1\.0+e\+00\s+)\S+} $good {\1nan}] {} [dir coarse_bad]} "*not a finite number*"
errs "coarse_tau: a cut-off lap-1 line" {::post::figures [regsub -line {^(draw_lap1 = \(\s+0\.0+e\+00\s+\S+).*$} $good {\1}] {} [dir coarse_bad]} "*malformed draw_lap1*"
errs "coarse_tau: a draw printed twice" {::post::figures [string map [list "draw_curr = (  1.0" "draw_curr = (  0.0"] $good] {} [dir coarse_bad]} "*printed twice*"
errs "coarse_tau: a TAUS line missing" {::post::figures [regsub -line {^"TAUS 1 .*$} $good ""] {} [dir coarse_bad]} "*TAUS*"
errs "coarse_tau: a TAUS line with 15 values" {::post::figures [regsub -line {^("TAUS 0) \S+} $good {\1}] {} [dir coarse_bad]} "*TAUS line with 15 values*"
errs "coarse_tau: a TAUS line disagreeing with its draw" {::post::figures [regsub -line {^"TAUS 1 \S+} $good {"TAUS 1 2e-10}] {} [dir coarse_bad]} "*disagrees*"
errs "coarse_tau: an empty log" {::post::figures "" {} [dir coarse_bad]} "*NDRAW*"

# ---- 5. tb_fine_dnl: k measured, offsets required, worst over draws -------------------------
load blocks/fine_line/fine_dnl.tcl
# fine_log: DRAW/LOCK/BIAS lines for each draw's 16 cell delays, with_offsets w
proc fine_log {tau draws {w 0}} {
    set t "MEAS tau_ref $tau\nMEAS with_offsets $w\nMEAS i_line 1e-4\n"
    set j 0
    foreach d $draws {
        append t "\"DRAW $j [join [lmap x $d {format %.9g $x}] { }]\"\n\"LOCK $j 0.9 0.6\"\n\"BIAS $j 0.915e-9 1.015e-9 0 5e-11 5e-11 5e-11 1.4344 1.4344 1e-4 1e-4 1e-4\"\n"
        incr j
    }
    return $t
}
# line: 16 cell delays d_1 + (n-1) tau/steps, cell m moved by dx
proc line {tau steps {m 0} {dx 0}} {
    set d {}
    for {set n 0} {$n < 16} {incr n} { lappend d [expr {50e-12 + $n * $tau / $steps}] }
    bump $d $m $dx
}
proc fine {tau draws {w 0}} {
    ::post::figures [fine_log $tau $draws $w] [dict create tau_ref $tau with_offsets $w] [dir fine]
}
set TF 120e-12
set LF [expr {$TF / $K}]
set lim_k [limit fine_k]
foreach {steps want} {15 0 16 1 17 0} {
    set f [fine $TF [list [line $TF $steps]]]
    check "fine_dnl: a line of $steps steps per tau gives k = $steps" [expr {[dict get $f k] == $steps}] "got k = [dict get $f k]"
    check "fine_dnl: k = $steps [expr {$want ? "passes" : "fails"}] the fine_k row" [expr {[::accu::within $lim_k [dict get $f k]] == $want}] "k [dict get $f k] against $lim_k"
}
set f [fine $TF [list [line $TF 15.6] [line $TF 16.4]]]
check "fine_dnl: k from the mean tau_c over draws (15.6 and 16.4 steps: 16)" [expr {[dict get $f k] == 16}] "got k = [dict get $f k]"
set h [::accu::bench_header [::accu::bench_file fine_dnl]]
check "fine_dnl: the deck prints no literal k" [expr {![regexp -line {^echo "MEAS k } [::accu::slurp [::accu::bench_file fine_dnl]]]}] ""
set r [::accu::finish fine_dnl [fine_log $TF [list [line $TF 16]]] [dict get $h figures] [dir fine_finish]]
check "fine_dnl: a whole synthetic nominal run gives every listed figure, k among them" \
    [expr {[lindex $r 0] eq "ok" && [dict get [lindex $r 1] k] == 16}] [lindex $r 1]
load blocks/fine_line/fine_dnl.tcl

# worst DNL/INL over draws: one draw with cell 8 late by 0.9 LSB among four exact ones,
# first, middle or last
set lim_dnl [limit fine_dnl]
set lim_inl [limit fine_inl]
set goodl [line $TF 16]
set bad [line $TF 16 7 [expr {0.9 * $LF}]]
foreach pos {0 2 4} {
    set draws [lrepeat 5 $goodl]
    lset draws $pos $bad
    set f [fine $TF $draws]
    check "fine_dnl: 5 draws, draw $pos with DNL 0.9: dnl_max 0.9" [near [dict get $f dnl_max] 0.9 0.01] "got [dict get $f dnl_max]"
    check "fine_dnl: 5 draws, draw $pos with DNL 0.9: the fine_dnl row fails" [expr {![::accu::within $lim_dnl [dict get $f dnl_max]]}] "got [dict get $f dnl_max]"
    check "fine_dnl: 5 draws, draw $pos bad: lin_max_lsb 0.9" [near [dict get $f lin_max_lsb] 0.9 1e-6] "got [dict get $f lin_max_lsb]"
}
set f [fine $TF [lrepeat 5 $goodl]]
check "fine_dnl: 5 exact draws: dnl_max below 0.01, the fine_dnl row passes" [expr {[dict get $f dnl_max] < 0.01 && [::accu::within $lim_dnl [dict get $f dnl_max]]}] "got [dict get $f dnl_max]"
# INL: cells 5..12 late by 1.2 LSB -> running sum reaches 1.2 (DNL stays 1.2 at the step edges)
set bowed $goodl
for {set n 4} {$n < 12} {incr n} { set bowed [bump $bowed $n [expr {2.2 * $LF}]] }
foreach pos {0 3} {
    set draws [lrepeat 4 $goodl]
    lset draws $pos $bowed
    set f [fine $TF $draws]
    check "fine_dnl: 4 draws, draw $pos bowed by 2.2 LSB: inl_max 2.2, the fine_inl row fails" \
        [expr {[near [dict get $f inl_max] 2.2 0.01] && ![::accu::within $lim_inl [dict get $f inl_max]]}] "got [dict get $f inl_max]"
}
# residual |16 tau_c - tau|: draws of 16 and 16.5 steps per tau, both orders
foreach {nm draws} [list "long draw first" [list [line $TF 15.5] $goodl] "long draw last" [list $goodl [line $TF 15.5]]] {
    set f [fine $TF $draws]
    set want [expr {abs(16 * $TF / 15.5 - $TF) / $LF}]
    check "fine_dnl: residual_max_lsb the worst draw's ($nm)" [near [dict get $f residual_max_lsb] $want 1e-4] "got [dict get $f residual_max_lsb], want $want"
}
# cell_sigma: cell 6 differs over draws by +-0.2 LSB, the rest do not: the worst cell's sigma
set f [fine $TF [list [line $TF 16 5 [expr {0.2 * $LF}]] [line $TF 16 5 [expr {-0.2 * $LF}]] $goodl]]
check "fine_dnl: cell_sigma the worst cell's sigma" [near [dict get $f cell_sigma] [expr {0.2 * $LF}] 1e-15] "got [dict get $f cell_sigma]"
# tauc_min / tauc_max: the first draw's least and greatest step, in both orders of the steps
foreach {nm d} [list "short step early" [line $TF 16 3 [expr {-0.3 * $LF}]] "short step late" [line $TF 16 12 [expr {-0.3 * $LF}]]] {
    lassign [::post::step_range $d] lo hi
    check "step_range, $nm: least 0.7 LSB" [near $lo [expr {0.7 * $LF}] 1e-16] "got $lo"
    check "step_range, $nm: greatest 1.3 LSB" [near $hi [expr {1.3 * $LF}] 1e-16] "got $hi"
    set f [fine $TF [list $d $goodl]]
    check "fine_dnl, $nm: tauc_min < tauc_max from the first draw" [expr {[near [dict get $f tauc_min] $lo 1e-18] && [near [dict get $f tauc_max] $hi 1e-18]}] "got [dict get $f tauc_min] [dict get $f tauc_max]"
}
foreach {nm d} [list "cell 4 high" [line $TF 16 3 [expr {0.4 * $LF}]] "cell 12 low" [line $TF 16 11 [expr {-0.4 * $LF}]]] {
    check "lin_dev, $nm: 0.4 LSB" [near [::post::lin_dev $d $LF] 0.4 1e-6] "got [::post::lin_dev $d $LF]"
}
foreach {xs g l} {{0.1 0.9 0.3} 0.9 0.1  {0.9 0.3 0.1} 0.9 0.1} {
    check "fine greatest {$xs} = $g" [near [::post::greatest $xs] $g] "got [::post::greatest $xs]"
    check "fine least {$xs} = $l" [near [::post::least $xs] $l] "got [::post::least $xs]"
}
# the per-draw density: one bin 0.9 over and one 0.9 under, both orders; each sign alone
set flat400 [lrepeat 16 400]
foreach {nm hist d i} [list \
    "bin 3 +0.9, bin 9 -0.9" [lreplace [lreplace $flat400 3 3 760] 9 9 40] 0.9 0.9 \
    "bin 3 -0.9, bin 9 +0.9" [lreplace [lreplace $flat400 3 3 40] 9 9 760] 0.9 0.9 \
    "bin 0 +0.9, rest -0.06" [concat 760 [lrepeat 15 376]] 0.9 0.9 \
    "bin 0 -0.9, rest +0.06" [concat 40 [lrepeat 15 424]] 0.9 0.9] {
    lassign [::post::dnl_inl $hist] gd gi
    check "dnl_inl, $nm: max |dnl| $d" [near $gd $d 1e-9] "got $gd"
    check "dnl_inl, $nm: max |inl| $i" [near $gi $i 1e-9] "got $gi"
    check "dnl_inl, $nm: fails the fine_dnl row" [expr {![::accu::within $lim_dnl $gd]}] "got $gd"
}
lassign [::post::density $bad $TF] gd gi
check "density of thresholds with one 0.9 LSB late: dnl 0.9" [near $gd 0.9 0.01] "got $gd"
errs "dnl_inl of an empty histogram is an error" {::post::dnl_inl {}} "*empty*"

# latch offsets at mc: required, never zero by default
set lb [::accu::meas_path latch_bank mc]
file delete -force $lb
set two [list $goodl $goodl]
errs "fine_dnl with offsets: no latch_bank file is an error naming it" {fine $TF $two 1} "*latch offsets missing*latch_bank*"
::accu::spit $lb "# figure\tvalue (SI units)\n"
errs "fine_dnl with offsets: an empty latch_bank file is an error naming it" {fine $TF $two 1} "*latch offsets missing*latch_bank*no figures*"
set offs [dict create]
for {set n 1} {$n <= 16} {incr n} { dict set offs off_0_$n 0.0 }
dict set offs off_0_8 [expr {0.9 * $LF}]
::accu::write_meas $lb $offs
errs "fine_dnl with offsets: draw 1 missing from the file is an error naming it" {fine $TF $two 1} "*off_1_1 of draw 1 missing*latch_bank*"
set f [fine $TF [list $goodl] 1]
check "fine_dnl with offsets: draw 0's offsets are applied (latch 8 early by 0.9 LSB: dnl 0.9)" [near [dict get $f dnl_max] 0.9 0.01] "got [dict get $f dnl_max]"
errs "fine_dnl: with_offsets neither 0 nor 1 is an error" {fine $TF $two 2} "*with_offsets*"
errs "offsets: use 1 with an empty dict is an error" {::post::offsets 1 {} 0 somefile} "*no figures*"
check "offsets: use 0 gives zeros" [expr {[::post::offsets 0 {} 0 -] eq [lrepeat 16 0.0]}] ""
# malformed fine log lines
errs "fine_dnl: no DRAW lines is an error" {::post::figures "MEAS tau_ref $TF\n" [dict create tau_ref $TF with_offsets 0] [dir fine]} "*no DRAW*"
errs "fine_dnl: a DRAW line with 15 delays is an error" {::post::figures [regsub -line {^("DRAW 0) \S+} [fine_log $TF [list $goodl]] {\1}] [dict create tau_ref $TF with_offsets 0] [dir fine]} "*15 numbers*"
errs "fine_dnl: a LOCK line missing is an error" {::post::figures [regsub -line {^"LOCK 1 .*$} [fine_log $TF $two] ""] [dict create tau_ref $TF with_offsets 0] [dir fine]} "*LOCK lines for 2 draws*"

summary
