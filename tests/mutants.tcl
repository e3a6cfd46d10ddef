#!/usr/bin/env tclsh
# mutants.tcl: the planted bugs of tests/cases/mutants/, each of which the tests must catch.
# A planted bug is a patch (tests/cases/mutants/<name>.patch) that this script applies to a
# copy of the repository in build/tests/mutants/<name>/ (never to the sources), then runs the
# one command its header names in that copy. The bug is caught when the command exits
# non-zero AND prints a line "FAIL  ..." holding the header's expect text. Header lines, before
# the unified diff (a/ b/ paths, applied with patch -p1):
#   # Deliberate test bug: ...          (first line: says what the file is)
#   # what: <what the bug does>
#   # run: <command, run from the copy's root>
#   # expect: <text a FAIL line of the run must hold>
# A patch that does not apply, lacks a header line, or whose run exits 0 or prints no such
# line is a failed check. One line per check: "PASS  <name>" or "FAIL  <name>: <why>"; last
# line 'N passed, N failed'; exit 1 on a failure.
#   tclsh tests/mutants.tcl ?-dir DIR? ?name ...?   (DIR: another folder of patches, default
#   tests/cases/mutants; tests/cases/mutants_self holds bugs this script itself must report)
source [file join [file dirname [info script]] .. flow lib common.tcl]
source [file join $::accu::root tests harness.tcl]

# mutant_header: dict what/run/expect of a patch text, or an error naming what is missing
proc mutant_header {text} {
    set lines [split $text \n]
    if {![string match "# Deliberate test bug*" [lindex $lines 0]]} {
        error "first line does not say '# Deliberate test bug'"
    }
    set h [dict create]
    foreach l $lines {
        if {[string match "---*" $l]} break
        if {[regexp {^#\s*(what|run|expect):\s*(.*\S)\s*$} $l -> k v]} { dict set h $k $v }
    }
    foreach k {what run expect} {
        if {![dict exists $h $k]} { error "no '# $k:' line in the header" }
    }
    return $h
}

# source_files: the repository's files a copy needs (git's list where there is one, else the tree), build/ and .git left out
proc source_files {root} {
    if {![catch {exec git -C $root ls-files -co --exclude-standard} out]} {
        return [lmap f [split $out \n] {expr {$f eq "" || [string match build/* $f] || ![file isfile [file join $root $f]] ? [continue] : $f}}]
    }
    set out {}
    foreach d [glob -nocomplain -directory $root *] {
        if {[file tail $d] eq "build"} continue
        if {[file isfile $d]} { lappend out [file tail $d]; continue }
        foreach f [exec find $d -type f] { lappend out [string range $f [string length $root/] end] }
    }
    return $out
}

# copy_tree: copy files (relative to root) into dir
proc copy_tree {root files dir} {
    file delete -force $dir
    foreach f $files {
        file mkdir [file dirname [file join $dir $f]]
        file copy [file join $root $f] [file join $dir $f]
    }
}

# caught: {ok why} of a run's exit code and output against the expect text
proc caught {rc out expect} {
    set hits [lsearch -all -inline -glob [split $out \n] "FAIL  *"]
    set named [lsearch -inline -glob $hits "*$expect*"]
    if {$rc == 0} { return [list 0 "the run passed (exit 0): the bug is not caught"] }
    if {$named eq ""} {
        return [list 0 "exit $rc, but no FAIL line holds '$expect' ([llength $hits] FAIL lines[expr {[llength $hits] ? ": [lindex $hits 0]" : ""}]; last line: [lindex [split [string trim $out] \n] end])"]
    }
    return [list 1 $named]
}

if {[info script] eq $::argv0} {
    set dir [file join $::accu::root tests cases mutants]
    if {[lindex $argv 0] eq "-dir"} { set dir [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
    set patches [lsort [glob -nocomplain -directory $dir *.patch]]
    if {[llength $argv]} { set patches [lmap n $argv {file join $dir $n.patch}] }
    # first the script's own cases: bugs it must report caught, not caught, not applying, unnamed
    if {$dir eq [file join $::accu::root tests cases mutants] && ![llength $argv]} {
        set self [file join $::accu::root tests cases mutants_self]
        lassign [run tclsh [info script] -dir $self] rc out
        set lines [split $out \n]
        foreach l [split [string trim [::accu::slurp $self/expect.tsv]] \n] {
            if {[string index $l 0] eq "#" || [string match "name\t*" $l]} continue
            lassign [split $l \t] name verdict text
            set hit [lsearch -inline -glob $lines "$verdict  *$text*"]
            result [expr {$hit ne ""}] "mutants self-check: $name gives $verdict" "no '$verdict' line holding '$text'"
        }
        result [expr {$rc != 0}] "mutants self-check: a run with bugs not caught exits non-zero" "exit $rc"
    }
    result [expr {[llength $patches] > 0}] "mutants: planted bugs found in [file tail $dir]" "none"
    set files [source_files $::accu::root]
    # the planted bugs are independent (each on its own copy): as many at a time as the
    # machine has cores (MUTANT_JOBS overrides); the lines come out in the patches' order
    set jobs 2
    catch { set jobs [expr {max(1, [string trim [exec nproc]])}] }
    if {[info exists ::env(MUTANT_JOBS)]} { set jobs [expr {max(1, $::env(MUTANT_JOBS))}] }
    set queue {}
    foreach p $patches {
        set name [file rootname [file tail $p]]
        if {![file exists $p]} { set line($name) [list 0 "mutant $name" "no file $p"]; continue }
        if {[catch {mutant_header [::accu::slurp $p]} h]} { set line($name) [list 0 "mutant $name: header" $h]; continue }
        set copy [file join $::accu::build tests [file tail $dir] $name]
        copy_tree $::accu::root $files $copy
        lassign [run sh -c "cd '$copy' && patch -p1 --batch --forward --no-backup-if-mismatch < '$p'"] rc out
        if {$rc != 0} { set line($name) [list 0 "mutant $name: the patch applies" [string map {\n "; "} $out]]; continue }
        lappend queue [list $name $copy $h]
    }
    # run: the run sees the copy only: its own build folder, sources and views
    set ::running 0
    proc collect {name fh h} {
        append ::mout($name) [read $fh]
        if {![eof $fh]} return
        fconfigure $fh -blocking 1
        set rc 0
        if {[catch {close $fh} e opts]} {
            set code [dict get $opts -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        }
        lassign [caught $rc $::mout($name) [dict get $h expect]] ok why
        set ::line($name) [list $ok "mutant $name is caught ([dict get $h what])" $why]
        incr ::running -1
        set ::tick 1
    }
    while {[llength $queue] || $::running} {
        while {[llength $queue] && $::running < $jobs} {
            lassign [lindex $queue 0] name copy h
            set queue [lrange $queue 1 end]
            set ::mout($name) ""
            set fh [open "|env -u ACCU_BUILD -u ACCU_SRC -u ACCU_VIEW -u ACCU_FAULTS sh -c {cd '$copy' && [dict get $h run]} 2>@1" r]
            fconfigure $fh -blocking 0
            fileevent $fh readable [list collect $name $fh $h]
            incr ::running
        }
        if {$::running} { vwait ::tick }
    }
    foreach p $patches {
        set name [file rootname [file tail $p]]
        result {*}$line($name)
    }
    summary
}
