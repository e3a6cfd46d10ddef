#!/usr/bin/env tclsh
# fault.tcl: plant one fault of tests/faults.tcl on a copy of the sources, rerun the
# benches it names, and report whether the checks catch it.
#   tclsh flow/fault.tcl <name>        exit 0 = caught, 1 = NOT caught (or could not plant)
# The verdict ('caught' or 'NOT caught') is also written to build/faults/<name>/verdict.
# ACCU_FAULTS (env): another fault table in the same form (default tests/faults.tcl).
source [file join [file dirname [info script]] lib spec.tcl]
set ::accu::fault_table [file join $::accu::root tests faults.tcl]
if {[info exists ::env(ACCU_FAULTS)] && $::env(ACCU_FAULTS) ne ""} { set ::accu::fault_table [file normalize $::env(ACCU_FAULTS)] }
source $::accu::fault_table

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
    foreach d {blocks char} { file copy [file join $::accu::root $d] $dir/src/$d }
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

if {[info script] eq $::argv0} {
    set name [lindex $argv 0]
    set dir [file join $::accu::build faults $name]
    if {[catch {::accu::plant $name $dir} f]} { puts "FAULT $name: $f"; ::accu::spit $dir/verdict "NOT caught\n"; exit 1 }
    puts "fault $name: [dict get $f why]"
    # the clean figures, so that 'needs' resolve; then the faulted benches on top
    file mkdir $dir/build
    if {[file isdirectory [file join $::accu::build meas]]} {
        file copy [file join $::accu::build meas] $dir/build/meas
    }
    set env(ACCU_SRC) $dir/src
    set env(ACCU_BUILD) $dir/build
    set benchfail {}
    foreach {bench corner} [dict get $f run] {
        catch {exec -ignorestderr tclsh [file join $::accu::root flow sim.tcl] $bench $corner short 2>@1} out
        puts $out
        # a bench that failed for want of another bench's figure ('needs ...') could not run:
        # that catches nothing
        set fp [file join $dir build meas $bench $corner.fail]
        if {[file exists $fp] && ![regexp {^needs } [::accu::slurp $fp]]} { lappend benchfail "$bench $corner" }
    }
    lassign [dict get $f expect] kind id corner
    if {$kind eq "bench"} {
        set caught [expr {"$id $corner" in $benchfail}]
    } else {
        catch {exec tclsh [file join $::accu::root flow spec_check.tcl] -build $dir/build} out
        set caught 0
        set rep $dir/build/report/spec_check.tsv
        set lines [expr {[file exists $rep] ? [split [::accu::slurp $rep] \n] : {}}]
        foreach row [lindex [::accu::read_spec [file join $::accu::root spec spec.tsv]] 0] {
            if {[dict get $row id] ne $id} continue
            # only the view the faulted benches ran on: the other views have no figures here
            foreach line $lines {
                lassign [split $line \t] fig c view meas lim brief verdict why
                # and a figure out of its limit: a bench that could not run (no figure) catches nothing
                if {$fig eq [dict get $row figure] && $c eq $corner && $view eq $::accu::view && $verdict eq "FAIL" && $meas ne "-"} { set caught 1; puts "caught: $fig @ $c ($view) = $meas ($why)" }
            }
        }
    }
    set verdict [expr {$caught ? {caught} : {NOT caught}}]
    ::accu::spit $dir/verdict "$verdict\n"
    puts "fault $name: $verdict (expect $kind $id $corner)"
    exit [expr {!$caught}]
}
