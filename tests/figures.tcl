#!/usr/bin/env tclsh
# figures.tcl: the prose-figure check and the results table (flow/lib/figures.tcl,
# flow/figures.tcl) on synthetic inputs written under build/tests/figures/ (nothing else under
# build/ is read):
#   1. a tagged figure just inside and just past the 3 % drift, for each source (a bench's
#      figure, the hand analysis's numbers table with a unit conversion, the unmet list's best)
#   2. a tag that cannot be checked fails: source file, figure, key or row missing, no number
#      after the tag, an unclosed or malformed tag, an unknown source, a best of '-'
#   3. the least/greatest over corners and over table keys on unequal inputs, in both orders
#   4. one-off figures: dated passes; undated, a date that does not exist or lies ahead fails
#   5. spec/spec.tsv's reason estimates against the table: just inside, just past, missing
#   6. the results table: generated from the fixtures and the figures; the worst cell in both
#      orders; a README copy just inside and just past the drift, words changed, a row short
#   7. flow/figures.tcl -check end to end on a synthetic tree: passes; a drifted prose figure,
#      a missing bench figure, a drifted results cell each exit 1 with the FAIL line
# One line per check, "PASS  <name>" or "FAIL  <name>: <why>"; last line 'N passed, N failed'.
#   tclsh tests/figures.tcl
source [file join [file dirname [info script]] .. flow lib figures.tcl]
source [file join $::accu::root flow lib unmet.tcl]
source [file join $::accu::root tests harness.tcl]

set work [file join $::accu::root build tests figures]
file delete -force $work
file mkdir $work
set b [file join $work build]

# meas: write one synthetic figure file
proc meas {bench corner d} { ::accu::write_meas [file join $::b meas $bench $corner.tsv] $d }

# expect: a check whose verdict must be want (1 pass, 0 fail) on a text
proc expect {want name text ctx} {
    set rs [::accu::fig_check_text t.md $text $ctx]
    set got [expr {[llength $rs] > 0 && [llength [lsearch -all -index 0 $rs 0]] == 0}]
    set why [join [lmap r $rs {expr {[lindex $r 0] ? [continue] : [lindex $r 2]}}] {; }]
    result [expr {$got == $want}] "$name -> [expr {$want ? "PASS" : "FAIL"}]" "got [expr {$got ? "PASS" : "FAIL"}] ($why)"
}

# ---- 1. just inside and just past, per source ----------------------------------------------
meas coarse_tau tt_27 {tau 100e-12}
meas coarse_tau ss_125 {tau 120e-12}
meas coarse_tau ff_m40 {tau 90e-12}
meas bad tt_27 {tau nan}
set hand [::accu::hand_table "<!-- numbers:begin -->\n| key | value | unit | kind | what |\n|---|---|---|---|---|\n| t_slew | 0.0100 | us | est | x |\n| vb_a | 1.00 | V | sim | x |\n| vb_b | 2.00 | V | sim | x |\n| word | abc | V | sim | x |\n<!-- numbers:end -->\n"]
set unmet [dict create {coarse_tau ss_125 pex} {best {150 ps}} {fine_dnl mc pex} {best -}]
set ctx [dict create build $b hand $hand unmet $unmet]
expect 1 "meas figure 2.9 % above the run" "<!-- fig meas coarse_tau tt_27 tau ps -->102.9 ps" $ctx
expect 0 "meas figure 3.1 % above the run (just past)" "<!-- fig meas coarse_tau tt_27 tau ps -->103.1 ps" $ctx
expect 1 "meas figure 2.9 % below the run" "<!-- fig meas coarse_tau tt_27 tau ps -->97.1 ps" $ctx
expect 0 "meas figure 3.1 % below the run (just past)" "<!-- fig meas coarse_tau tt_27 tau ps -->96.9 ps" $ctx
expect 1 "hand figure converted us -> ns, 2.9 % off" "<!-- fig hand t_slew ns -->10.29 ns" $ctx
expect 0 "hand figure converted us -> ns, 3.1 % off (just past)" "<!-- fig hand t_slew ns -->10.31 ns" $ctx
expect 1 "unmet best 2.9 % off" "<!-- fig unmet coarse_tau ss_125 pex -->154.35 ps" $ctx
expect 0 "unmet best 3.1 % off (just past)" "<!-- fig unmet coarse_tau ss_125 pex -->154.8 ps" $ctx
# the extracted view's figures (build/meas_pex): its own file, not the schematic's
::accu::write_meas [file join $b meas_pex coarse_tau tt_27.tsv] {tau 137e-12}
expect 1 "pex figure 2.9 % above the extracted run" "<!-- fig pex coarse_tau tt_27 tau ps -->140.97 ps" $ctx
expect 0 "pex figure 3.1 % above the extracted run (just past)" "<!-- fig pex coarse_tau tt_27 tau ps -->141.25 ps" $ctx
expect 0 "pex tag quoting the schematic's figure" "<!-- fig pex coarse_tau tt_27 tau ps -->100 ps" $ctx
expect 0 "pex source file missing" "<!-- fig pex coarse_tau ss_125 tau ps -->120 ps" $ctx
expect 0 "second of two tags on a line drifted" "<!-- fig meas coarse_tau tt_27 tau ps -->100 / <!-- fig meas coarse_tau ss_125 tau ps -->130 ps" $ctx

