# harness.tcl: what the test scripts of tests/ share: counting and printing checks, running
# commands, the closing line. Each check prints "PASS  <name>" or "FAIL  <name>: <why>".
set ::pass 0
set ::fail 0
set ::failed {}
set ::results {}

# result: count one check, keep {name ok} and print its line
proc result {ok name {why ""}} {
    lappend ::results [list $name [expr {$ok ? 1 : 0}]]
    if {$ok} { incr ::pass; puts "PASS  $name" } else {
        incr ::fail; lappend ::failed $name
        puts "FAIL  $name[expr {$why ne "" ? ": $why" : ""}]"
    }
    flush stdout
}

# listed: a check that failed and is on the unmet list (spec/unmet.tsv): kept as not passing
# (a requirements item that names it is not met), printed, not counted as a failure
set ::nlisted 0
proc listed {name why} {
    lappend ::results [list $name 0]
    incr ::nlisted
    puts "UNMET $name: $why"
    flush stdout
}

# run: exec a command, returning {exitcode output}
proc run {args} {
    set rc [catch {exec -ignorestderr {*}$args 2>@1} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    return [list $rc $out]
}

# summary: the closing line 'N passed, N failed' and the exit code (1 on any failure)
proc summary {} {
    puts "$::pass passed, $::fail failed"
    exit [expr {$::fail > 0}]
}

# scratch_flow: a fresh build/tests/<name>/ for a self-contained test, the flow's build folder
# pointed into it (the schematic view, the real sources), then the flow (flow/sim.tcl) loaded;
# returns the scratch folder
proc scratch_flow {name} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set scratch [file join $root build tests $name]
    file delete -force $scratch
    file mkdir $scratch
    set ::env(ACCU_BUILD) [file join $scratch build]
    unset -nocomplain ::env(ACCU_VIEW) ::env(ACCU_SRC)
    uplevel #0 [list source [file join $root flow sim.tcl]]
    return $scratch
}
