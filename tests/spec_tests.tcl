#!/usr/bin/env tclsh
# spec_tests.tcl: the spec and the set-up held to what they say:
#   A. every spec row of a figure of the requirements in their words and unit, its limit never eased
#      (tests/fixtures/requirements_table.tsv, flow/lib/requirements.tcl), with generated eased copies
#   B. every corner of flow/config.tcl agreeing with its name, the CI set, the kit's sections,
#      the decks (flow/lib/corner_names.tcl)
#   C. each view's extraction as spec/views.tsv says (flow/lib/views.tcl): two small leaves
#      extracted here with the flow's own procs, the Magic recipe, tests/cases/extraction/
#   D. a fresh machine: flow/prereq.tcl's one line per missing piece, .ci/deps.sh (dry run),
#      .ci/run, the tools with an empty HOME
# One line per check: "PASS  <name>" or "FAIL  <name>: <why>"; last line 'N passed, N failed';
# exit 1 on any failure. Writes only build/tests/spec_tests/; runs in under 15 s.
#   tclsh tests/spec_tests.tcl
source [file join [file dirname [info script]] .. flow lib requirements.tcl]
source [file join $::accu::root flow lib corner_names.tcl]
source [file join $::accu::root flow lib views.tcl]
source [file join $::accu::root flow sim.tcl]
source [file join $::accu::root flow layout common.tcl]
source [file join $::accu::root flow layout pex_src.tcl]

source [file join $::accu::root tests harness.tcl]
set work [file join $::accu::build tests spec_tests]
file delete -force $work
file mkdir $work
cd $::accu::root

# run_env: run a command with env vars set for it (value "" unsets); returns {exitcode output}
proc run_env {vars args} {
    set saved {}
    foreach {k v} $vars {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        if {$v eq ""} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set r [run {*}$args]
    foreach {k s} $saved { if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) } }
    return $r
}

# fails_with: does the error list hold one starting with prefix (the figure) and no parse error
proc fails_with {errs prefix} {
    foreach e $errs { if {[string match "$prefix:*" $e] && ![string match "*is not one of*" $e]} { return 1 } }
    return 0
}

# reason: the first error about the figure, without the figure (for a case's line)
proc reason {errs prefix} {
    set e [lsearch -inline -glob $errs "$prefix:*"]
    return [string range $e [string length "$prefix: "] end]
}

# extractions_check: {present why} of the leaves' C extractions: each leaf's
# <folder>/<leaf>.c.spice (folder: the command prefix dirof given the leaf) must exist and pass
# ::accu::pex_netlist_check with the checks req; why lists what fails (empty: all there, all good)
proc extractions_check {leaves dirof req} {
    set missing {}; set why {}
    if {![llength $leaves]} { lappend why "no leaves to check" }
    foreach leaf $leaves {
        set f [file join [{*}$dirof $leaf] $leaf.c.spice]
        if {![file exists $f]} { lappend missing $leaf; continue }
        lassign [::accu::pex_netlist_check [::accu::slurp $f] $req] - - w
        if {[llength $w]} { lappend why "$leaf: [join $w {, }]" }
    }
    if {[llength $missing]} {
        set why [linsert $why 0 "[llength $missing] of [llength $leaves] leaves have no C extraction [file join [{*}$dirof LEAF] LEAF.c.spice] ([join [lrange $missing 0 4] {, }][expr {[llength $missing] > 5 ? ", ..." : ""}])"]
    }
    return [list [expr {[llength $leaves] - [llength $missing]}] $why]
}

# with_row: the spec rows with the row of the given figure changed by a dict of column values
proc with_row {rows fig change} {
    lmap r $rows { expr {[dict get $r figure] eq $fig ? [dict merge $r $change] : $r} }
}

# ================= A. the spec held to the requirements ===========================================
lassign [::accu::read_spec [file join $::accu::root spec spec.tsv]] rows errs
result [expr {![llength $errs]}] "spec.tsv reads without malformed rows" [join $errs {; }]
set reqs [::accu::read_requirements]
result [expr {[llength $reqs] == 8}] "requirements: the fixture holds the requirements' 8 rows" "[llength $reqs] rows"

