# meas.tcl: reading figures out of an ngspice log, with every failure made loud.
source [file join [file dirname [info script]] common.tcl]

# the line the wrapper deck's last .control block prints (::accu::write_deck): ngspice got to
# the end of the deck
set ::accu::end_marker ACCU_END

# crash_line: true for a line of ngspice's output that says it crashed or stopped on an error
# (a crash after the MEAS lines still printed them). None of these is in a good log of the
# present benches: 'Error' opens a line only on a failure (a failed meas, an unknown
# subcircuit or model, a missing include, a netlist line ngspice could not read)
proc ::accu::crash_line {l} {
    return [regexp -nocase {segmentation (fault|violation)|core dumped|\mfatal\M|internal error|\maborted\M|^error\M} $l]
}

# parse_log: given ngspice output and the expected figures, return {ok figures} or {fail messages}.
# A bench reports a figure with a line 'MEAS <name> <value>'. Failed meas, crash and error
# lines, values that are not finite numbers, expected figures that never appear, and (when
# 'ended', the default) a log without the end marker line (a run cut short) are failures.
proc ::accu::parse_log {log expected {ended 1}} {
    set figs [dict create]
    set errs {}
    if {[string trim $log] eq ""} { return [list fail [list "ngspice log is empty"]] }
    set seen_end 0
    # ngspice tries dynamic gmin stepping, then true gmin stepping, then source stepping,
    # then a transient operating point: a warning that one method failed is not a failure
    # when a later one succeeded (a failed operating point still ends in 'simulation
    # interrupted' or a failed meas)
    set optran [regexp -nocase {transient op finished successfully} $log]
    foreach line [split $log \n] {
        set l [string trim $line]
        if {[regexp -nocase {^warning: (dynamic|true) gmin stepping failed} $l]} continue
        if {$optran && [regexp -nocase {^warning: source stepping failed} $l]} continue
        if {$l eq $::accu::end_marker} { set seen_end 1; continue }
        if {[regexp -nocase {failed|out of interval|no such variable|simulation interrupted|timestep too small|singular matrix|is not available or has zero length} $l]} {
            lappend errs "ngspice: $l"
        } elseif {[crash_line $l]} {
            lappend errs "ngspice crashed or stopped on an error: $l"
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
    if {$ended && !$seen_end} {
        lappend errs "ngspice log cut short: no '$::accu::end_marker' line (ngspice stopped before the end of the deck)"
    }
    if {[llength $errs]} { return [list fail [lsort -unique $errs]] }
    return [list ok $figs]
}
