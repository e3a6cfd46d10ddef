# sweep_steps.tcl: second post script of tb_residue_sweep (sourced by flow/sim.tcl after
# residue_sweep.tcl): the steps between the decision instants the train ran, from the deck's
# SWEEP lines (window, instant in tau), in seconds with tau = tau_ref.

# steps: the differences between successive instants of each window (a list of {window x})
proc ::post::steps {pts} {
    set out {}
    set prev {}
    foreach p $pts {
        lassign $p w x
        if {$prev ne "" && [lindex $prev 0] == $w} { lappend out [expr {abs($x - [lindex $prev 1])}] }
        set prev $p
    }
    return $out
}

# figures: step_min and step_max (s) over both windows
proc ::post::figures {log figs dir} {
    set pts {}
    foreach line [split $log \n] {
        set l [string trim $line \"]
        if {![string match SWEEP* $l]} continue
        if {![regexp {^SWEEP\s+(\S+)\s+(\S+)$} $l -> w x] || ![::accu::is_number $w] || ![::accu::is_number $x]} {
            error "unparsed SWEEP line: '$l'"
        }
        lappend pts [list [expr {round($w)}] $x]
    }
    set st [steps $pts]
    if {![llength $st]} { error "no sweep steps: [llength $pts] SWEEP lines in the log" }
    set tau [dict get $figs tau_ref]
    return [dict create step_min [expr {[tcl::mathfunc::min {*}$st] * $tau}] \
                step_max [expr {[tcl::mathfunc::max {*}$st] * $tau}]]
}
