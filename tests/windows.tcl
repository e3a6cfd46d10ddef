#!/usr/bin/env tclsh
# windows.tcl: the read windows of the post scripts on synthetic inputs.
#  - tb_coarse_range (blocks/cnt_flop/coarse_range.tcl), synthetic waveforms: each count is
#    read after the last bit crossing that follows its clock edge plus the margin; an event
#    inside the run's window passes, one past it fails naming the read and its event; the
#    latest crossing is taken over unequal inputs in both orders.
#  - the bisection benches' reads (flow/lib/bisect.tcl; tb_latch_bank, tb_flop_window,
#    tb_latch_off): a latch at the largest overdrive just resolved at the read passes, just
#    not fails; a bisection ending in the last interval of its bracket fails, in the one
#    before passes; a read in transition just inside the band passes, just past fails
#    naming the latch, draw and step.
#  - tb_fine_dnl's bias read (blocks/fine_line/fine_dnl.tcl): before START_RES's edge, a
#    settled span of at least 50 ps after the current's settle plus 50 ps, the bias within
#    1 mV and the current within 1 % over the window, each just inside and past.
#  - tb_dll_lock's averaging window (blocks/dll/dll_lock.tcl): the lock just inside and past
#    the margin before the window.
#  - the conversion trains (flow/lib/train.tcl: tb_residue_sweep, tb_tdc_conv) and
#    tb_coarse_t1 on synthetic logs: each term of the verdict alone, just inside and past.
# A missing or malformed input is an error in each.
# Self-contained: writes only build/tests/windows/.
#   tclsh tests/windows.tcl
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests harness.tcl]
# the post scripts read other benches' figures under the build folder: it is the scratch's
set scratch [scratch_flow windows]
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root blocks cnt_flop coarse_range.tcl]

proc near {a b {tol 1e-13}} { expr {[string is double -strict $a] && abs($a - $b) <= $tol} }

# errs: script must fail with a message matching pattern
proc errs {name script pattern} {
    set rc [catch {uplevel 1 $script} msg]
    result [expr {$rc == 1 && [string match -nocase $pattern $msg]}] $name \
        [expr {$rc ? "error '$msg' does not match '$pattern'" : "no error: returned '$msg'"}]
}

# ok: script must return value v (numbers compared within tol)
proc ok {name script v {tol 1e-13}} {
    set rc [catch {uplevel 1 $script} got]
    result [expr {!$rc && ([string is double -strict $v] ? [near $got $v $tol] : $got eq $v)}] $name "got '$got', want '$v'"
}

# ---- synthetic counter ------------------------------------------------------------------
set VDD 1.8
set RAMP 200e-12

# toggles: the toggle times of the 11 bits of a ripple counter starting at count c0, for
# clock edges es, stage delay d (bit i of a ripple toggles (i+1)*d after the edge)
proc toggles {c0 es d} {
    set tg [lrepeat 11 {}]
    set c $c0
    foreach e $es {
        set n [expr {($c + 1) & 2047}]
        for {set i 0} {$i < 11} {incr i} {
            if {(($c ^ $n) >> $i) & 1} { lset tg $i end+1 [expr {$e + ($i + 1) * $d}] }
        }
        set c $n
    }
    return $tg
}

# samples: a signal starting at level b0 (0/1) with crossings at sorted times xs, ramps of
# RAMP centred on each, sampled at times ts
proc samples {b0 xs ts} {
    set out {}
    set k 0
    set b $b0
    set n [llength $xs]
    foreach t $ts {
        # crossings whose ramp is over
        while {$k < $n && $t >= [lindex $xs $k] + $::RAMP/2} { set b [expr {!$b}]; incr k }
        set v [expr {$b * $::VDD}]
        if {$k < $n && $t > [lindex $xs $k] - $::RAMP/2} {
            set u [expr {($t - [lindex $xs $k]) / $::RAMP + 0.5}]
            set v [expr {$b ? $::VDD * (1 - $u) : $::VDD * $u}]
        }
        lappend out [format %.5e $v]
    }
    return $out
}

# clock: crossings of a clock rising at es, high for half the lap tl
proc clock_x {es tl} { set x {}; foreach e $es { lappend x $e [expr {$e + $tl/2}] }; return $x }

# wave: write a coarse_range_bits.txt for lap tl, stage delays d1 (part 1) and d2 (part 2),
# run end tend, into folder dir; 'drop' leaves a column out, 'stuck' a bit that never toggles
proc wave {dir tl d1 d2 tend {drop ""} {stuck ""}} {
    set e1 {}; for {set k 0} {$k < 40} {incr k} { lappend e1 [expr {2e-9 + $k*$tl}] }
    set e2 {}; for {set k 0} {$k < 8} {incr k} { lappend e2 [expr {1e-9 + $k*$tl}] }
    set sig [dict create v(ck1) [list 0 [clock_x $e1 $tl]]]
    set tg [toggles 0 $e1 $d1]
    for {set i 0} {$i < 11} {incr i} { dict set sig v(p$i) [list 0 [lindex $tg $i]] }
    dict set sig v(ck2) [list 0 [clock_x $e2 $tl]]
    set tg [toggles 2040 $e2 $d2]
    for {set i 0} {$i < 11} {incr i} { dict set sig v(w$i) [list [expr {(2040 >> $i) & 1}] [lindex $tg $i]] }
    if {$drop ne ""} { dict unset sig $drop }
    if {$stuck ne ""} { dict set sig $stuck [list [lindex [dict get $sig $stuck] 0] {}] }
    set h 50e-12
    set ts {}
    for {set k 0} {$k <= int(round($tend / $h))} {incr k} { lappend ts [expr {$k * $h}] }
    set cols [list [lmap t $ts {format %.6e $t}]]
    dict for {name s} $sig { lappend cols [samples {*}$s $ts] }
    set t "time [join [dict keys $sig] { }]\n"
    for {set k 0} {$k < [llength $ts]} {incr k} {
        append t "[join [lmap c $cols {lindex $c $k}] { }]\n"
    }
    file mkdir $dir
    ::accu::spit [file join $dir coarse_range_bits.txt] $t
    return $dir
}

