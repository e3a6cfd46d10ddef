#!/usr/bin/env tclsh
# fault.tcl: plant one circuit fault on a copy of the sources, rerun the benches it names, and
# report whether the checks catch it. A circuit fault is a patch tests/faults/circuit_<name>.patch
# (the other patches there are not this script's).
#   tclsh flow/fault.tcl <name>
#   tclsh flow/fault.tcl -list        every circuit fault, one a line: <name> TAB <what>
# exit 0 = caught; 1 = NOT caught (the checks ran and passed, or failed on something else);
# 2 = could not run (the patch has no usable header, edits a file outside blocks/ and char/ or
# does not apply, a rerun bench crashed, stopped on an error, lacked a figure or an input it
# needs, or the expected figure was never measured): that catches nothing either. The verdict
# ('caught', 'NOT caught' or 'could not run') is also written to build/faults/<name>/verdict.
# No switch of the product turns a fault on: the patch is applied (patch -p1, no fuzz) to a
# copy of blocks/ and char/ in build/faults/<name>/src, and the benches run on that copy.
# A fault patch is a unified diff (a/ b/ paths from the repository root) after these header
# lines (read by ::accu::fault_header):
#   # Deliberate test bug: applied by flow/fault.tcl to a copy, never part of the product.
#   # what: <what the fault does>
#   # caught by: <the check that must catch it, in words>
#   # run: <bench> <corner> ...      benches rerun on the copy (the other figures are the
#                                    clean build's, copied in first)
#   # expect: spec <id> <corner>     that spec row must FAIL on a figure out of its limit; or
#   # expect: bench <bench> <corner> assert <figure>
#                                    that bench must fail that '* assert:' line in a run that
#                                    ended well (a crash, an error, a missing input or figure is
#                                    no catch: 'could not run', exit 2)
# A new file of the patch (a planted copy, e.g. blocks/ring_cell/ring_cell_xcp.spice) opens with
# the same header as SPICE comment lines; an edited line carries a comment naming the patch.
# ACCU_FAULTS (env): another folder of circuit_*.patch (default tests/faults).
# ACCU_FAULT_ROOT (env): the source tree whose blocks/ and char/ are copied and patched
# (default the repository's root; the tests point it at a scratch tree of stub benches).
source [file join [file dirname [info script]] lib spec.tcl]
set ::accu::fault_dir [file join $::accu::root tests faults]
if {[info exists ::env(ACCU_FAULTS)] && $::env(ACCU_FAULTS) ne ""} { set ::accu::fault_dir [file normalize $::env(ACCU_FAULTS)] }
set ::accu::fault_root $::accu::root
if {[info exists ::env(ACCU_FAULT_ROOT)] && $::env(ACCU_FAULT_ROOT) ne ""} { set ::accu::fault_root [file normalize $::env(ACCU_FAULT_ROOT)] }

