# unmet.tcl: the one list of what is not met (spec/unmet.tsv) and the requirements' items
# (tests/fixtures/requirements_items.tsv), and how a run is held against them.
# A row of the list: id (a spec row id or a requirements item id), corner and view (spec rows; '-'
# for a requirements item), kind, best (the best measured figure with its unit, or '-'), limit,
# attempts ('N: docs/attempts.md#<heading>', or '0: -'; attempts_check below), reason.
#   kind 'misses'       measured, outside its limit
#   kind 'not built'    not measured by CI yet (a view CI does not hold, a bench, cell or
#                       layout not written); a job that does measure it holds 'best' to the run
#   kind 'out of reach' misses after analysis and three recorded attempts; only such a row
#                       may stand at a release
source [file join [file dirname [info script]] common.tcl]

set ::accu::unmet_cols {id corner view kind best limit attempts reason}
set ::accu::unmet_kinds {misses {not built} {out of reach}}
# the views CI holds (tests/run_tests.tcl): a 'not built' row of such a view that passes is stale
set ::accu::ci_views {sch pex}
# how far a listed best may sit from the run's figure (relative, of the larger)
set ::accu::best_tol 0.01

# read_unmet: {dict "id corner view" -> row, errors}; a malformed or repeated row is an error
proc ::accu::read_unmet {path} {
    set d [dict create]
    if {![file exists $path]} { return [list $d [list "no unmet list $path"]] }
    lassign [read_table $path $::accu::unmet_cols] rows errs
    foreach r $rows {
        set key [list [dict get $r id] [dict get $r corner] [dict get $r view]]
        set why {}
        if {[dict get $r kind] ni $::accu::unmet_kinds} { lappend why "kind '[dict get $r kind]' is not one of $::accu::unmet_kinds" }
        if {![regexp {^\d+} [dict get $r attempts]]} { lappend why "attempts must start with a count" }
        if {[dict get $r best] ne "-" && [catch {parse_best [dict get $r best]}]} { lappend why "best '[dict get $r best]' is not 'number unit' or '-'" }
        foreach c {id corner view limit reason} { if {[dict get $r $c] eq ""} { lappend why "empty column '$c'" } }
        if {[dict exists $d $key]} { lappend why "listed twice" }
        if {[llength $why]} { lappend errs "unmet line [dict get $r line] ($key): [join $why {; }]"; continue }
        dict set d $key $r
    }
    return [list $d $errs]
}

# parse_best: {value unit} of a listed best figure such as '161.0 ps'
proc ::accu::parse_best {text} {
    if {![regexp {^(\S+)\s+(\S+)$} [string trim $text] -> v u] || ![is_number $v]} { error "not 'number unit'" }
    return [list $v $u]
}

# best_agrees: does a listed best (text) agree with measured v in the spec's unit
proc ::accu::best_agrees {best v unit} {
    if {[catch {parse_best $best} bu]} { return 0 }
    lassign $bu b u
    if {$u ne $unit} { return 0 }
    expr {abs($b - $v) <= $::accu::best_tol * max(abs($b), abs($v)) + 1e-12}
}

# unmet_verdict: the verdict {verdict why} of one spec row x corner x view given its raw state
# (measured v and whether it meets the limit, or why it was not measured) and its list row u
# ("" when not listed). raw: {value v ok limit} | {unmeasured why} | {nofigure why} |
# {main why} (a run this job leaves to the main job: MAIN, or UNMET when listed)
proc ::accu::unmet_verdict {raw u unit view} {
    lassign $raw st a b lim
    set listed [expr {$u ne ""}]
    set tag [expr {$listed ? "listed [dict get $u kind], best [dict get $u best]" : ""}]
    switch -- $st {
        main {
            if {$listed} { return [list UNMET "$a; $tag"] }
            return [list MAIN $a]
        }
        unmeasured {
            if {$listed} { return [list UNMET "$a; $tag"] }
            return [list FAIL "$a, and not on the unmet list (spec/unmet.tsv)"]
        }
        nofigure {
            if {!$listed} { return [list FAIL $a] }
            if {[dict get $u best] ne "-"} { return [list FAIL "$a, but the list says best [dict get $u best]"] }
            return [list UNMET "$a; $tag"]
        }
        value {
            if {!$listed} {
                return [expr {$b ? [list PASS ""] : [list FAIL "[format %.4g $a] $unit outside $lim, and not on the unmet list (spec/unmet.tsv)"]}]
            }
            if {$b && !([dict get $u kind] eq "not built" && $view ni $::accu::ci_views)} {
                return [list FAIL "stale row: [format %.4g $a] $unit now passes: remove it from spec/unmet.tsv"]
            }
            if {![best_agrees [dict get $u best] $a $unit]} {
                return [list FAIL "listed best [dict get $u best] disagrees with the run's [format %.4g $a] $unit"]
            }
            return [list UNMET "[format %.4g $a] $unit [expr {$b ? {meets} : {misses}}] its limit; $tag"]
        }
    }
    error "unknown state '$st'"
}

