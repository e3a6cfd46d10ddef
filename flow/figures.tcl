#!/usr/bin/env tclsh
# figures.tcl: the product's stated figures against the run (flow/lib/figures.tcl).
#   tclsh flow/figures.tcl            write build/report/results.md (the results table against
#                                     the paper's table 1 and the 180 nm peer) and print it
#   tclsh flow/figures.tcl -check     also check, one PASS/FAIL line each: every tagged figure
#                                     of README.md and docs/*.md against its source (build/meas,
#                                     the hand analysis's numbers table, spec/unmet.tsv), the
#                                     dates of one-off figures, spec/spec.tsv's reason estimates
#                                     against the hand analysis's table, and README.md's results
#                                     table against build/report/results.md
#   tclsh flow/figures.tcl -write     rewrite README.md's results table from it (reviewed in git)
#   -root DIR                         read README.md, docs/, spec/ and tests/fixtures/ under DIR
# The figures are read from build/meas (ACCU_BUILD moves build/). Last line of -check:
# 'N passed, N failed'; exit 1 on a failure or when a check cannot run.
source [file join [file dirname [info script]] lib figures.tcl]
source [file join [file dirname [info script]] lib unmet.tcl]
source [file join $::accu::root tests harness.tcl]

set root $::accu::root
if {[set i [lsearch $argv -root]] >= 0} { set root [file normalize [lindex $argv [expr {$i + 1}]]] }
set check [expr {[lsearch $argv -check] >= 0}]
set b $::accu::build

# the results table
if {[catch {::accu::results_md $root $b} md]} {
    if {!$check} { ::accu::die "results table: $md" }
    result 0 "results table generated" $md
    set md ""
} else {
    ::accu::spit [file join $b report results.md] $md
    if {[lsearch $argv -write] >= 0} {
        set rp [file join $root README.md]
        set doc [::accu::slurp $rp]
        if {[catch {::accu::md_block $doc results}]} { ::accu::die "README.md has no <!-- results:begin/end --> block" }
        regsub {(<!-- results:begin -->\n).*?(<!-- results:end -->)} $doc "\\1[string map {\\ \\\\ & \\&} $md]\\2" doc
        ::accu::spit $rp $doc
        puts "results table rewritten in README.md"
    }
    if {!$check} { puts -nonewline $md; puts "results table -> [file join $b report results.md]"; exit 0 }
    result 1 "results table generated (build/report/results.md)"
}

# the sources a prose figure may name
set ctx [dict create build $b hand {} unmet {}]
set hp [file join $root docs hand_analysis.md]
if {![file exists $hp] || [catch {::accu::hand_table [::accu::slurp $hp]} hand]} {
    result 0 "hand analysis's numbers table read" [expr {[file exists $hp] ? $hand : "$hp missing"}]
} else { dict set ctx hand $hand }
lassign [::accu::read_unmet [file join $root spec unmet.tsv]] unmet uerrs
if {[llength $uerrs]} { result 0 "unmet list read" [join $uerrs {; }] } else { dict set ctx unmet $unmet }

# every tagged figure of README.md and docs/*.md
set docs [concat [list [file join $root README.md]] [lsort [glob -nocomplain [file join $root docs *.md]]]]
set ntags 0
foreach p $docs {
    set rel [string range $p [expr {[string length $root] + 1}] end]
    if {![file exists $p]} { result 0 "figures of $rel" "missing"; continue }
    set rs [::accu::fig_check_text $rel [::accu::slurp $p] $ctx]
    foreach r $rs { result {*}$r; incr ntags }
}
result [expr {$ntags > 0}] "tagged figures found" "no <!-- fig ... --> tag in README.md or docs/"

# spec/spec.tsv's reason estimates
set sp [file join $root spec spec.tsv]
if {![file exists $sp]} { result 0 "spec estimates" "$sp missing" } else {
    foreach r [::accu::spec_estimate_check [::accu::slurp $sp] [dict get $ctx hand]] { result {*}$r }
}

# README.md's results table equals the run's
if {$md ne ""} {
    if {[catch {::accu::md_block [::accu::slurp [file join $root README.md]] results} rd]} {
        result 0 "results table in README.md" $rd
    } else {
        foreach r [::accu::results_compare $rd $md] { result {*}$r }
    }
}
summary