set LOG "WINDOW 2e-09 5e-10 3.47967E-06\n"
set TL 1.7e-9
# the deck's run: 12 allowances of 2 ns past the 40th edge
set TEND [expr {2e-9 + 39*$TL + 12*2e-9}]

# ---- crossings, latest change, count ----------------------------------------------------
ok "crossings: rising at the interpolated instant" {lindex [::post::crossings {0 1 2} {0 0 1.8} 0.9] 0} {1.5 rise}
ok "crossings: falling at the interpolated instant" {lindex [::post::crossings {0 1 2} {1.8 0.9000001 0} 0.9] 0 1} fall
ok "last_change: latest of unequal bits (earlier first)" {::post::last_change {{{5 rise}} {{9 fall}}} 0} 9
ok "last_change: latest of unequal bits (later first)" {::post::last_change {{{9 fall}} {{5 rise}}} 0} 9
ok "last_change: within one bit, the latest of unequal crossings (later first)" {::post::last_change {{{9 rise} {5 fall}}} 0} 9
ok "last_change: crossings before the edge left out" {::post::last_change {{{3 rise}} {{4 fall}}} 5} {}
ok "last_change: crossings at or past the next edge left out" {::post::last_change {{{6 rise}} {{8 fall}}} 5 8} 6
ok "count_at: start levels flipped by crossings before t" {::post::count_at {1.8 0 1.8} {{{1 fall}} {{2 rise}} {}} 1.5 0.9} 4

# ---- read windows -----------------------------------------------------------------------
# an event inside the window: read at last change + margin
ok "read_after: settle inside the run's window is read at settle + margin" \
    {::post::read_after count_wrap "the 8th clock edge" 10e-9 20.2e-9 0.5e-9 2e-9 22.3e-9} 20.7e-9 1e-18
ok "read_after: quiet just inside the stage allowance passes" \
    {::post::read_after count_wrap "the 8th clock edge" 10e-9 20.2e-9 0.5e-9 2e-9 22.21e-9} 20.7e-9 1e-18
errs "read_after: quiet just past the stage allowance fails naming the read and its event" \
    {::post::read_after count_wrap "the 8th clock edge" 10e-9 20.2e-9 0.5e-9 2e-9 22.19e-9} "count_wrap: the counter still changed*after the 8th clock edge*"
errs "read_after: no bit change after the edge fails naming it" \
    {::post::read_after count_run "the 40th clock edge" 10e-9 "" 0.5e-9 2e-9 30e-9} "count_run: no bit changed after the 40th clock edge*"
ok "read_before: read just before the next edge passes" \
    {::post::read_before count_top "the 7th clock edge" 10e-9 11e-9 0.5e-9 "the 8th clock edge" 11.51e-9} 11.5e-9 1e-18
errs "read_before: read just past the next edge fails naming both" \
    {::post::read_before count_top "the 7th clock edge" 10e-9 11.02e-9 0.5e-9 "the 8th clock edge" 11.51e-9} "count_top: the counter settles*after the 7th clock edge*past the 8th clock edge*"
errs "read_before: no bit change after the edge fails naming it" \
    {::post::read_before count_top "the 7th clock edge" 10e-9 "" 0.5e-9 "the 8th clock edge" 11.7e-9} "count_top: no bit changed after the 7th clock edge*"

# ---- the whole post script on synthetic runs --------------------------------------------
# a fast counter (0.15 ns stages, the schematic's)
set d [wave [file join $scratch fast] $TL 0.15e-9 0.15e-9 $TEND]
set rc [catch {::post::figures $LOG {} $d} f]
result [expr {!$rc && [dict get $f range] eq "3.47967E-06" && [dict get $f count_run] == 40 && [dict get $f count_top] == 2047 && [dict get $f count_wrap] == 0}] \
    "figures: fast counter reads 40 / 2047 / 0, range as the deck printed it" "got '$f'"
result [expr {!$rc && [near [dict get $f t_wrap_settle] 1.65e-9 2e-12] && [near [dict get $f t_run_settle] 0.6e-9 2e-12] && [near [dict get $f t_top_settle] 0.15e-9 2e-12]}] \
    "figures: settle times are the last crossing after each edge" "got '$f'"
# a slow ripple (0.93 ns stages, the extracted flop at ss_125): the wrap settles 10.2 ns after
# the 8th edge, long past a read at a fixed 5.6 ns; the window follows it
set d [wave [file join $scratch slow] 2.1e-9 0.93e-9 0.93e-9 [expr {2e-9 + 39*2.1e-9 + 12*2e-9}]]
set rc [catch {::post::figures $LOG {} $d} f]
result [expr {!$rc && [dict get $f count_wrap] == 0 && [dict get $f range] eq "3.47967E-06"}] \
    "figures: slow wrap (10.2 ns ripple) is read after its settle: count_wrap 0, range kept" "got '$f'"
