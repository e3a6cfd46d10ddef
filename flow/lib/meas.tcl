# meas.tcl: reading figures out of an ngspice log, with every failure made loud.
source [file join [file dirname [info script]] common.tcl]

# parse_log: given ngspice output and the expected figures, return {ok figures} or {fail messages}.
# A bench reports a figure with a line 'MEAS <name> <value>'. Failed meas, values that are
# not finite numbers, and expected figures that never appear are failures.
proc ::accu::parse_log {log expected} {
    set figs [dict create]
    set errs {}
    # ngspice tries dynamic gmin stepping, then true gmin stepping, then source stepping,
    # then a transient operating point: a warning that one method failed is not a failure
    # when a later one succeeded (a failed operating point still ends in 'simulation
    # interrupted' or a failed meas)
    set optran [regexp -nocase {transient op finished successfully} $log]
    foreach line [split $log \n] {
        set l [string trim $line]
        if {[regexp -nocase {^warning: (dynamic|true) gmin stepping failed} $l]} continue
        if {$optran && [regexp -nocase {^warning: source stepping failed} $l]} continue
        if {[regexp -nocase {failed|out of interval|no such variable|simulation interrupted|timestep too small|singular matrix|is not available or has zero length} $l]} {
            lappend errs "ngspice: $l"
        }
        if {[regexp {^MEAS\s+(\S+)\s*(.*)$} $l -> name val]} {
            set val [string trim $val]
            if {![is_number $val]} {
                lappend errs "figure '$name' is not a finite number: '$val'"
            } else {
                dict set figs $name $val
            }
        }
    }
    foreach f $expected {
        if {![dict exists $figs $f]} { lappend errs "figure '$f' missing from the bench output" }
    }
    if {[llength $errs]} { return [list fail [lsort -unique $errs]] }
    return [list ok $figs]
}