foreach b $reqs {
    set fig [dict get $b figure]
    set r [lsearch -inline -exact -index 1 [lmap x $rows {list $x [dict get $x figure]}] $fig]
    set lim [expr {$r eq "" ? "-" : [dict get [lindex $r 0] project_limit]}]
    set e [::accu::requirements_check $rows [list $b]]
    set e [lsearch -all -inline $e "$fig:*"]
    result [expr {![llength $e]}] "requirements: $fig '$lim' holds '[dict get $b text]' ([dict get $b bound] [join [dict get $b value] ,] [dict get $b unit])" [join $e {; }]
}
result [expr {![llength [::accu::requirements_check $rows $reqs]]}] "requirements: the whole table holds the requirements, no row claims a requirements limit the requirements lack" \
    [join [::accu::requirements_check $rows $reqs] {; }]

# generated cases: every eased limit, changed word and changed unit must be rejected;
# tightened limits must pass
foreach b $reqs {
    set fig [dict get $b figure]
    set kind [dict get $b bound]
    set vals [dict get $b value]
    set v [lindex $vals 0]
    set up [format %.6g [expr {$v * 1.0004}]]
    set dn [format %.6g [expr {$v * 0.999}]]
    set big [format %.6g [expr {$v * 1000}]]
    switch -- $kind {
        <=  { set eased [list "<= $up" "< $up" "[format %.6g [expr {$v / 4.0}]]..$up" ">= 0"]
              set tight [list "<= $v" "< $v" "<= [format %.6g [expr {$v / 2.0}]]"] }
        <   { set eased [list "<= $v" "< $up" ">= 0"]
              set tight [list "< $v" "< [format %.6g [expr {$v / 2.0}]]"] }
        >=  { set eased [list ">= $dn" "> $dn" "$dn..$big" "<= $big"]
              set tight [list ">= $v" "> $v" ">= [expr {$v * 2}]" "$v..$big"] }
        in  { set eased [list "== [expr {[lindex $vals 0] / 2}]" "[join [lrange $vals 0 1] ..]" "<= [lindex $vals 0]"]
              set tight [lmap w $vals {string cat "== " $w}] }
    }
    foreach lim $eased {
        set parsed [expr {![catch {::accu::parse_limit $lim}]}]
        set e [::accu::requirements_check [with_row $rows $fig [list project_limit $lim]] $reqs]
        result [expr {$parsed && [fails_with $e $fig]}] "requirements case: $fig eased to '$lim' is rejected ([reason $e $fig])" \
            [expr {$parsed ? "accepted" : "not a valid limit"}]
    }
    set bad {}
    foreach lim $tight {
        set e [lsearch -all -inline -glob [::accu::requirements_check [with_row $rows $fig [list project_limit $lim]] $reqs] "$fig:*"]
        if {[llength $e]} { lappend bad "'$lim': [join $e {; }]" }
    }
    result [expr {![llength $bad]}] "requirements case: $fig tightened ([join $tight {, }]) passes" [join $bad {; }]
    # one word of the requirements' words changed: the first word, and the first number
    set words [split [dict get $b text] " "]
    set n [lsearch -regexp $words {^[0-9.]+,?$}]
    set num [string trimright [lindex $words $n] ,]
    foreach {i w} [list 0 [expr {[lindex $words 0] eq "about" ? "near" : "about"}] \
                       $n [string map [list $num [format %g [expr {$num * 2}]]] [lindex $words $n]]] {
        set txt [join [lreplace $words $i $i $w] " "]
        set e [::accu::requirements_check [with_row $rows $fig [list requirements_limit $txt]] $reqs]
        result [fails_with $e $fig] "requirements case: $fig with requirements_limit '$txt' is rejected" "accepted"
    }
    set u [expr {[dict get $b unit] eq "LSB" ? "-" : "LSB"}]
    set e [::accu::requirements_check [with_row $rows $fig [list unit $u]] $reqs]
    result [fails_with $e $fig] "requirements case: $fig in unit '$u' is rejected" "accepted"
}
# table-level cases: a figure of the requirements twice, a figure of the requirements missing, a row claiming a requirements limit
set dup [concat $rows [lmap r $rows {expr {[dict get $r figure] eq "Range" ? [dict set r id range2] : [continue]}}]]
set e [::accu::requirements_check $dup $reqs]
result [fails_with $e Range] "requirements case: Range on two spec rows is rejected ([reason $e Range])" "accepted"
set drop [lmap r $rows {expr {[dict get $r figure] eq "Fine divisions k" ? [continue] : $r}}]
set e [::accu::requirements_check $drop $reqs]
result [fails_with $e "Fine divisions k"] "requirements case: no spec row for Fine divisions k is rejected ([reason $e {Fine divisions k}])" "accepted"
set lsb [lsearch -inline -glob [lmap r $rows {dict get $r figure}] "Fine LSB*"]
set e [::accu::requirements_check [with_row $rows $lsb {requirements_limit {at most 10 ps}}] $reqs]
result [fails_with $e $lsb] "requirements case: '$lsb' claiming a requirements limit 'at most 10 ps' is rejected" "accepted"

