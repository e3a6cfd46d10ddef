# hand.tcl: the numbers table of docs/hand_analysis.md and the drift flow/hand_analysis.tcl -check allows.
source [file join [file dirname [info script]] common.tcl]

# the drift allowed between a document number and the rerun: 3 % of the larger, at least 1e-3
set ::accu::drift_rel 0.03
set ::accu::drift_abs 1e-3

# doc_numbers: dict key -> value of the <!-- numbers:begin/end --> table of a document text, or error
proc ::accu::doc_numbers {doc} {
    if {![regexp {<!-- numbers:begin -->\n(.*?)<!-- numbers:end -->} $doc -> block]} {
        error "docs/hand_analysis.md has no <!-- numbers:begin/end --> table"
    }
    set committed [dict create]
    foreach line [split $block \n] {
        set f [lmap x [split $line |] {string trim $x}]
        if {[llength $f] >= 6 && [lindex $f 1] ni {key ---}} { dict set committed [lindex $f 1] [lindex $f 2] }
    }
    return $committed
}

# at_vdd: the part of dict corner -> value whose corners run at supply vdd (V)
proc ::accu::at_vdd {vals vdd} {
    dict filter $vals script {c v} { expr {[dict get [::accu::corner $c] vdd] == $vdd} }
}

# slowest: the largest tau of dict corner -> tau (the slowest corner's)
proc ::accu::slowest {taus} { tcl::mathfunc::max {*}[dict values $taus] }

# fastest: the smallest tau of dict corner -> tau (the fastest corner's)
proc ::accu::fastest {taus} { tcl::mathfunc::min {*}[dict values $taus] }

# worst_current: the largest supply current of dict corner -> current
proc ::accu::worst_current {is} { tcl::mathfunc::max {*}[dict values $is] }

# drift_ok: does the document's number doc agree with the rerun's number measured
proc ::accu::drift_ok {doc measured} {
    if {![is_number $doc]} { return 0 }
    set tol [expr {max($::accu::drift_rel*abs($measured), $::accu::drift_rel*abs($doc), $::accu::drift_abs)}]
    expr {abs($doc - $measured) <= $tol}
}