# ---- 2. a tag that cannot be checked fails ---------------------------------------------------
expect 0 "meas source file missing" "<!-- fig meas coarse_tau mc tau ps -->100 ps" $ctx
expect 0 "meas figure missing from its file" "<!-- fig meas coarse_tau tt_27 tau_x ps -->100 ps" $ctx
expect 0 "meas figure not a number" "<!-- fig meas bad tt_27 tau ps -->100 ps" $ctx
expect 0 "hand key missing" "<!-- fig hand t_lock -->1.5 us" $ctx
expect 0 "hand value not a number" "<!-- fig hand word -->1 V" $ctx
expect 0 "hand unit not convertible" "<!-- fig hand vb_a LSB -->1 LSB" $ctx
expect 0 "unmet row missing" "<!-- fig unmet range tt_27 pex -->0 us" $ctx
expect 0 "unmet best '-'" "<!-- fig unmet fine_dnl mc pex -->1.2 LSB" $ctx
expect 0 "no number after the tag" "<!-- fig meas coarse_tau tt_27 tau ps --> about 100 ps" $ctx
expect 0 "tag not closed" "<!-- fig meas coarse_tau tt_27 tau ps 100 ps" $ctx
expect 0 "unknown source" "<!-- fig spec coarse_tau -->100 ps" $ctx
expect 0 "several corners without min/max" "<!-- fig meas coarse_tau tt_27,ss_125 tau ps -->100 ps" $ctx
expect 0 "one corner with min" "<!-- fig meas coarse_tau tt_27 tau ps min -->100 ps" $ctx
expect 0 "reduction neither min nor max" "<!-- fig meas coarse_tau tt_27,ss_125 tau ps mean -->100 ps" $ctx
expect 0 "hand glob without min/max" "<!-- fig hand vb_* V -->1 V" $ctx
result [expr {[llength [::accu::fig_check_text t.md "no figure here" $ctx]] == 0}] "a text without tags gives no check (flow/figures.tcl fails when no tag is found at all)"
set ctx0 [dict create build [file join $work nobuild] hand {} unmet {}]
expect 0 "no build at all" "<!-- fig meas coarse_tau tt_27 tau ps -->100 ps" $ctx0

# ---- 3. least and greatest on unequal inputs, both orders ------------------------------------
foreach {order va vb} {"a<b" 100e-12 120e-12 "a>b" 120e-12 100e-12} {
    meas red tt_27 [list tau $va]
    meas red ss_125 [list tau $vb]
    expect 1 "least of two corners ($order) is the smaller" "<!-- fig meas red tt_27,ss_125 tau ps min -->100 ps" $ctx
    expect 0 "least of two corners ($order) is not the larger" "<!-- fig meas red tt_27,ss_125 tau ps min -->120 ps" $ctx
    expect 1 "greatest of two corners ($order) is the larger" "<!-- fig meas red tt_27,ss_125 tau ps max -->120 ps" $ctx
    expect 0 "greatest of two corners ($order) is not the smaller" "<!-- fig meas red tt_27,ss_125 tau ps max -->100 ps" $ctx
}
foreach {order va vb} {"a<b" 1.00 2.00 "a>b" 2.00 1.00} {
    set h2 [dict create vb_a [list $va V] vb_b [list $vb V]]
    set c2 [dict replace $ctx hand $h2]
    expect 1 "least of table keys ($order) is the smaller" "<!-- fig hand vb_* V min -->1.00 V" $c2
    expect 0 "least of table keys ($order) is not the larger" "<!-- fig hand vb_* V min -->2.00 V" $c2
    expect 1 "greatest of table keys ($order) is the larger" "<!-- fig hand vb_* max -->2.00 V" $c2
    expect 0 "greatest of table keys ($order) is not the smaller" "<!-- fig hand vb_* max -->1.00 V" $c2
}

