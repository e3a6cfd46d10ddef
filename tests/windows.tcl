#!/usr/bin/env tclsh
# windows.tcl: the read windows of tb_coarse_range's post script
# (blocks/cnt_flop/coarse_range.tcl) on synthetic waveforms, of the conversion trains
# (flow/lib/train.tcl: tb_residue_sweep, tb_tdc_conv) and of tb_coarse_t1 on synthetic logs: each count is read after the
# last bit crossing that follows its clock edge plus the margin; an event inside the run's
# window passes, one past it fails naming the read and its event; the latest crossing is
# taken over unequal inputs in both orders; a missing or malformed input is an error.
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
set e [terrs "CALFIRE 0 5e-09\nWINDOW 5e-09 1e-10 0.9\n[fired 1 0 0 0 0]" {1}]
result [expr {[llength $e] == 1 && [string match "*calibration conversion*did not rise within 5.00 ns*" [lindex $e 0]]}] "train: a calibration whose edges never rose fails naming it" "got: $e"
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

summary
