#!/usr/bin/env tclsh
# fault.tcl: plant one fault of tests/faults.tcl on a copy of the sources, rerun the
# benches it names, and report whether the checks catch it.
#   tclsh flow/fault.tcl <name>        exit 0 = caught, 1 = NOT caught (or could not plant)
source [file join [file dirname [info script]] lib spec.tcl]
source [file join $::accu::root tests faults.tcl]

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
    if {[catch {::accu::plant $name $dir} f]} { puts "FAULT $name: $f"; exit 1 }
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
        if {[file exists [file join $dir build meas $bench $corner.fail]]} { lappend benchfail "$bench $corner" }
    }
    lassign [dict get $f expect] kind id corner
    if {$kind eq "bench"} {
        set caught [expr {"$id $corner" in $benchfail}]
    } else {
        catch {exec tclsh [file join $::accu::root flow spec_check.tcl] -build $dir/build} out
        set caught 0
        foreach row [lindex [::accu::read_spec [file join $::accu::root spec spec.tsv]] 0] {
            if {[dict get $row id] ne $id} continue
            foreach line [split [::accu::slurp $dir/build/report/spec_check.tsv] \n] {
                lassign [split $line \t] fig c view meas lim brief verdict why
                if {$fig eq [dict get $row figure] && $c eq $corner && $verdict eq "FAIL"} { set caught 1; puts "caught: $fig @ $c = $meas ($why)" }
            }
        }
    }
    puts "fault $name: [expr {$caught ? {caught} : {NOT caught}}] (expect $kind $id $corner)"
    exit [expr {!$caught}]
}