# ================= B. corners held to their names ==========================================
foreach {name c} $::accu::corners {
    set why [::accu::corner_agrees $name $c $::accu::corners]
    result [expr {$why eq ""}] "corner $name: lib [dict get $c lib], [dict get $c temp] C, [dict get $c vdd] V as its name says" $why
}
# generated cases: one field of a real corner changed
foreach {name field val} {ss_125 temp 27 ss_125 lib ff tt_27 vdd 1.62 mc lib tt ff_m40_1v98 vdd 1.80
                          ss_125_1v62 temp 27 mc nominal tt_125 tt_m40 temp 40} {
    set c [dict get $::accu::corners $name]
    dict set c $field $val
    set tab [dict replace $::accu::corners $name $c]
    set why [::accu::corner_agrees $name $c $tab]
    result [expr {$why ne ""}] "corner case: $name with $field $val is rejected ($why)" "accepted"
}
set why [::accu::corner_agrees ss125 {lib ss temp 125 vdd 1.80} $::accu::corners]
result [expr {$why ne ""}] "corner case: a name not of the form <lib>_<temp>\[_<vdd>\] (ss125) is rejected" "accepted"

set why [::accu::ci_check $::accu::corners $::accu::ci_corners]
result [expr {![llength $why]}] "CI corners {$::accu::ci_corners} hold tt_27, ss at 125 C and ff at -40 C (1.8 V)" [join $why {; }]
foreach ci {{tt_27 ss_125} {tt_27 ss_27 ff_m40} {tt_125 ss_125 ff_m40} {tt_27 ss_125_1v62 ff_m40} {tt_27 ss_125 ff_m40 xx_0}} {
    set why [::accu::ci_check $::accu::corners $ci]
    result [expr {[llength $why] > 0}] "CI case: {$ci} is rejected ([join $why {; }])" "accepted"
}
set unk [lmap n $::accu::main_corners {expr {[dict exists $::accu::corners $n] ? [continue] : $n}}]
result [expr {![llength $unk]}] "main corners are all known corners" "unknown: $unk"
set used {}
foreach r $rows { foreach c [split [dict get $r corners] ,] { if {$c ni $used} { lappend used $c } } }
set unk [lmap c $used {expr {[::accu::spec_corner_ok $c] ? [continue] : $c}}]
result [expr {![llength $unk]}] "every corner the spec rows name exists ([join $used ,])" "unknown: $unk"
# case: a spec row naming an unknown corner is a malformed row
set t [::accu::slurp [file join $::accu::root spec spec.tsv]]
::accu::spit [file join $work spec_badcorner.tsv] [regsub {\ttt_27,ss_125,ff_m40\t} $t "\ttt_27,ss_150,ff_m40\t"]
lassign [::accu::read_spec [file join $work spec_badcorner.tsv]] - e
result [expr {[string match "*unknown corner 'ss_150'*" $e]}] "corner case: a spec row naming corner ss_150 is malformed" "read_spec: $e"