# ---- 4. one-off figures carry a real, past date ----------------------------------------------
expect 1 "one-off figure with its date" "a 67 ps skew (one-off run 2026-01-05)" $ctx
expect 1 "one-off figure dated on the next line" "a 67 ps skew (a one-off run of\n2026-01-05)" $ctx
expect 0 "one-off figure without a date" "a 67 ps skew (one-off run)" $ctx
expect 0 "one-off figure with a date that does not exist" "a 67 ps skew (one-off run 2026-13-40)" $ctx
expect 0 "one-off figure dated ahead" "a 67 ps skew (one-off run [clock format [expr {[clock seconds] + 40*86400}] -format %Y-%m-%d])" $ctx
expect 0 "one-off figure whose date lies past 80 characters" "one-off[string repeat x 90] 2026-01-05" $ctx

# ---- 5. spec/spec.tsv's reason estimates ----------------------------------------------------
set hk [dict create dnl3_k16_s4 {0.400 LSB} inl3_k16_s4 {0.580 LSB} range_min {2.78 us} t_lock {1.52 us} i_total {1.09 mA} area_core {0.0223 mm2}]
proc spectext {lock} {
    set t "# comment\nid\tfigure\tunit\trequirements_limit\tproject_limit\treason\tbench\n"
    foreach {id r} [list fine_dnl "3-sigma estimate 0.4 LSB at k=16" fine_inl "estimate 0.58 LSB" range "gives >= 2.8 us at the fastest corner" \
                        dll_lock $lock i_conv "estimate about 1.1 mA" area "estimate about 0.022 mm2"] {
        append t "$id\tx\tu\tl\tl\t$r\tb\n"
    }
    return $t
}
# spec_expect: the verdict of one spec row's estimate check
proc spec_expect {want name text hk id} {
    set rs [::accu::spec_estimate_check $text $hk]
    set r [lsearch -inline -glob -index 1 $rs "spec estimate $id *"]
    if {$r eq ""} { set r [lindex $rs 0] }
    result [expr {$r ne "" && [lindex $r 0] == $want}] "$name -> [expr {$want ? "PASS" : "FAIL"}]" [lindex $r 2]
}
spec_expect 1 "spec estimate 2.9 % off the table" [spectext "loop estimate about 1.476 us"] $hk dll_lock
spec_expect 0 "spec estimate 3.1 % off the table (just past)" [spectext "loop estimate about 1.472 us"] $hk dll_lock
spec_expect 0 "spec estimate stated twice" [spectext "about 1.5 us, or 1.3 us"] $hk dll_lock
spec_expect 0 "spec estimate not stated" [spectext "loop estimate from a Vbias=VSS start"] $hk dll_lock
spec_expect 0 "spec row missing" [string map [list "\ndll_lock\t" "\nxdll_lock\t"] [spectext "about 1.5 us"]] $hk dll_lock
spec_expect 0 "spec table without a reason column" [string map {"\treason\t" "\twhy\t"} [spectext "about 1.5 us"]] $hk dll_lock
spec_expect 0 "hand key of an estimate missing" [spectext "about 1.5 us"] [dict remove $hk t_lock] dll_lock
set all [::accu::spec_estimate_check [spectext "about 1.5 us"] $hk]
result [expr {[llength $all] == [dict size $::accu::spec_estimates] && [llength [lsearch -all -index 0 $all 0]] == 0}] "every spec estimate inside passes" [lsearch -all -inline -index 0 $all 0]