result [expr {!$rc && [near [dict get $f t_wrap_settle] 10.23e-9 2e-12]}] "figures: slow wrap settle 10.23 ns" "got '$f'"
# (a run that ends mid-wrap with part 1 settled cannot be drawn: part 1's 40 laps end long
# after part 2's ripple whenever a stage is faster than a lap; read_after's cases above hold
# the wrap's window)
# part 1 ending before the 40th edge's ripple is quiet
set d [wave [file join $scratch cut1] $TL 0.15e-9 0.15e-9 [expr {2e-9 + 39*$TL + 1.5e-9}]]
errs "figures: part 1 not quiet before the run's end fails naming count_run" {::post::figures $LOG {} $d} "*count_run: the counter still changed*the 40th clock edge*"
# a lap shorter than the 7th edge's settle plus margin: the top read falls past the 8th edge
set d [wave [file join $scratch fasttop] 0.9e-9 0.45e-9 0.45e-9 [expr {2e-9 + 39*0.9e-9 + 24e-9}]]
errs "figures: top read past the 8th edge fails naming count_top" {::post::figures $LOG {} $d} "*count_top:*past the 8th clock edge*"
# a counter that counts wrong (bit 3 of part 1 stuck) still gives figures, with range 0
set d [wave [file join $scratch wrong] $TL 0.15e-9 0.15e-9 $TEND "" v(p3)]
set rc [catch {::post::figures $LOG {} $d} f]
result [expr {!$rc && [dict get $f count_run] == 32 && [dict get $f range] == 0}] "figures: a wrong count_run (32) gives range 0" "got '$f'"

# ---- missing and malformed inputs -------------------------------------------------------
errs "input: no waveform file" {::post::figures $LOG {} [file join $scratch none]} "*waveform file*missing*"
errs "input: no WINDOW line" {::post::figures "MEAS x 1\n" {} [file join $scratch fast]} "*no WINDOW line*"
errs "input: WINDOW value not a number" {::post::figures "WINDOW 2e-9 nan 1\n" {} [file join $scratch fast]} "*WINDOW line*not a finite number*"
set d [wave [file join $scratch nobit] $TL 0.15e-9 0.15e-9 $TEND v(w10)]
errs "input: a bit's waveform missing" {::post::figures $LOG {} $d} "*v(w10) missing*"
file mkdir [file join $scratch bad]
::accu::spit [file join $scratch bad coarse_range_bits.txt] "time v(ck1)\n0 0\n1e-9 1.8\n2e-9 x\n"
errs "input: unparsed waveform value" {::post::figures $LOG {} [file join $scratch bad]} "*line 4*not a number*"
::accu::spit [file join $scratch bad coarse_range_bits.txt] "time v(ck1)\n0 0\n1e-9 1.8 3\n2e-9 0\n"
errs "input: short or long waveform row" {::post::figures $LOG {} [file join $scratch bad]} "*line 3: 3 values for 2 names*"
::accu::spit [file join $scratch bad coarse_range_bits.txt] ""
errs "input: empty waveform file" {::post::figures $LOG {} [file join $scratch bad]} "*has 0 lines*"
set d [wave [file join $scratch short1] $TL 0.15e-9 0.15e-9 [expr {2e-9 + 38.5*$TL}]]
errs "input: fewer than 40 clock edges in part 1" {::post::figures $LOG {} $d} "*part 1: 39 clock edges, not 40*"

# ---- the conversion trains' read windows (flow/lib/train.tcl): tb_residue_sweep, tb_tdc_conv --
source [file join $root flow lib train.tcl]
set WIN "CALFIRE 1 1.6e-09\nWINDOW 2.0e-09 1e-10 0.9"
# fired: a FIRED line of conversion j: START_RES/STOP_RES at START, their max before the read
proc fired {j a b c d} { return "FIRED $j $a $b $c $d" }
proc terrs {log njs} { ::accu::train_window_errors $log $njs }
ok "train: both edges re-armed and risen, no bit moving: no error" {llength [terrs "$WIN\n[fired 1 0 0 1.8 1.8]\n[fired 2 0 0 1.8 1.8]" {1 2}]} 0
# each term of the verdict fails alone in one conversion of two, just past its level (vh 0.9 V)
foreach {what f1 pat} {
    "START_RES still high at START"       {1 0.91 0 1.8 1.8}  "*conversion 1: START_RES still high at its START*"
    "STOP_RES still high at START"        {1 0 0.91 1.8 1.8}  "*conversion 1: STOP_RES still high at its START*"
    "START_RES not risen before the read" {1 0 0 0.9 1.8}     "*conversion 1: START_RES did not rise 0.10 ns before the read*"
    "STOP_RES not risen before the read"  {1 0 0 1.8 0.9}     "*conversion 1: STOP_RES did not rise 0.10 ns before the read*"
} {
    set e [terrs "$WIN\n[fired {*}$f1]\n[fired 2 0 0 1.8 1.8]" {1 2}]
    result [expr {[llength $e] == 1 && [string match $pat [lindex $e 0]]}] "train: $what fails that conversion alone" "got: $e"
}
# just inside each level passes
ok "train: edges at 0.89 V at START and 0.91 V before the read pass" {llength [terrs "$WIN\n[fired 1 0.89 0.89 0.91 0.91]" {1}]} 0
set e [terrs "$WIN\n[fired 1 0 0 1.8 1.8]\nMOVING 1 f7 0.10 1.70\n[fired 2 0 0 1.8 1.8]" {1 2}]
result [expr {[llength $e] == 1 && [string match "*conversion 1: bit f7 crossed VDD/2 at the read*" [lindex $e 0]]}] "train: a bit moving at the read fails naming it" "got: $e"
set e [terrs "$WIN\n[fired 1 0 0 1.8 1.8]" {1 2}]
result [expr {[llength $e] == 1 && [string match "*conversion 2: no FIRED line*" [lindex $e 0]]}] "train: a conversion without its FIRED line fails" "got: $e"
set e [terrs "CALFIRE 0 5e-09 1\nWINDOW 5e-09 1e-10 0.9\n[fired 1 0 0 0 0]" {1}]
result [expr {[llength $e] == 1 && [string match "*calibration conversion: START_RES or STOP_RES did not rise within 5.00 ns*" [lindex $e 0]]}] "train: a calibration whose edges never rose fails naming it" "got: $e"
set e [terrs "CALFIRE 0 5e-09 2\nWINDOW 5e-09 1e-10 0.9\n[fired 1 0 0 1.8 1.8]" {1}]
result [expr {[llength $e] == 1 && [string match "*calibration conversion: no fine latch output (f1, f16) changed within 5.00 ns*" [lindex $e 0]]}] "train: a calibration whose fine latches never changed fails naming it" "got: $e"
foreach {what log pat} {
    "no CALFIRE line"   "WINDOW 2e-09 1e-10 0.9\nFIRED 1 0 0 1.8 1.8"   "*no CALFIRE line*"
    "no WINDOW line"    "CALFIRE 1 1e-9\nFIRED 1 0 0 1.8 1.8"          "*no WINDOW line*"
    "a garbled WINDOW"  "CALFIRE 1 1e-9\nWINDOW 2e-09 x 0.9\nFIRED 1 0 0 1.8 1.8" "*not numeric*"
} {
    set e [terrs $log {1}]
    result [expr {[llength $e] >= 1 && [string match $pat [lindex $e 0]]}] "train: $what fails" "got: $e"
}