set secs [::accu::lib_sections $::accu::models]
set miss {}
foreach {name c} $::accu::corners { if {[dict get $c lib] ni $secs} { lappend miss "$name: [dict get $c lib]" } }
result [expr {[llength $secs] && ![llength $miss]}] "every corner's lib section is a '.lib' section of [file tail $::accu::models]" "missing: $miss"
result [expr {"xx" ni $secs && "tt_mm" in $secs}] "corner case: a made-up lib section 'xx' is not in the kit (tt_mm is)" "sections: $secs"

# the decks sim.tcl writes: each corner's .lib, .temp, vdd as its name says; the rest the same
set bad {}; set badcore {}
set core ""
foreach name [dict keys $::accu::corners] {
    set dir [file join $work decks $name]
    if {[catch {::accu::write_deck coarse_tau $name short $dir} e]} { lappend bad "$name: $e"; continue }
    set d [::accu::slurp [file join $dir deck.spice]]
    set want [::accu::name_fields $name]
    set lib [expr {[regexp -line {^\.lib (\S+) (\S+)$} $d -> f s] && $f eq $::accu::models ? $s : "?"}]
    set temp [expr {[regexp -line {^\.temp (\S+)$} $d -> x] ? $x : "?"}]
    set vdd [expr {[regexp -line {^\.param vdd=(\S+)$} $d -> x] ? $x : "?"}]
    if {$lib ne [dict get $want lib] || $temp ne [dict get $want temp] || ![string is double $vdd] || $vdd != [dict get $want vdd]} {
        lappend bad "$name runs $lib, $temp C, $vdd V"
    }
    if {$core eq ""} { set core [::accu::deck_core $d] } elseif {[::accu::deck_core $d] ne $core} { lappend badcore "$name: deck differs beyond its corner lines" }
}
result [expr {![llength $bad]}] "decks (coarse_tau): every corner runs its name's lib, temp, vdd" [join $bad {; }]
result [expr {![llength $badcore] && $core ne ""}] "decks (coarse_tau): corner_free: every corner includes the same netlists, only .lib/.temp/vdd differ" [join $badcore {; }]
set d [::accu::slurp [file join $work decks tt_27 deck.spice]]
set d2 [regsub -line {^\.include (.*)$} $d {.include /elsewhere/tb.spice}]
result [expr {[::accu::deck_core $d2] ne [::accu::deck_core $d]}] "corner_free case: a deck including another netlist differs" "not seen"

# ================= C. each view's extraction is what the spec says ===========================
set views [::accu::read_views]
set vused {}
foreach r $rows { foreach v [split [dict get $r views] ,] { if {$v ni $vused} { lappend vused $v } } }
set unk [lmap v $vused {expr {[dict exists $views $v] ? [continue] : $v}}]
result [expr {![llength $unk]}] "views.tsv describes every view the spec rows name ([join $vused ,])" "missing: $unk"
set unk {}
dict for {v d} $views { foreach k [dict get $d required] { if {$k ni $::accu::view_checks} { lappend unk "$v: $k" } } }
result [expr {![llength $unk]}] "views.tsv requires only checks flow/lib/views.tcl has" "unknown: $unk"
set preq [expr {[dict exists $views pex] ? [dict get $views pex required] : {}}]
set lack [lmap k $::accu::view_checks {expr {$k in $preq ? [continue] : $k}}]
result [expr {![llength $lack]}] "views.tsv: pex requires [join $::accu::view_checks {, }]" "lacks: $lack"
set nreq [lmap k $preq {expr {$k in {mos_ad_as_pd_ps wiring_caps} ? $k : [continue]}}]