# ---- 6. the results table ---------------------------------------------------------------------
# every figure the table reads, at every corner it reads (the extracted view's: build/meas_pex)
proc pmeas {bench corner d} { ::accu::write_meas [file join $::b meas_pex $bench $corner.tsv] $d }
proc fill {{rangeff 2.5e-6} {rangess 4e-6}} {
    foreach c {tt_27 ss_125 ff_m40 mc} i {0 1 2 3} {
        pmeas fine_dnl $c [list tauc_mean [expr {6.5e-12 + $i*0.1e-12}] k 16 residual_max_lsb [expr {0.1 + 0.01*$i}]]
        pmeas tdc_density $c [list dnl_max [expr {0.2 + 0.1*$i}] inl_max [expr {0.3 + 0.1*$i}]]
        pmeas dll_lock $c [list t_lock [expr {0.5e-6 + 0.1e-6*$i}]]
    }
    foreach c {tt_27 ss_125 ff_m40} r [list 3.5e-6 $rangess $rangeff] {
        pmeas coarse_range $c [list range $r]
        pmeas coarse_tau $c [list tau 100e-12]
        pmeas tdc_conv $c [list i_conv 2.5e-3]
    }
}
fill
if {[catch {::accu::results_md $::accu::root $b} md]} { result 0 "results table generated from the fixtures and the figures" $md; set md "" } else {
    result 1 "results table generated from the fixtures and the figures"
}
set rows [::accu::table_cells $md]
set rrow [lsearch -inline -index 0 $rows range]
result [expr {[lindex $rrow 9] eq "2.5 (coarse_range, ff_m40, pex; least of tt_27/ss_125/ff_m40)"}] "results: least range, ff_m40 smaller, names ff_m40" "got '[lindex $rrow 9]'"
result [expr {[lindex $rrow 8] eq "3.5 (coarse_range, tt_27, pex)"}] "results: our figure names bench, corner and view" "got '[lindex $rrow 8]'"
result [expr {[lindex $rrow 6] eq "1.26" && [lindex $rrow 7] eq "210"}] "results: the paper's and the peer's range from the fixtures" "got '[lrange $rrow 6 7]'"
fill 4e-6 2.5e-6
set rrow2 [lsearch -inline -index 0 [::accu::table_cells [::accu::results_md $::accu::root $b]] range]
result [expr {[lindex $rrow2 9] eq "2.5 (coarse_range, ss_125, pex; least of tt_27/ss_125/ff_m40)"}] "results: least range, ss_125 smaller, names ss_125" "got '[lindex $rrow2 9]'"
set drow [lsearch -inline -index 0 $rows DNL]
result [expr {[lindex $drow 9] eq "0.5 (tdc_density, mc, pex; greatest of tt_27/ss_125/ff_m40/mc)"}] "results: greatest DNL names the corner that gave it" "got '[lindex $drow 9]'"
result [expr {[lindex [lsearch -inline -index 0 $rows area] 8] eq "not measured"}] "results: a row no job measures says not measured"
fill

# cmp: the verdict of the README check on a copy of the table edited by a string map
proc cmp {want name map} {
    set rs [::accu::results_compare [string map $map $::md] $::md]
    set got [expr {[llength $rs] > 0 && [llength [lsearch -all -index 0 $rs 0]] == 0}]
    result [expr {$got == $want}] "$name -> [expr {$want ? "PASS" : "FAIL"}]" "got [expr {$got ? "PASS" : "FAIL"}]: [join [lmap r $rs {expr {[lindex $r 0] ? [continue] : [lindex $r 2]}}] {; }]"
}
cmp 1 "results: README equal to the run's table" {}
cmp 1 "results: README figure 2.9 % off" {"| 3.5 (coarse_range, tt_27" "| 3.6 (coarse_range, tt_27"}
cmp 0 "results: README figure 3.1 % off (just past)" {"| 3.5 (coarse_range, tt_27" "| 3.61 (coarse_range, tt_27"}
cmp 0 "results: README names another corner" {"| 3.5 (coarse_range, tt_27" "| 3.5 (coarse_range, ss_125"}
cmp 0 "results: README fixture figure changed" {"| 1.26 |" "| 1.3 |"}
cmp 0 "results: README cell in words changed" {"not measured | not measured |" "not measured | 0.1 |"}
set short [join [lrange [split [string trim $md] \n] 0 end-1] \n]
set rs [::accu::results_compare $short $md]
result [expr {[lindex $rs 0 0] == 0}] "results: README a row short -> FAIL" [lindex $rs 0 2]
# a corner without its figure: that cell says so, and no worst is taken over the others
file delete [file join $b meas_pex tdc_conv ff_m40.tsv]
set crow [lsearch -inline -index 0 [::accu::table_cells [::accu::results_md $::accu::root $b]] {supply current}]
result [expr {[lindex $crow 8] eq "2.5 (tdc_conv, tt_27, pex)" && [lindex $crow 9] eq "no figure at ff_m40 (tdc_conv, pex): no worst of tt_27/ss_125/ff_m40"}] "results: a corner without its figure says so, and gives no worst" "got '[lrange $crow 8 9]'"
file delete [file join $b meas_pex tdc_conv tt_27.tsv]
set crow [lsearch -inline -index 0 [::accu::table_cells [::accu::results_md $::accu::root $b]] {supply current}]
result [expr {[lindex $crow 8] eq "no figure (tdc_conv, tt_27, pex)"}] "results: tt_27 without its figure says so" "got '[lindex $crow 8]'"
# the schematic's figures are not what the table reads
meas tdc_conv tt_27 {i_conv 9e-3}
set crow [lsearch -inline -index 0 [::accu::table_cells [::accu::results_md $::accu::root $b]] {supply current}]
result [expr {[lindex $crow 8] eq "no figure (tdc_conv, tt_27, pex)"}] "results: a schematic figure does not stand in for the extracted view's" "got '[lindex $crow 8]'"
fill
result [catch {::accu::results_md [file join $work noroot] $b} e] "results: fixtures missing -> cannot generate" $e