# read_items: the requirements' items {id words implements} (tests/fixtures/requirements_items.tsv)
proc ::accu::read_items {path} { read_table $path {id words implements} }

# impl_ok: {ok why} of one implementation (see requirements_items.tsv) given the spec report rows
# (lists: figure corner view measured limit requirements-limit verdict why id) and the tests {name ok}
proc ::accu::impl_ok {impl report tests} {
    set kind [lindex $impl 0]
    set rest [string trim [string range [string trim $impl] [string length $kind] end]]
    switch -- $kind {
        spec {
            set vs [lmap r $report {expr {[lindex $r 8] eq $rest ? [lindex $r 6] : [continue]}}]
            if {![llength $vs]} { return [list 0 "spec row '$rest' not in this run's report"] }
            set bad [llength [lsearch -all -not -exact $vs PASS]]
            return [list [expr {!$bad}] "spec $rest: $bad of [llength $vs] verdicts not PASS"]
        }
        test {
            set hits [lmap t $tests {expr {[string first $rest [lindex $t 0]] == 0 ? $t : [continue]}}]
            if {![llength $hits]} { return [list 0 "no test named '$rest...' ran"] }
            set bad [lmap t $hits {expr {[lindex $t 1] ? [continue] : [lindex $t 0]}}]
            return [list [expr {![llength $bad]}] "test '$rest...': [llength $bad] of [llength $hits] failed"]
        }
        file {
            lassign $rest path re
            set p [file join $::accu::root $path]
            if {![file exists $p]} { return [list 0 "no file $path"] }
            # in a netlist, deck or script only what runs counts: comment lines are left out
            set text [slurp $p]
            if {[file extension $p] in {.spice .tcl .mag}} {
                set text [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*[*#]}] \n]
            }
            set hit [regexp -- $re $text]
            return [list $hit "$path [expr {$hit ? {matches} : {does not match}}] '$re'[expr {[file extension $p] in {.spice .tcl .mag} ? { outside comments} : {}}]"]
        }
        fig {
            # a figure of this run held to a bound: what runs, not a comment; of the schematic
            # view unless a view is named last
            if {[llength $rest] ni {5 6}} { return [list 0 "fig wants 'BENCH CORNER FIGURE OP VALUE ?VIEW?', not '$rest'"] }
            lassign $rest bench corner fig op val view
            if {$view eq ""} { set view sch }
            if {$view ni {sch pex}} { return [list 0 "fig view '$view' is not sch or pex"] }
            set p [meas_path $bench $corner $view]
            if {![file exists $p]} { return [list 0 "no figures of bench $bench at $corner ([file tail $p] missing)"] }
            set d [read_meas $p]
            if {![dict exists $d $fig]} { return [list 0 "figure $fig missing from $bench at $corner"] }
            set v [dict get $d $fig]
            if {![is_number $v]} { return [list 0 "figure $fig of $bench at $corner is not a number: '$v'"] }
            if {[catch {within [parse_limit "$op $val"] $v} hit]} { return [list 0 "fig bound '$op $val': $hit"] }
            return [list $hit "$bench $fig at $corner = $v [expr {$hit ? {meets} : {misses}}] $op $val"]
        }
        view {
            # every verdict of this view in this run's spec report is PASS
            set vs [lmap r $report {expr {[lindex $r 2] eq $rest ? [lindex $r 6] : [continue]}}]
            if {![llength $vs]} { return [list 0 "no spec row of view '$rest' in this run's report"] }
            set bad [llength [lsearch -all -not -exact $vs PASS]]
            return [list [expr {!$bad}] "view $rest: $bad of [llength $vs] verdicts not PASS"]
        }
        none { return [list 0 "not built"] }
    }
    return [list 0 "unknown implementation '$impl'"]
}

# item_check: {ok name why} per requirements item and per list row that names nothing: an item passes
# when all its implementations pass and it is not listed (stale otherwise), or when it fails
# and is listed (by its id, or rows of its spec row)
proc ::accu::item_check {items unmet report tests specids} {
    set out {}
    set listed [lsort -unique [lmap k [dict keys $unmet] {lindex $k 0}]]
    set itemids {}
    foreach it $items {
        set id [dict get $it id]
        lappend itemids $id
        set ok 1; set whys {}; set specs {}
        foreach impl [split [string map {" ; " \x1f} [dict get $it implements]] \x1f] {
            lassign [impl_ok [string trim $impl] $report $tests] o w
            if {!$o} { set ok 0; lappend whys $w }
            if {[lindex $impl 0] eq "spec"} { lappend specs [lindex $impl 1] }
        }
        set has [expr {$id in $listed}]
        set hasspec [expr {[llength [lmap s $specs {expr {$s in $listed ? $s : [continue]}}]] > 0}]
        if {$ok && $has} {
            lappend out [list 0 "requirements item $id" "stale row: it is built and passes; remove it from spec/unmet.tsv"]
        } elseif {$ok} {
            lappend out [list 1 "requirements item $id" ""]
        } elseif {$has || $hasspec} {
            lappend out [list 1 "requirements item $id is on the unmet list" ""]
        } else {
            lappend out [list 0 "requirements item $id" "[join $whys {; }], and not on the unmet list"]
        }
    }
    foreach id $listed {
        # a bench row (tb_<bench>) is held to the job's runs by bench_run_verdicts
        if {[string match tb_* $id]} continue
        if {$id ni $itemids && $id ni $specids} {
            lappend out [list 0 "unmet row $id" "names neither a spec row nor a requirements item"]
        }
    }
    return $out
}

# print_unmet: the whole list, every row, headed 'unmet: N rows'
proc ::accu::print_unmet {unmet} {
    puts "unmet: [dict size $unmet] rows"
    set fmt "%-18s %-7s %-5s %-12s %-12s %-14s %-10s %s"
    puts [format $fmt id corner view kind best limit attempts reason]
    dict for {k u} $unmet {
        puts [format $fmt {*}[lmap c $::accu::unmet_cols {dict get $u $c}]]
    }
}

# release_blockers: the list rows that stop a release (all but 'out of reach' with >= 3 attempts)
proc ::accu::release_blockers {unmet} {
    set out {}
    dict for {k u} $unmet {
        regexp {^(\d+)} [dict get $u attempts] -> n
        if {[dict get $u kind] ne "out of reach" || $n < 3} { lappend out "$k: [dict get $u kind], $n attempts" }
    }
    return $out
}

# md_anchor: the anchor a Markdown heading gets (as GitHub makes it): lower case, punctuation
# other than '-' and '_' dropped, each space a '-'
proc ::accu::md_anchor {heading} {
    set s [string tolower [string trim $heading]]
    regsub -all {[^a-z0-9 _-]} $s {} s
    string map {" " -} $s
}

# md_sections: {dict anchor -> the section's lines up to the next heading, errors} of a
# Markdown text; a heading whose anchor repeats an earlier one is an error
proc ::accu::md_sections {text} {
    set d [dict create]; set errs {}; set cur ""
    foreach l [split $text \n] {
        if {[regexp {^#{1,6}\s+(.*\S)\s*$} $l -> h]} {
            set cur [md_anchor $h]
            if {[dict exists $d $cur]} { lappend errs "heading '$h' repeats anchor #$cur" }
            dict set d $cur {}
            continue
        }
        if {$cur ne ""} { dict lappend d $cur $l }
    }
    return [list $d $errs]
}

# attempts_check: 'row: why' for every list row (read_unmet's dict) whose attempts column
# disagrees with the attempts document (path doc, named docname in the list): '0: -' for no
# attempt; N > 0 must read 'N: <docname>#<anchor>', the anchor a heading of the document whose
# section numbers exactly N attempts (lines '1. ', '2. ', ... 'N. ' in order). A missing or
# unreadable document fails every nonzero entry.
proc ::accu::attempts_check {unmet doc {docname docs/attempts.md}} {
    set out {}
    set secs {}; set derr ""
    if {![file exists $doc]} {
        set derr "no attempts document $docname"
    } elseif {[catch {md_sections [slurp $doc]} r]} {
        set derr "$docname unreadable: $r"
    } else {
        lassign $r secs herrs
        if {[llength $herrs]} { set derr "$docname: [join $herrs {; }]" }
        if {![dict size $secs]} { set derr "$docname has no heading" }
    }
    dict for {k u} $unmet {
        set a [dict get $u attempts]
        if {![regexp {^(\d+):\s*(.*)$} $a -> n ptr]} { lappend out "$k: attempts '$a' is not 'N: ...'"; continue }
        set n [scan $n %d]
        if {$n == 0} {
            if {$ptr ne "-"} { lappend out "$k: 0 attempts but the entry reads '$ptr' ('0: -' expected)" }
            continue
        }
        if {![regexp "^[string map {. \\.} $docname]#(\\S+)\$" $ptr -> anchor]} {
            lappend out "$k: $n attempts but '$ptr' does not point at $docname#<heading>"; continue
        }
        if {$derr ne ""} { lappend out "$k: $derr"; continue }
        if {![dict exists $secs $anchor]} { lappend out "$k: $docname has no heading #$anchor"; continue }
        set nums {}
        foreach l [dict get $secs $anchor] { if {[regexp {^(\d+)\.\s} $l -> i]} { lappend nums [scan $i %d] } }
        set want {}; for {set i 1} {$i <= $n} {incr i} { lappend want $i }
        if {$nums ne $want} {
            lappend out "$k: $n attempts listed, $docname#$anchor numbers [llength $nums] ([join $nums ,])"
        }
    }
    return $out
}

# bench_run_verdicts: the verdict of each bench run of a job, {verdict name why} with verdict
# PASS, FAIL or UNMET, for runs {path ok why} (path build/meas[_view]/<bench>/<corner>.tsv,
# ok: it wrote its figures; why: its first failure) held against the list's bench rows (id
# tb_<bench>, the run's corner and view): a failed run that is listed is UNMET, one not listed
# FAILs; a listed run that passed is a stale row (FAIL); a listed bench row that names no run
# of this job FAILs. A run's test name is 'bench <bench> @ <corner>', ' (<view>)' added for a
# view other than sch.
proc ::accu::bench_run_verdicts {runs unmet} {
    set out {}; set seen {}
    foreach r $runs {
        lassign $r path ok why
        set bench [file tail [file dirname $path]]
        set corner [file rootname [file tail $path]]
        set view [expr {[regexp {meas_([a-z]+)$} [file dirname [file dirname $path]] -> v] ? $v : "sch"}]
        set name "bench $bench @ $corner[expr {$view eq "sch" ? "" : " ($view)"}]"
        set k [list tb_$bench $corner $view]
        lappend seen $k
        set listed [dict exists $unmet $k]
        if {$ok && $listed} {
            lappend out [list FAIL $name "stale row: the run passes; remove tb_$bench $corner $view from spec/unmet.tsv"]
        } elseif {$ok} {
            lappend out [list PASS $name ""]
        } elseif {$listed} {
            lappend out [list UNMET $name "$why (listed [dict get $unmet $k kind])"]
        } else {
            lappend out [list FAIL $name $why]
        }
    }
    dict for {k u} $unmet {
        if {[string match tb_* [lindex $k 0]] && $k ni $seen} {
            lappend out [list FAIL "unmet row [join $k { }]" "unmet line [dict get $u line]: names no bench run of this job"]
        }
    }
    return $out
}