# the flow's own extraction (stage + ::lay::ext, as pex_src.tcl does) of two small leaves into
# this folder, then the text pex_src.tcl substitutes for them
set realbuild $::accu::build
set ::accu::build [file join $work build]
foreach leaf {inv cnt_flop} {
    set dir [::lay::rundir $leaf]
    set t0 [clock milliseconds]
    if {[catch {::lay::stage $leaf $dir; ::lay::ext $leaf $dir 0} e]} { result 0 "pex: extract $leaf" $e; continue }
    set ms [expr {[clock milliseconds] - $t0}]
    lassign [::accu::pex_netlist_check [::accu::slurp [file join $dir $leaf.c.spice]] $nreq] nm nc why
    result [expr {![llength $why]}] "pex: $leaf extracted here ($ms ms): $nm MOS with ad/as/pd/ps (junction area and perimeter), $nc wiring caps" [join $why {; }]
    if {[catch {::pexsrc::leaf_text $leaf} txt]} { result 0 "pex: pex_src.tcl's text for $leaf" $txt; continue }
    lassign [::accu::pex_netlist_check $txt $nreq] nm nc why
    result [expr {![llength $why]}] "pex: pex_src.tcl's substituted $leaf: $nm MOS with ad/as/pd/ps, $nc wiring caps" [join $why {; }]
    lassign [::accu::pex_netlist_check [::accu::slurp [file join $dir $leaf.lvs.spice]] $nreq] - - why
    result [expr {[string match "*no nonzero capacitor*" $why]}] "pex case: $leaf's LVS netlist (no caps) is rejected" "accepted"
}
set ::accu::build $realbuild
# every leaf's C extraction, as the layout flow leaves it in build/layout/<leaf>/ (the layout
# tests run before these in tests/run_tests.tcl; run alone without them this FAILs, as it
# should: a missing extraction is not a pass). Cases first, on a scratch folder.
set good ".subckt leaf in out vdd vss\nX0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.11 pd=1.36 as=0.11 ps=1.36 w=0.42 l=0.15\n"
append good "X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.22 pd=2.2 as=0.22 ps=2.2 w=0.84 l=0.15\nC0 in vss 0.52f\nC1 out vss 0.31f\n.ends\n"
set badnet [::accu::slurp [file join $::accu::root tests cases extraction inv_no_caps.c.spice]]
set xdir [file join $work extractions]
set xleaves {leaf_a leaf_b leaf_c}
set xof [list apply {{root leaf} {file join $root $leaf}}]
foreach {what want files} [list \
        "0 of 3 present" FAIL {} \
        "2 of 3 present, both good" FAIL [list leaf_a $good leaf_b $good] \
        "all 3 present, one without wiring caps" FAIL [list leaf_a $good leaf_b $badnet leaf_c $good] \
        "all 3 present, one empty" FAIL [list leaf_a $good leaf_b $good leaf_c ""] \
        "all 3 present and good" PASS [list leaf_a $good leaf_b $good leaf_c $good]] {
    file delete -force $xdir
    file mkdir $xdir
    foreach {leaf text} $files { ::accu::spit [file join $xdir $leaf $leaf.c.spice] $text }
    lassign [extractions_check $xleaves [concat $xof [list $xdir]] $nreq] n why
    set got [expr {[llength $why] ? "FAIL" : "PASS"}]
    result [expr {$got eq $want}] "pex case: leaf extractions $what -> $want ($n of 3 present)" "got $got: [join $why {; }]"
}
lassign [extractions_check {} [concat $xof [list $xdir]] $nreq] n why
result [expr {[llength $why] > 0}] "pex case: leaf extractions of no leaves -> FAIL" "passed"
lassign [extractions_check [::lay::names] ::lay::rundir $nreq] n why
result [expr {![llength $why]}] "pex: C extractions of every leaf in build/layout/ ($n of [llength [::lay::names]] present) carry ad/as/pd/ps and wiring caps" [join $why {; }]