# ---- 7. flow/figures.tcl -check end to end --------------------------------------------------
set tree [file join $work tree]
file mkdir [file join $tree docs] [file join $tree spec] [file join $tree tests]
file copy [file join $::accu::root tests fixtures] [file join $tree tests fixtures]
set numtab "<!-- numbers:begin -->\n| key | value | unit | kind | what |\n|---|---|---|---|---|\n"
dict for {k vu} $hk { append numtab "| $k | [lindex $vu 0] | [lindex $vu 1] | est | x |\n" }
append numtab "<!-- numbers:end -->\n"
::accu::spit [file join $tree docs hand_analysis.md] "# hand\nlock in <!-- fig hand t_lock -->1.52 us\n$numtab"
::accu::spit [file join $tree spec spec.tsv] [spectext "about 1.5 us"]
::accu::spit [file join $tree spec unmet.tsv] "id\tcorner\tview\tkind\tbest\tlimit\tattempts\treason\ncoarse_tau\tss_125\tpex\tnot built\t161 ps\t60..150 ps\t0: -\tpex\n"
proc readme {taufig} {
    ::accu::spit [file join $::tree README.md] "# r\ntau <!-- fig meas coarse_tau tt_27 tau ps -->$taufig ps, pex <!-- fig unmet coarse_tau ss_125 pex -->161 ps\n\n<!-- results:begin -->\n$::md<!-- results:end -->\n"
}
readme 100
proc cli {want name} {
    lassign [run env ACCU_BUILD=$::b tclsh [file join $::accu::root flow figures.tcl] -check -root $::tree] rc out
    set last [lindex [split [string trim $out] \n] end]
    if {$want eq "pass"} {
        result [expr {$rc == 0 && [regexp {^\d+ passed, 0 failed$} $last]}] "flow/figures.tcl -check: $name -> exit 0" "exit $rc: [lsearch -all -inline [split $out \n] FAIL*]"
    } else {
        set hit [lsearch -inline [split $out \n] "FAIL  *$want*"]
        result [expr {$rc != 0 && $hit ne ""}] "flow/figures.tcl -check: $name -> exit 1 naming '$want'" "exit $rc, last line '$last'"
    }
}
cli pass "synthetic tree agrees"
readme 103.1
cli "figure README.md:2" "a README figure 3.1 % off"
readme 100
file delete [file join $b meas_pex coarse_tau tt_27.tsv]
cli "results table: coarse tau" "a figure the results table reads gone (its cell says no figure, unlike the README's)"
fill
::accu::spit [file join $tree README.md] [string map {"| 3.5 (coarse_range, tt_27" "| 3.7 (coarse_range, tt_27"} [::accu::slurp [file join $tree README.md]]]
cli "results table: range" "a README results figure drifted"
readme 100
::accu::spit [file join $tree README.md] "# r\nno tags\n\n<!-- results:begin -->\n$::md<!-- results:end -->\n"
::accu::spit [file join $tree docs hand_analysis.md] "# hand\n$numtab"
cli "tagged figures found" "no tagged figure anywhere"

summary