# ---- tb_coarse_t1's read (blocks/coarse/coarse_t1.tcl read_errors) ---------------------------
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root blocks coarse coarse_t1.tcl]
ok "coarse_t1: a WINDOW line and no MOVING line: no error" {llength [::post::read_errors "WINDOW 6.4e-10 9.4e-10 0.9\nRAW 0 1 1 0 1 1e-11"]} 0
set e [::post::read_errors "WINDOW 6.4e-10 9.4e-10 0.9\nMOVING 3 a1 0.1 1.7\nRAW 0 1 1 0 1 1e-11"]
result [expr {[llength $e] == 1 && [string match "*point 3: bit a1 crossed VDD/2 at the read*" [lindex $e 0]]}] "coarse_t1: a bit moving at the read fails naming the point and the bit" "got: $e"
set e [::post::read_errors "NOWINDOW pass 1: the lap counter's bit a2 never rose (count 4 not reached by 7.6e-9 s)\nRAW 0 1 1 0 1 1e-11"]
result [expr {[llength $e] == 1 && [string match "*no read window: pass 1: the lap counter's bit a2 never rose*" [lindex $e 0]]}] "coarse_t1: a counter that never reaches 4 in pass 1 fails naming it" "got: $e"
set e [::post::read_errors "RAW 0 1 1 0 1 1e-11"]
result [expr {[llength $e] == 1 && [string match "*no WINDOW line*" [lindex $e 0]]}] "coarse_t1: a run without its WINDOW line fails" "got: $e"

# ---- the bisection benches' reads (flow/lib/bisect.tcl) --------------------------------------
source [file join $root flow lib bisect.tcl]
set V 1.8
ok "read_resolved: high just above 80 % of VDD passes" {::accu::read_resolved q 1.441 1 $V 1e-9 why} ""
errs "read_resolved: high just below 80 % of VDD fails naming it" {::accu::read_resolved "latch 1's q" 1.439 1 $V 1e-9 why} "latch 1's q has not resolved at the read*not above 80 %*"
ok "read_resolved: low just below 20 % of VDD passes" {::accu::read_resolved qb 0.359 0 $V 1e-9 why} ""
errs "read_resolved: low just above 20 % of VDD fails naming it" {::accu::read_resolved "latch 1's qb" 0.361 0 $V 1e-9 why} "latch 1's qb has not resolved*not below 20 %*"
ok "read_margin: a read 0.45 ns past clock + tcq passes" {::accu::read_margin 1.559e-9 1.015e-9 94e-12 0.45e-9} ""
ok "read_margin: a read short by the 6-digit print only (3.04443 ns for 3.044433) passes" {::accu::read_margin 3.04443e-9 2.015e-9 229.433e-12 0.8e-9} ""
errs "read_margin: a read 1 ps short of it fails naming the read and the margin" {::accu::read_margin 1.558e-9 1.015e-9 94e-12 0.45e-9} "the read at 1.5580 ns falls less than the 450.000 ps margin past the clock (1.0150 ns) plus the clock-to-q*(94.000 ps)"
# a bracket 0..1 in 3 steps: final intervals of 0.125, midpoints 0.0625 .. 0.9375
foreach {x end} {0.0625 1 0.1875 0 0.8125 0 0.9375 1} {
    ok "bisect_at_end: midpoint $x of 0..1 in 3 steps -> $end" {::accu::bisect_at_end $x 0 1 3} $end
}
errs "bisect_end: a threshold in the last interval fails naming it" {::accu::bisect_end "draw 3 latch 7" 0.9375e-12 0 1e-12 3} "draw 3 latch 7: its bisection ended at an end of its bracket*"
ok "bisect_end: a threshold one interval inside passes" {::accu::bisect_end "draw 3 latch 7" 0.8125e-12 0 1e-12 3} ""
ok "bisect_probes: reads 1 0 1 over 0..1 -> threshold 0.6875 (1 when q > vh)" {lindex [::accu::bisect_probes 0 1 {1.8 0 1.8} 0.9] 1} 0.6875
ok "bisect_probes: the same decisions, sense 0 (1 when q < vh) -> 0.6875" {lindex [::accu::bisect_probes 0 1 {0 1.8 0} 0.9 0] 1} 0.6875
ok "bisect_probes: the probes are the midpoints" {lmap p [lindex [::accu::bisect_probes 0 1 {1.8 0 1.8} 0.9] 0] {lindex $p 0}} {0.5 0.75 0.625}
ok "in_transit: just below 20 % of VDD is resolved" {::accu::in_transit {0 0.359} $V} ""
ok "in_transit: just above 80 % of VDD is resolved" {::accu::in_transit {0 1.441} $V} ""
result [expr {[::accu::in_transit {0 0.361} $V] ne "" && [::accu::in_transit {0 1.439} $V] ne ""}] "in_transit: just inside 20 %..80 % is in transition" ""
ok "bisect_transit: in transition just inside the 0.5 ps band is counted" {::accu::bisect_transit d {{10.49e-12 0.9} {9e-12 1.8}} 10e-12 $V 0.5e-12 1e-9} 1
errs "bisect_transit: in transition just past the band fails naming it and the step" {::accu::bisect_transit "draw 2 latch 5" {{9e-12 1.8} {10.51e-12 0.9}} 10e-12 $V 0.5e-12 1e-9} "draw 2 latch 5, bisection step 1: the output at 0.900 V*0.510 ps from the final threshold*not resolved"
ok "bisect_transit: a resolved read far from the threshold counts nothing" {::accu::bisect_transit d {{0 1.8} {20e-12 0}} 10e-12 $V 0.5e-12 1e-9} 0
errs "log_line: a missing line is an error" {::accu::log_line "x 1\n" READ 2} "no READ line*"
errs "log_line: a short line is an error" {::accu::log_line "READ 1\n" READ 2} "READ line has 1 numbers, 2 expected"
errs "log_line: a value that is no number is an error" {::accu::log_line "\"READ 1 nan\"\n" READ 2} "READ line: 'nan' is not a finite number"