# the recipe: C netlist after cthresh 0, nothing disabling device areas or caps
foreach rc {0 1} {
    set why [::accu::ext_recipe_check [::lay::ext_text LEAF $rc] LEAF]
    result [expr {![llength $why]}] "recipe: ::lay::ext_text (rc $rc) writes LEAF.c.spice after 'ext2spice cthresh 0'" [join $why {; }]
}
set rt [::lay::ext_text LEAF 0]
foreach {what edited} [list \
        "cthresh 0 dropped"                 [regsub -line {^\s*ext2spice cthresh 0\s*$} $rt ""] \
        "cthresh infinite after it"         [regsub -line {^(\s*ext2spice cthresh 0)\s*$} $rt "\\1\n ext2spice cthresh infinite"] \
        "'extract no capacitance' first"    [regsub -line {^(\s*)extract all\s*$} $rt "\\1extract no capacitance\n\\1extract all"] \
        "'ext2spice merge aggressive'"      [regsub -line {^(\s*ext2spice cthresh 0)\s*$} $rt "\\1\n ext2spice merge aggressive"] \
        "'ext2spice format spice2'"         [regsub -line {^(\s*)extract all\s*$} $rt "\\1extract all\n\\1ext2spice format spice2"] \
        "no C netlist"                      [regsub -line {^\s*ext2spice -o LEAF.c.spice\s*$} $rt ""]] {
    set why [::accu::ext_recipe_check $edited LEAF]
    result [expr {[llength $why] > 0 && $edited ne $rt}] "recipe case: $what is rejected ([join $why {; }])" "accepted"
}
set lb [info body ::lay::ext]; set pb [info body ::pexsrc::build]; set tb [info body ::pexsrc::leaf_text]
result [expr {[string match {*ext_text*} $lb] && [regexp {::lay::ext \$leaf \$dir 0} $pb] && [regexp {::lay::rundir \$leaf\] \$leaf\.c\.spice} $tb]}] \
    "recipe: pex_src.tcl extracts with ::lay::ext (ext_text) and substitutes <rundir>/<leaf>.c.spice" "pex_src.tcl or ::lay::ext changed: review"

# committed cases: each must fail the same proc with the reason given
foreach line [split [string trim [::accu::slurp [file join $::accu::root tests cases extraction expect.tsv]]] \n] {
    if {[string index $line 0] eq "#"} continue
    lassign [split $line \t] f sub
    lassign [::accu::pex_netlist_check [::accu::slurp [file join $::accu::root tests cases extraction $f]] $nreq] - - why
    result [string match "*$sub*" [join $why {; }]] "pex case: $f is rejected ($sub)" "got: [join $why {; }]"
}

# ================= D. a fresh machine =======================================================
set tclsh [info nameofexecutable]
lassign [run_env {PDK nokit} $tclsh flow/prereq.tcl] rc out
set m [regexp -all -line -inline {^MISSING: .*$} $out]
result [expr {$rc == 1 && [llength $m] == 1 && [string match *nokit* $m]}] "prereq: PDK=nokit exits 1 with one MISSING line naming it: [lindex $m 0]" "exit $rc: $out"
lassign [run_env [list PDK_ROOT [file join $work nopdk]] $tclsh flow/prereq.tcl] rc out
set m [regexp -all -line -inline {^MISSING: .*$} $out]
result [expr {$rc == 1 && [llength $m] == 1 && [string match *nopdk* $m]}] "prereq: a PDK_ROOT that is no folder exits 1 with one MISSING line naming it" "exit $rc: $out"
set bin [file join $work prereq_bin]
file mkdir $bin
foreach t {magic netgen klayout} { file link -symbolic [file join $bin $t] [lindex [auto_execok $t] 0] }
lassign [run_env [list PATH $bin] $tclsh flow/prereq.tcl] rc out
set m [regexp -all -line -inline {^MISSING: .*$} $out]
result [expr {$rc == 1 && [llength $m] == 1 && [string match *ngspice* $m]}] "prereq: PATH without ngspice exits 1 with one MISSING line naming it: [lindex $m 0]" "exit $rc: $out"
lassign [run_env {} $tclsh flow/prereq.tcl] rc out
result [expr {$rc == 0}] "prereq: the full environment exits 0" "exit $rc: $out"

