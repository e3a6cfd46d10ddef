# train.tcl: the read-window checks of the conversion-train benches (tb_residue_sweep,
# tb_tdc_conv). Their decks read every conversion a window after its STOP that the
# calibration conversion measured (WINDOW wread guard vh; CALFIRE 1|0 ...) and print, per
# conversion j, whether the residue block's edges were re-armed at START and had risen
# 'guard' before the read (FIRED j v_startres v_stopres max_startres max_stopres) and every
# read bit that crossed VDD/2 across the read (MOVING j bit vmin vmax).

# train_window_errors: the read-window failures of a train log, each naming the conversion
# and the event; an empty list when every read was settled. njs: the conversions that must
# have a FIRED line (1..n).
proc ::accu::train_window_errors {log njs} {
    set errs {}
    set win ""; set cal ""
    set fired [dict create]
    foreach line [split $log \n] {
        if {[regexp {^WINDOW\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> w g vh]} { set win [list $w $g $vh] }
        if {[regexp {^CALFIRE\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$} $line -> ok w what]} { set cal [list $ok $w $what] }
        if {[regexp {^FIRED\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> j a b c d]} {
            dict set fired [expr {round($j)}] [list $a $b $c $d]
        }
        if {[regexp {^MOVING\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> j bit lo hi]} {
            lappend errs [format "conversion %d: bit %s crossed VDD/2 at the read (%.2f to %.2f V from the guard before it to 0.05 ns after it)" [expr {round($j)}] $bit $lo $hi]
        }
    }
    if {$cal eq ""} { return [list "no CALFIRE line: the calibration conversion's read window was not measured"] }
    if {$win eq ""} { return [list "no WINDOW line: the read window is unknown"] }
    lassign $win w g vh
    foreach v [list $w $g $vh] { if {![string is double -strict $v]} { return [list "WINDOW line not numeric: $win"] } }
    if {[lindex $cal 0] != 1} {
        set ns [format %.2f [expr {[lindex $cal 1]*1e9}]]
        if {[lindex $cal 2] ne "" && round([lindex $cal 2]) == 2} {
            return [list "calibration conversion: no fine latch output (f1, f16) changed within $ns ns of its STOP, after START_RES and STOP_RES rose: no read window"]
        }
        return [list "calibration conversion: START_RES or STOP_RES did not rise within $ns ns of its STOP: no read window"]
    }
    set gps [format %.2f [expr {$g*1e9}]]
    set wns [format %.3f [expr {$w*1e9}]]
    foreach j $njs {
        if {![dict exists $fired $j]} { lappend errs "conversion $j: no FIRED line (its read-window check did not run)"; continue }
        lassign [dict get $fired $j] a b c d
        foreach {v name} [list $a START_RES $b STOP_RES] {
            if {$v > $vh} { lappend errs "conversion $j: $name still high at its START (the residue block did not re-arm)" }
        }
        foreach {v name} [list $c START_RES $d STOP_RES] {
            if {$v <= $vh} { lappend errs "conversion $j: $name did not rise $gps ns before the read (STOP + $wns ns)" }
        }
    }
    return $errs
}