# fault_header: the header of a fault patch's text as a dict (what, caught_by, run, expect and
# any other '# key: value' line before the diff, key in lower case, spaces as _); an error
# naming what is missing
proc ::accu::fault_header {text} {
    set lines [split $text \n]
    if {![string match "# Deliberate test bug: *" [lindex $lines 0]]} {
        error "first line does not say '# Deliberate test bug: ...'"
    }
    set h [dict create]
    foreach l [lrange $lines 1 end] {
        if {[string match "diff *" $l] || [string match "--- *" $l]} break
        if {[regexp {^#\s*([A-Za-z][A-Za-z ]*?)\s*:\s*(.*?)\s*$} $l -> k v]} {
            dict set h [string map {" " _} [string tolower $k]] $v
        }
    }
    foreach k {what caught_by run expect} {
        if {![dict exists $h $k] || ([dict get $h $k] eq "" && $k ne "run")} {
            error "no '# [string map {_ { }} $k]:' line in the header"
        }
    }
    return $h
}

# fault_patch: the patch file of circuit fault name
proc ::accu::fault_patch {name} { return [file join $::accu::fault_dir circuit_$name.patch] }

# circuit_faults: every circuit fault of the folder (default ::accu::fault_dir), as a dict
# name -> {why <what> patch <path> ...header}; a patch whose header cannot be read is listed
# with that as its why (running it then says 'could not run')
proc ::accu::circuit_faults {{dir ""}} {
    if {$dir eq ""} { set dir $::accu::fault_dir }
    set out [dict create]
    foreach p [lsort [glob -nocomplain -directory $dir circuit_*.patch]] {
        set name [string range [file rootname [file tail $p]] 8 end]
        if {[catch {fault_header [slurp $p]} h]} {
            dict set out $name [dict create why "unreadable fault patch: $h" patch $p]
        } else {
            dict set out $name [dict merge $h [dict create why [dict get $h what] patch $p]]
        }
    }
    return $out
}

# patch_targets: the files a unified diff writes (its '+++ b/...' paths, and the '--- a/...'
# path of a file it deletes), relative to the root
proc ::accu::patch_targets {text} {
    set out {}; set from ""
    foreach l [split $text \n] {
        if {[regexp {^--- (\S+)} $l -> from]} continue
        if {[regexp {^\+\+\+ (\S+)} $l -> to]} {
            set t [expr {$to eq "/dev/null" ? $from : $to}]
            lappend out [expr {[regexp {^[ab]/(.*)$} $t -> r] ? $r : $t}]
        }
    }
    return $out
}

# plant: build the patched source tree of fault name in dir/src (a copy of blocks/ and char/
# of ::accu::fault_root); returns the fault's header dict; an error when it cannot be planted
proc ::accu::plant {name dir} {
    file delete -force $dir
    set p [fault_patch $name]
    if {![file isfile $p]} {
        error "no fault '$name': no [file tail $p] in $::accu::fault_dir (known: [dict keys [circuit_faults]])"
    }
    set text [slurp $p]
    set f [fault_header $text]
    set targets [patch_targets $text]
    if {![llength $targets]} { error "[file tail $p] holds no diff" }
    foreach t $targets {
        if {![regexp {^(blocks|char)/} $t]} { error "[file tail $p] edits $t, outside blocks/ and char/ (the copied sources)" }
    }
    file mkdir $dir/src
    foreach d {blocks char} { file copy [file join $::accu::fault_root $d] $dir/src/$d }
    if {[catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $dir/src -i $p 2>@1} out]} {
        error "[file tail $p] does not apply: [string map {\n {; }} [string trim [regsub {\n?child process exited abnormally$} $out {}]]]"
    }
    return $f
}

# bench_verdict: the verdict of a bench fault on the rerun of its bench: {verdict reason}.
# rc is sim.tcl's exit code, msgs the lines of its .fail file, meas whether it wrote figures,
# what the expected failure ('assert <figure>'). Caught only by the named assertion failing in
# a run that ended well (other figures of that run may be missing or not finite: the fault
# can cause that too); a run that failed only other assertions is NOT caught; anything else
# that stopped the bench (ngspice's exit, crash, error line or cut log, a parse error, a
# missing or non-finite figure, a missing 'needs' input, no output) could not run.
proc ::accu::bench_verdict {rc msgs meas what} {
    lassign $what kind fig
    if {$kind ne "assert" || $fig eq "" || [llength $what] != 2} {
        return [list {could not run} "expect names '$what', not 'assert <figure>'"]
    }
    set named {}; set run {}; set other {}
    foreach m $msgs {
        if {[regexp {^assert (\S+) \S+ \S+ failed: } $m -> f]} {
            if {$f eq $fig} { lappend named $m }
        } elseif {[string match ngspice* $m]} { lappend run $m } else { lappend other $m }
    }
    if {[llength $run]} { return [list {could not run} [join $run {; }]] }
    if {[llength $named]} { return [list caught [join $named {; }]] }
    if {$rc == 0 && $meas && ![llength $msgs]} { return [list {NOT caught} "the bench passed"] }
    if {[llength $other]} { return [list {could not run} [join $other {; }]] }
    if {[llength $msgs]} { return [list {NOT caught} "the bench failed only other assertions: [join $msgs {; }]"] }
    return [list {could not run} "sim.tcl exited $rc and wrote [expr {$meas ? "figures" : "no figures"}] and no failure"]
}

if {[info script] eq $::argv0} {
    set name [lindex $argv 0]
    if {$name eq "-list"} {
        dict for {n f} [::accu::circuit_faults] { puts "$n\t[dict get $f why]" }
        exit 0
    }
    if {[llength $argv] != 1 || $name eq ""} { puts stderr "usage: fault.tcl <name> | -list"; exit 2 }
    set dir [file join $::accu::build faults $name]
    # verdict_exit: print and write the verdict, exit with its code
    proc verdict_exit {name dir verdict why expect} {
        ::accu::spit $dir/verdict "$verdict\n"
        puts "fault $name: $verdict ([expr {$why ne "" ? "$why; " : ""}]expect $expect)"
        exit [dict get {caught 0 {NOT caught} 1 {could not run} 2} $verdict]
    }
    if {[catch {::accu::plant $name $dir} f]} { verdict_exit $name $dir {could not run} "cannot plant: $f" - }
    puts "fault $name: [dict get $f what]"
    set expect [dict get $f expect]
    if {[catch {llength $expect}] || [catch {llength [dict get $f run]}]} {
        verdict_exit $name $dir {could not run} "its run or expect line is not a word list" $expect
    }
    lassign $expect kind id corner
    set what [lrange $expect 3 end]
    if {$kind ni {bench spec} || $corner eq "" || ($kind eq "spec" && [llength $what])} {
        verdict_exit $name $dir {could not run} "expect must be 'bench <bench> <corner> assert <figure>' or 'spec <id> <corner>'" $expect
    }
    if {[llength [dict get $f run]] % 2} {
        verdict_exit $name $dir {could not run} "run must be '<bench> <corner> ...' pairs, not '[dict get $f run]'" $expect
    }
    # the clean figures, so that 'needs' resolve; then the faulted benches on top
    file mkdir $dir/build
    if {[file isdirectory [file join $::accu::build meas]]} {
        file copy [file join $::accu::build meas] $dir/build/meas
    }
    set env(ACCU_SRC) $dir/src
    set env(ACCU_BUILD) $dir/build
    # each rerun bench: {rc .fail-lines figures-written}
    set runs [dict create]
    foreach {bench c} [dict get $f run] {
        set rc [catch {exec -ignorestderr tclsh [file join $::accu::root flow sim.tcl] $bench $c short 2>@1} out opts]
        if {$rc} {
            set code [dict get $opts -errorcode]
            set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        }
        puts [regsub {\n?child process exited abnormally$} $out {}]
        set mp [file join $dir build meas $bench $c.tsv]
        set fp [file rootname $mp].fail
        set msgs [expr {[file exists $fp] ? [lsearch -all -inline -not [split [::accu::slurp $fp] \n] {}] : {}}]
        dict set runs "$bench $c" [list $rc $msgs [file exists $mp]]
    }
    if {$kind eq "bench"} {
        if {![dict exists $runs "$id $corner"]} { verdict_exit $name $dir {could not run} "bench $id @ $corner is not rerun by this fault" $expect }
        lassign [::accu::bench_verdict {*}[dict get $runs "$id $corner"] $what] verdict why
        verdict_exit $name $dir $verdict "$id @ $corner: $why" $expect
    }
    # spec: caught only by a figure out of its limit on the view the benches ran on
    catch {exec tclsh [file join $::accu::root flow spec_check.tcl] -build $dir/build} out
    set rep $dir/build/report/spec_check.tsv
    set lines [expr {[file exists $rep] ? [split [::accu::slurp $rep] \n] : {}}]
    set row ""
    foreach r [lindex [::accu::read_spec [file join $::accu::root spec spec.tsv]] 0] {
        if {[dict get $r id] eq $id} { set row $r }
    }
    if {$row eq ""} { verdict_exit $name $dir {could not run} "no spec row '$id'" $expect }
    set seen ""
    foreach line $lines {
        lassign [split $line \t] fig c view meas lim reqlim v why
        if {$fig ne [dict get $row figure] || $c ne $corner || $view ne $::accu::view} continue
        set seen $line
        # a figure out of its limit: a bench that could not run (no figure) catches nothing
        if {$v eq "FAIL" && $meas ne "-"} { verdict_exit $name $dir caught "$fig @ $c ($view) = $meas, limit $lim: $why" $expect }
    }
    # not caught: a rerun bench that failed, or no figure for the row, could not run
    set failed {}
    dict for {k r} $runs {
        lassign $r rc msgs meas
        if {$rc != 0 || !$meas || [llength $msgs]} {
            lappend failed "$k: [expr {[llength $msgs] ? [join $msgs {; }] : "sim.tcl exited $rc"}]"
        }
    }
    if {[llength $failed]} { verdict_exit $name $dir {could not run} [join $failed {; }] $expect }
    if {$seen eq ""} { verdict_exit $name $dir {could not run} "spec_check reported no row for [dict get $row figure] @ $corner ($::accu::view): [lindex [split $out \n] end]" $expect }
    lassign [split $seen \t] fig c view meas lim reqlim v why
    if {$meas eq "-"} { verdict_exit $name $dir {could not run} "no figure for $fig @ $c ($view): $why" $expect }
    verdict_exit $name $dir {NOT caught} "$fig @ $c ($view) = $meas, limit $lim: $v" $expect
}
