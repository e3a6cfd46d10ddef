#!/usr/bin/env tclsh
# fault.tcl: plant one fault of tests/faults.tcl on a copy of the sources, rerun the
# benches it names, and report whether the checks catch it.
#   tclsh flow/fault.tcl <name>
# exit 0 = caught; 1 = NOT caught (the checks ran and passed, or failed on something else);
# 2 = could not run (the fault could not be planted, a rerun bench crashed, stopped on an
# error, lacked a figure or an input it needs, or the expected figure was never measured):
# that catches nothing either. The verdict ('caught', 'NOT caught' or 'could not run') is also
# written to build/faults/<name>/verdict.
# ACCU_FAULTS (env): another fault table in the same form (default tests/faults.tcl).
# ACCU_FAULT_ROOT (env): the source tree whose blocks/ and char/ are copied and edited
# (default the repository's root; the tests point it at a scratch tree of stub benches).
source [file join [file dirname [info script]] lib spec.tcl]
set ::accu::fault_table [file join $::accu::root tests faults.tcl]
if {[info exists ::env(ACCU_FAULTS)] && $::env(ACCU_FAULTS) ne ""} { set ::accu::fault_table [file normalize $::env(ACCU_FAULTS)] }
source $::accu::fault_table
set ::accu::fault_root $::accu::root
if {[info exists ::env(ACCU_FAULT_ROOT)] && $::env(ACCU_FAULT_ROOT) ne ""} { set ::accu::fault_root [file normalize $::env(ACCU_FAULT_ROOT)] }

# replace_once: text with the literal 'from' replaced by 'to'; error when 'from' is absent
proc ::accu::replace_once {text from to where} {
    set i [string first $from $text]
    if {$i < 0} { error "fault cannot be planted: '$from' not found in $where" }
    return [string replace $text $i [expr {$i + [string length $from] - 1}] $to]
}

# plant: build the edited source tree for fault f in dir; returns the fault dict
proc ::accu::plant {name dir} {
    if {![dict exists $::faults $name]} { error "no fault '$name' (known: [dict keys $::faults])" }
    set f [dict get $::faults $name]
    file delete -force $dir
    file mkdir $dir/src
    foreach d {blocks char} { file copy [file join $::accu::fault_root $d] $dir/src/$d }
    dict for {key val} $f {
        switch -glob -- $key {
            edit* {
                lassign $val file from to
                set p [file join $dir src $file]
                spit $p [replace_once [slurp $p] $from [subst -nocommands -novariables $to] $file]
            }
            derive {
                lassign $val src dst subs
                set t [slurp [file join $dir src $src]]
                foreach {from to} $subs { set t [string map [list $from $to] $t] }
                spit [file join $dir src $dst] $t
            }
        }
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
    set dir [file join $::accu::build faults $name]
    # verdict_exit: print and write the verdict, exit with its code
    proc verdict_exit {name dir verdict why expect} {
        ::accu::spit $dir/verdict "$verdict\n"
        puts "fault $name: $verdict ([expr {$why ne "" ? "$why; " : ""}]expect $expect)"
        exit [dict get {caught 0 {NOT caught} 1 {could not run} 2} $verdict]
    }
    if {[catch {::accu::plant $name $dir} f]} { verdict_exit $name $dir {could not run} "cannot plant: $f" - }
    puts "fault $name: [dict get $f why]"
    set expect [dict get $f expect]
    lassign $expect kind id corner
    set what [lrange $expect 3 end]
    if {$kind ni {bench spec} || $corner eq "" || ($kind eq "spec" && [llength $what])} {
        verdict_exit $name $dir {could not run} "expect must be {bench <bench> <corner> assert <figure>} or {spec <id> <corner>}" $expect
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
        lassign [split $line \t] fig c view meas lim brief v why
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
    lassign [split $seen \t] fig c view meas lim brief v why
    if {$meas eq "-"} { verdict_exit $name $dir {could not run} "no figure for $fig @ $c ($view): $why" $expect }
    verdict_exit $name $dir {NOT caught} "$fig @ $c ($view) = $meas, limit $lim: $v" $expect
}