# tb_latch_bank's post script on synthetic logs: latches that flip at their thresholds
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root blocks fine_latch latch_bank.tcl]
# lb_bisect: the reads of a latch with threshold thr over lo..hi in n steps (1: q = VDD when
# the data come before thr), step k read at level mid instead when k is in the dict mids
proc lb_bisect {lo hi n thr {mids {}}} {
    set qs {}
    for {set k 0} {$k < $n} {incr k} {
        set tx [expr {($lo + $hi) / 2.0}]
        set q [expr {$tx < $thr ? $::V : 0.0}]
        if {[dict exists $mids $k]} { set q [dict get $mids $k] }
        lappend qs $q
        if {$q > $::V / 2} { set lo $tx } else { set hi $tx }
    }
    list $qs [expr {($lo + $hi) / 2.0}]
}
# lb_log: a tb_latch_bank log: c0's threshold c0t, draws of thresholds c0 + offs (16 each);
# opts: qclo, c0mids, mids {draw latch step level}, drop (a line key left out), short (a
# SETTLE line one level short)
proc lb_log {c0t draws args} {
    set o [dict merge {qclo 1.8 c0mids {} mids {} drop "" short 0} $args]
    set t "READ 1.8 1.015e-09 9.4e-11 5e-10 1.609e-09 [dict get $o qclo] 0.001\n"
    append t "BRACKET -1e-10 2.5e-10 12 3e-12 7\n"
    lassign [lb_bisect -100e-12 250e-12 12 $c0t [dict get $o c0mids]] q0 c0
    set s 0
    foreach q $q0 { append t "\"SETTLE c0 $s $q\"\n"; incr s }
    append t "C0 [format %.6g $c0]\n"
    set j 0
    foreach offs $draws {
        set per {}; set th {}
        set n 0
        foreach off $offs {
            incr n
            set m {}
            foreach {dj dn ds lv} [dict get $o mids] { if {$dj == $j && $dn == $n} { dict set m $ds $lv } }
            lassign [lb_bisect [expr {$c0 - 3e-12}] [expr {$c0 + 3e-12}] 7 [expr {$c0 + $off}] $m] qs tn
            lappend per $qs; lappend th $tn
        }
        for {set s 0} {$s < 7} {incr s} {
            set lv [lmap qs $per {lindex $qs $s}]
            if {[dict get $o short] && $j == 0 && $s == 0} { set lv [lrange $lv 1 end] }
            append t "\"SETTLE $j $s $lv\"\n"
        }
        set m [expr {[tcl::mathop::+ {*}$th] / 16.0}]
        append t "\"THR $j [join [lmap x $th {format %.6g $x}] { }]\"\n"
        append t "\"OFF $j [join [lmap x $th {format %.6g [expr {$x - $m}]}] { }]\"\n"
        incr j
    }
    if {[dict get $o drop] ne ""} { set t [regsub -all -line "^\"?[dict get $o drop]\\M.*\$" $t ""] }
    return $t
}
set OFFS [list 0.4e-12 -0.3e-12 0.1e-12 -0.2e-12 0.25e-12 -0.45e-12 0.05e-12 0.3e-12 -0.1e-12 0.2e-12 -0.35e-12 0.15e-12 0.0 -0.05e-12 0.35e-12 -0.25e-12]
set C0T 66.5e-12
set f [::post::figures [lb_log $C0T [list $OFFS [lreverse $OFFS]]] {} $scratch]
result [expr {[dict get $f reads_mid] == 0 && [near [dict get $f off_max] 0.45e-12 0.06e-12]}] "latch_bank: two clean draws pass, no read in transition, off_max about 0.45 ps" "got [dict remove $f {*}[lmap k [dict keys $f] {expr {[string match off_*_* $k] ? $k : [continue]}}]]"
errs "latch_bank: the old fixed read (1.25 ns, 0.14 ns past clock + tcq) fails the margin" {::post::figures [string map {"1.609e-09 1.8" "1.25e-09 1.8"} [lb_log $C0T [list $OFFS]]] {} $scratch} "the read at 1.2500 ns falls less than*"
errs "latch_bank: latch 1 at the largest overdrive below 80 % at the read fails" {::post::figures [lb_log $C0T [list $OFFS] qclo 1.43] {} $scratch} "*latch 1's q at the largest overdrive has not resolved*"
errs "latch_bank: c0 beyond its bracket (every decision the same) fails" {::post::figures [lb_log 300e-12 [list $OFFS]] {} $scratch} "*c0 (latch 1, mismatch off): its bisection ended at an end of its bracket*"
set o2 $OFFS; lset o2 4 3.1e-12
errs "latch_bank: a latch 3.1 ps from c0 (outside +- 3 ps) fails naming it" {::post::figures [lb_log $C0T [list $OFFS $o2]] {} $scratch} "*draw 1 latch 5: its bisection ended at an end of its bracket*"
set o2 $OFFS; lset o2 4 2.9e-12
result [expr {![catch {::post::figures [lb_log $C0T [list $OFFS $o2]] {} $scratch} e]}] "latch_bank: a latch 2.9 ps from c0 (inside its bracket) passes" $e
# draw 1 latch 9's steps: its threshold c0 - 0.1 ps; step 4 (probe c0 - 0.1875 ps, 0.0875 ps
# away) in transition passes; step 1 (c0 - 1.5 ps, 1.4 ps away) in transition fails
set f [::post::figures [lb_log $C0T [list $OFFS $OFFS] mids {1 9 4 1.2}] {} $scratch]
result [expr {[dict get $f reads_mid] == 1}] "latch_bank: a read in transition 0.09 ps from its threshold is counted (reads_mid 1)" "got [dict get $f reads_mid]"
errs "latch_bank: a read in transition 1.4 ps from its threshold fails naming latch, draw and step" {::post::figures [lb_log $C0T [list $OFFS $OFFS] mids {1 9 1 1.2}] {} $scratch} "draw 1 latch 9, bisection step 1: the output at 1.200 V*"
errs "latch_bank: no READ line is an error" {::post::figures [lb_log $C0T [list $OFFS] drop READ] {} $scratch} "no READ line*"
errs "latch_bank: no THR line is an error" {::post::figures [lb_log $C0T [list $OFFS] drop THR] {} $scratch} "*0 THR lines for 1 draws*"
errs "latch_bank: a SETTLE line one level short is an error" {::post::figures [lb_log $C0T [list $OFFS] short 1] {} $scratch} "SETTLE 0 0 has 15 numbers, 16 expected"
errs "latch_bank: no C0 line is an error" {::post::figures [lb_log $C0T [list $OFFS] drop C0] {} $scratch} "no C0 line*"
set bad [regsub -line {^"THR 0 (\S+)} [lb_log $C0T [list $OFFS]] {"THR 0 1e-10}]
errs "latch_bank: a THR that is not its SETTLE reads' threshold is an error" {::post::figures $bad {} $scratch} "draw 0 latch 1: THR*is not the threshold of its SETTLE reads*"