# deps.tsv names every command the flow and the tests call
set deps [dict create]
foreach line [split [::accu::slurp .ci/deps.tsv] \n] {
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lassign [split $line \t] cmd pkg
    dict set deps $cmd $pkg
}
# (besides exec and pipes: make and bash from the Makefile and .ci/run, the tools prereq.tcl
# names, env in this file's pipes, mktemp in .ci/run)
set called {make bash ngspice magic netgen klayout env mktemp}
foreach f [concat [glob flow/*.tcl flow/lib/*.tcl flow/layout/*.tcl tests/*.tcl]] {
    foreach l [split [::accu::slurp $f] \n] {
        if {[string match "#*" [string trim $l]]} continue
        foreach {- c} [regexp -all -inline {(?:\mexec|open "\|) ?(?:-ignorestderr )?([a-z][a-z0-9_]+)\M} $l] {
            if {$c ni $called} { lappend called $c }
        }
    }
}
set unk [lmap c $called {expr {[dict exists $deps $c] ? [continue] : $c}}]
result [expr {![llength $unk]}] "deps.tsv names every command called ([join [lsort $called] {, }])" "not in .ci/deps.tsv: $unk"

# deps.sh --dry-run: with every command on PATH nothing; without one, its package (or MISSING)
set bash [lindex [auto_execok bash] 0]
lassign [run_env {} $bash .ci/deps.sh --dry-run] rc out
result [expr {$rc == 0 && [string match "*nothing to install*" $out]}] "deps.sh --dry-run on this machine installs nothing" "exit $rc: $out"
dict for {cmd pkg} $deps {
    set bin [file join $work bin_no_$cmd]
    file mkdir $bin
    dict for {c -} $deps {
        if {$c ne $cmd && [auto_execok $c] ne ""} { file link -symbolic [file join $bin $c] [lindex [auto_execok $c] 0] }
    }
    lassign [run_env [list PATH $bin] $bash .ci/deps.sh --dry-run] rc out
    if {$pkg eq "-"} {
        set ok [expr {$rc == 1 && [regexp -line "^MISSING: $cmd has no Debian package" $out] && ![string match "*install*-y*" $out]}]
        result $ok "deps.sh --dry-run without $cmd: MISSING, no package to install" "exit $rc: $out"
    } else {
        set ok [expr {$rc == 0 && [regexp -line "^install $pkg \\(for $cmd\\)$" $out] && [regexp -line "apt-get install -y $pkg$" $out]}]
        result $ok "deps.sh --dry-run without $cmd: would install $pkg and nothing else" "exit $rc: $out"
    }
}
set run [split [string trim [::accu::slurp .ci/run]] \n]
set code [lmap l $run {expr {[string match "#*" [string trim $l]] ? [continue] : [string trim $l]}}]
set id [lsearch -glob $code "bash .ci/deps.sh*"]
set ih [lsearch -regexp $code {^HOME=.*mktemp -d}]
result [expr {[lindex $code end] eq "make test" && $id >= 0 && $ih > $id && [lsearch -exact $code "export HOME"] > $ih}] \
    ".ci/run: deps.sh, then a fresh empty HOME, then make test last" "[join $code { | }]"

# the tools with an empty HOME and no locale (a bare environment: KLayout's Ruby then reads
# the kit's UTF-8 deck as US-ASCII unless the flow names a UTF-8 locale): one leaf's sign-off
# (Magic, KLayout, netgen) and one bench (ngspice)
set home [file join $work home]
file mkdir $home
set hb [file join $work home_build]
set bare [list env -u LANG -u LC_ALL -u LC_CTYPE HOME=$home ACCU_BUILD=$hb]
set p1 [open "|[list {*}$bare $tclsh flow/layout/check_leaf.tcl inv] 2>@1" r]
set p2 [open "|[list {*}$bare $tclsh flow/sim.tcl fine_enc tt_27 short] 2>@1" r]
foreach {p what} [list $p1 "check_leaf inv (magic, klayout, netgen)" $p2 "bench fine_enc @ tt_27 (ngspice)"] {
    set out [read $p]
    set rc [expr {[catch {close $p}] ? 1 : 0}]
    result [expr {$rc == 0}] "empty HOME, no locale: $what passes" [lindex [split [string trim $out] \n] end]
}

summary