# tb_flop_window's post script: the same rules, the falling flop taking the data when q falls
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root blocks phase_flop flop_window.tcl]
# fw_log: thresholds tr (rising) and tf (falling); levels of READ (qr qrb qf qfb); mids {pol step level}
proc fw_log {tr tf {lev {1.8 0 0 1.8}} {mids {}}} {
    set t "READ 1.8 2.015e-09 8.8e-11 5e-10 2.603e-09 $lev\nBRACKET -3e-10 3e-10 16\n"
    set th {}
    foreach pol {0 1} thr [list $tr $tf] {
        set m {}
        foreach {p s lv} $mids { if {$p == $pol} { dict set m $s $lv } }
        lassign [lb_bisect -300e-12 300e-12 16 $thr $m] qs x
        # the falling flop's q falls when it takes the data
        if {$pol == 1} { set qs [lmap q $qs {expr {$::V - $q}}] }
        set s 0
        foreach q $qs { append t "\"SETTLE $pol $s $q\"\n"; incr s }
        lappend th [format %.6g $x]
    }
    list $t [dict create t_rise [lindex $th 0] t_fall [lindex $th 1]]
}
lassign [fw_log 50.2e-12 50.1e-12] t figs
set f [::post::figures $t $figs $scratch]
result [expr {[dict get $f reads_mid] == 0}] "flop_window: clean bisections pass" "got $f"
lassign [fw_log 50.2e-12 50.1e-12 {1.8 0 0.37 1.8}] t figs
errs "flop_window: the falling flop's q just above 20 % at the read fails" {::post::figures $t $figs $scratch} "*the falling-data flop's q at the largest overdrive has not resolved*"
lassign [fw_log 50.2e-12 50.1e-12 {1.8 0 0.359 1.8}] t figs
result [expr {![catch {::post::figures $t $figs $scratch} e]}] "flop_window: the falling flop's q just below 20 % at the read passes" $e
lassign [fw_log 50.2e-12 301e-12] t figs
errs "flop_window: a threshold beyond the bracket fails naming the polarity" {::post::figures $t $figs $scratch} "t_fall (data falling): its bisection ended at an end*"
# step 15 is 0.009 ps from the threshold, step 6 about 2.1 ps
lassign [fw_log 50.2e-12 50.1e-12 {1.8 0 0 1.8} {1 15 1.0}] t figs
result [expr {![catch {::post::figures $t $figs $scratch} f] && [dict get $f reads_mid] == 1}] "flop_window: the falling flop in transition at its last step is counted" $f
lassign [fw_log 50.2e-12 50.1e-12 {1.8 0 0 1.8} {0 6 0.9}] t figs
errs "flop_window: the rising flop in transition 2 ps from t_rise fails naming the step" {::post::figures $t $figs $scratch} "t_rise (data rising), bisection step 6:*"
# the falling flop (t_fall 50.1 ps): step 7 lies 0.88 ps from it, step 6 1.46 ps: inside
# and past the flop's 1 ps band (wider than the latches' 0.5 ps)
result [expr {$::post::band == 1e-12}] "flop_window: its band is 1 ps" "got $::post::band"
lassign [fw_log 50.2e-12 50.1e-12 {1.8 0 0 1.8} {1 7 1.0}] t figs
result [expr {![catch {::post::figures $t $figs $scratch} f] && [dict get $f reads_mid] == 1}] "flop_window: in transition 0.88 ps from t_fall (inside the 1 ps band) is counted" $f
lassign [fw_log 50.2e-12 50.1e-12 {1.8 0 0 1.8} {1 6 0.8}] t figs
errs "flop_window: in transition 1.46 ps from t_fall (past the band) fails naming the step" {::post::figures $t $figs $scratch} "t_fall (data falling), bisection step 6:*1.460 ps from the final threshold (more than the 1.000 ps band)*"
lassign [fw_log 50.2e-12 50.1e-12] t figs
errs "flop_window: t_rise not the threshold of its reads is an error" {::post::figures $t [dict replace $figs t_rise 40e-12] $scratch} "t_rise*is not the threshold of its SETTLE reads*"
errs "flop_window: a missing SETTLE line is an error" {::post::figures [regsub -line {^"SETTLE 1 15 .*$} $t ""] $figs $scratch} "t_fall*15 SETTLE lines, 16 expected"

# tb_latch_off's post script: undecided = outp and outn less than 20 % of VDD apart
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root char latch_offset latch_off.tcl]
ok "latch_off undecided: just more than 20 % of VDD apart is decided" {::post::undecided {0 0.8 1.161} $V} ""
result [expr {[::post::undecided {0 0.8 1.159} $V] ne ""}] "latch_off undecided: just less than 20 % of VDD apart is undecided" ""
# lo_log: per size 1 2 4, draws with thresholds thr (each); levels {outp outn} of a 1 and a 0;
# opts: op (READ outp of size 2), mids {size draw step outp outn}
proc lo_log {thrs args} {
    set o [dict merge {op 1.8 mids {}} $args]
    set t ""
    foreach sz {1 2 4} {
        append t "\"READ $sz 1.8 1.01e-09 3e-11 5e-10 1.54e-09 [expr {$sz == 2 ? [dict get $o op] : 1.8}] 0.001\"\n"
        append t "\"BRACKET $sz -1e-10 1.5e-10 12\"\n"
        set r 0
        foreach thr $thrs {
            set lo -100e-12; set hi 150e-12
            for {set s 0} {$s < 12} {incr s} {
                set tx [expr {($lo + $hi) / 2.0}]
                set lv [expr {$tx < $thr ? {1.8 0.01} : {0.8 1.5}}]
                foreach {ms mr mst a b} [dict get $o mids] { if {$ms == $sz && $mr == $r && $mst == $s} { set lv [list $a $b] } }
                append t "\"SETTLE $sz $r $s $lv\"\n"
                if {[lindex $lv 0] > 0.9} { set lo $tx } else { set hi $tx }
            }
            append t "\"THR $sz $r [format %.6g [expr {($lo + $hi) / 2.0}]]\"\n"
            incr r
        }
    }
    return $t
}
set f [::post::figures [lo_log {44e-12 45.3e-12}] {} $scratch]
result [expr {[dict get $f reads_undecided] == 0}] "latch_off: clean bisections pass (the frozen 0.8 / 1.5 V reads are decisions)" "got $f"
errs "latch_off: size 2's outp at the largest overdrive just below 80 % fails naming the size" {::post::figures [lo_log {44e-12} op 1.439] {} $scratch} "size 2: outp at the largest overdrive has not resolved*"
# draw 1 of size 4 (threshold 45.3 ps): step 11 is within 0.1 ps of it, step 3 (a 1) 4.7 ps
set f [::post::figures [lo_log {44e-12 45.3e-12} mids {4 1 11 0.9 1.0}] {} $scratch]
result [expr {[dict get $f reads_undecided] == 1}] "latch_off: an undecided read at the last step is counted" "got $f"
errs "latch_off: an undecided read 4.7 ps from the threshold fails naming size, draw, step" {::post::figures [lo_log {44e-12 45.3e-12} mids {4 1 3 1.0 0.9}] {} $scratch} "size 4 draw 1, bisection step 3: outp 1.000 V and outn 0.900 V*"
errs "latch_off: a threshold beyond the bracket fails" {::post::figures [lo_log {151e-12}] {} $scratch} "size 1 draw 0: its bisection ended at an end*"
errs "latch_off: a size's READ line missing is an error" {::post::figures [regsub -line {^"READ 4 .*$} [lo_log {44e-12}] ""] {} $scratch} "READ lines for sizes {1 2}*"

# ---- tb_fine_dnl's bias read ------------------------------------------------------------------
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root blocks fine_line fine_dnl.tcl]
# bias_settled {j tread tedge tset tw0 tsm tmin vbmin vbmax imean imin imax}: the settle
# margin tsm and least window tmin of the deck, 50 ps each
ok "fine_dnl bias: a read 0.1 ns before the edge, flat bias and current, passes" {::post::bias_settled 0 0.915e-9 1.015e-9 0 50e-12 50e-12 50e-12 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4} ""
errs "fine_dnl bias: a read at the edge fails naming the draw" {::post::bias_settled 3 1.015e-9 1.015e-9 0 50e-12 50e-12 50e-12 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4} "draw 3: the bias read at 1.0150 ns does not fall before START_RES's edge*"
ok "fine_dnl bias: the current settled 0.101 ns before the read (window 51 ps) passes" {::post::bias_settled 0 0.915e-9 1.015e-9 0.814e-9 0.864e-9 50e-12 50e-12 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4} ""
errs "fine_dnl bias: the current settled 0.099 ns before the read (window 49 ps) fails" {::post::bias_settled 4 0.915e-9 1.015e-9 0.816e-9 0.866e-9 50e-12 50e-12 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4} "draw 4: the supply current settled*only at 0.8160 ns*no settled current before START_RES's edge"
errs "fine_dnl bias: a window starting before the settle plus margin (a clamped window) fails" {::post::bias_settled 5 0.915e-9 1.015e-9 0.9e-9 0.865e-9 50e-12 50e-12 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4} "draw 5: the supply current settled*only at 0.9000 ns*"
ok "fine_dnl bias: the bias moving 0.999 mV passes" {::post::bias_settled 0 0.9e-9 1e-9 0 50e-12 50e-12 50e-12 1.4340 1.434999 7.27e-4 7.27e-4 7.27e-4} ""
errs "fine_dnl bias: the bias moving 1.001 mV fails" {::post::bias_settled 2 0.9e-9 1e-9 0 50e-12 50e-12 50e-12 1.4340 1.435001 7.27e-4 7.27e-4 7.27e-4} "draw 2: the line's bias moved 1.001 mV*not settled"
ok "fine_dnl bias: the current moving 0.99 % passes" {::post::bias_settled 0 0.9e-9 1e-9 0 50e-12 50e-12 50e-12 1.434 1.434 1e-3 0.995e-3 1.0049e-3} ""
errs "fine_dnl bias: the current moving 1.01 % fails" {::post::bias_settled 1 0.9e-9 1e-9 0 50e-12 50e-12 50e-12 1.434 1.434 1e-3 0.995e-3 1.0051e-3} "draw 1: the supply current moved 1.01 %*not settled"
# the whole post script: a BIAS line per draw
proc fd_log {{bias "0.915e-9 1.015e-9 0 5e-11 5e-11 5e-11 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4"}} {
    set d {}
    for {set n 0} {$n < 16} {incr n} { lappend d [expr {50e-12 + $n * 120e-12 / 16}] }
    return "\"DRAW 0 [join $d { }]\"\n\"LOCK 0 0.9 0.6\"\n\"BIAS 0 $bias\"\n"
}
set figs [dict create tau_ref 120e-12 with_offsets 0]
result [expr {![catch {::post::figures [fd_log] $figs $scratch} e]}] "fine_dnl: a draw with its BIAS line passes" $e
errs "fine_dnl: a draw without its BIAS line is an error" {::post::figures [regsub -line {^"BIAS.*$} [fd_log] ""] $figs $scratch} "0 BIAS lines for 1 draws"
errs "fine_dnl: a BIAS line one number short is an error" {::post::figures [fd_log "0.915e-9 1.015e-9 0 5e-11 5e-11 5e-11 1.4344 1.4344 7.27e-4 7.27e-4"] $figs $scratch} "BIAS 0 has 10 numbers, 11 expected"
errs "fine_dnl: a BIAS line after the edge fails the run" {::post::figures [fd_log "1.1e-9 1.015e-9 0 5e-11 5e-11 5e-11 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4"] $figs $scratch} "draw 0: the bias read at 1.1000 ns does not fall before*"
errs "fine_dnl: a BIAS line whose current settled too late fails the run" {::post::figures [fd_log "0.915e-9 1.015e-9 0.9e-9 0.865e-9 5e-11 5e-11 1.4344 1.4344 7.27e-4 7.27e-4 7.27e-4"] $figs $scratch} "draw 0: the supply current settled*"

# ---- tb_dll_lock's averaging window ---------------------------------------------------------
catch {namespace delete ::post}
namespace eval ::post {}
source [file join $root blocks dll dll_lock.tcl]
# release 40.1 ns, window from 1.2 us, margin 0.1 us: the lock may come up to 1.0599 us
ok "dll window: lock 0.1 us before the window passes" {::post::window_after_lock 1.0599e-6 40.1e-9 1.2e-6 1.6e-6 0.1e-6} ""
errs "dll window: lock 1 ns later fails naming the lock and the window" {::post::window_after_lock 1.0609e-6 40.1e-9 1.2e-6 1.6e-6 0.1e-6} "the loop locked at 1.1010 us*before the window vctrl_lock and i_dll average over (1.200..1.600 us)*"
ok "dll window: a loop that never locked is left to the assertion on locked" {::post::window_after_lock Inf 40.1e-9 1.2e-6 1.6e-6 0.1e-6} ""
# the whole post script on edges that lock at once (pb 1 ps after pa, 10 ns cycles)
set ed [file join $scratch dll]
file mkdir $ed
set rows ""
for {set k 0} {$k < 160} {incr k} {
    set t0 [expr {$k * 10e-9 + 5e-9}]
    foreach {t v} [list [expr {$t0 - 0.1e-9}] 0 [expr {$t0 + 0.1e-9}] 1.8 [expr {$t0 + 4.9e-9}] 1.8 [expr {$t0 + 5.1e-9}] 0] {
        append rows "$t $v $t [expr {$v == 0 ? 0 : 1.8}]\n"
    }
}
::accu::spit [file join $ed dll_edges.txt] $rows
set figs [dict create tau_ref 120e-12 vdd_half_meas 0.9 t_release 40.1e-9]
result [expr {![catch {::post::figures "\"WINDOW 1.2e-06 1.6e-06 1e-07\"\n" $figs $ed} f] && [dict get $f locked] == 1}] "dll_lock: a run locked before its window passes" $f
errs "dll_lock: no WINDOW line is an error" {::post::figures "MEAS x 1\n" $figs $ed} "no WINDOW line*"
errs "dll_lock: a WINDOW that starts before the lock plus margin fails" {::post::figures "\"WINDOW 1e-07 1.6e-06 1e-07\"\n" $figs $ed} "the loop locked at*"
catch {namespace delete ::post}

summary
