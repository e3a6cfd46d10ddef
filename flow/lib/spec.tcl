# spec.tcl: the spec table (spec/spec.tsv) and how a measured figure is held against it.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] unmet.tcl]

# spec columns, in file order
set ::accu::spec_cols {id figure unit requirements_limit project_limit reason bench meas corners views}

# units: spec unit -> SI factor of the bench's figure (dimensionless figures use '-')
set ::accu::units {ps 1e-12 ns 1e-9 us 1e-6 s 1 mA 1e-3 uA 1e-6 A 1 mV 1e-3 V 1 mm2 1e-6 um2 1e-12 LSB 1 - 1}

# corner names a spec row may use: simulation corners plus 'nom' for corner-free figures
proc ::accu::spec_corner_ok {c} { expr {$c eq "nom" || [dict exists $::accu::corners $c]} }

# parse_limit: '<= 3', '< 0.8', '>= 1', '== 16' or 'lo..hi' -> {op a ?b?}, or error
proc ::accu::parse_limit {text} {
    set t [string trim $text]
    if {[regexp {^(<=|>=|==|<|>)\s*(\S+)$} $t -> op v] && [is_number $v]} { return [list $op $v] }
    if {[regexp {^(\S+)\.\.(\S+)$} $t -> lo hi] && [is_number $lo] && [is_number $hi] && $lo < $hi} {
        return [list range $lo $hi]
    }
    error "project limit '$text' is not one of '<= x', '< x', '>= x', '> x', '== x', 'lo..hi'"
}

# within: does value v (in the spec's unit) meet the parsed limit
proc ::accu::within {lim v} {
    lassign $lim op a b
    switch -- $op {
        <=    { expr {$v <= $a} }
        <     { expr {$v <  $a} }
        >=    { expr {$v >= $a} }
        >     { expr {$v >  $a} }
        ==    { expr {$v == $a} }
        range { expr {$v >= $a && $v <= $b} }
    }
}

# read_spec: {rows errors}; each row a dict of the columns, each error 'line N: why'
proc ::accu::read_spec {path} {
    set rows {}
    lassign [read_table $path $::accu::spec_cols] all errs
    foreach row $all {
        set n [dict get $row line]
        set why {}
        if {![dict exists $::accu::units [dict get $row unit]]} { lappend why "unknown unit '[dict get $row unit]'" }
        if {[catch {parse_limit [dict get $row project_limit]} e]} { lappend why $e }
        foreach c [split [dict get $row corners] ,] {
            if {![spec_corner_ok $c]} { lappend why "unknown corner '$c'" }
        }
        foreach c {id figure requirements_limit reason bench meas corners views} {
            if {[dict get $row $c] eq ""} { lappend why "empty column '$c'" }
        }
        if {[llength $why]} {
            lappend errs "line $n ([dict get $row id]): [join $why {; }]"
        } else {
            lappend rows $row
        }
    }
    return [list $rows $errs]
}

# held_state: how this job holds view at bench@corner, given held (empty: every run; else a
# list of views, each held whole, and of 'view:bench@corner' runs, the only runs of that view
# this job makes): held, main (another run of the view is held here: this one is the main
# job's, make all) or none (the view is not run by this job at all)
proc ::accu::held_state {held view bench corner} {
    if {![llength $held] || $view in $held || "$view:$bench@$corner" in $held} { return held }
    if {[llength [lsearch -all -glob $held "$view:*"]]} { return main }
    return none
}

# check_row: verdict rows {id figure corner view measured limit requirements-limit verdict why} for one spec
# row: PASS, FAIL, UNMET (on the unmet list, dict "id corner view" -> row, and true to it:
# ::accu::unmet_verdict) or MAIN (a run of a view this job holds only in part: the main job's).
# held: see held_state.
proc ::accu::check_row {row {held {}} {unmet {}}} {
    set out {}
    set unit [dict get $row unit]
    set scale [dict get $::accu::units $unit]
    set lim [parse_limit [dict get $row project_limit]]
    set bench [dict get $row bench]
    # a bench is a deck (blocks/*/tb_<bench>.spice) or a Tcl loop over other benches'
    # figures (flow/<bench>.tcl, e.g. the whole-TDC code density)
    set exists [expr {[bench_file $bench] ne "" || [file exists [file join $::accu::root flow $bench.tcl]]}]
    foreach view [split [dict get $row views] ,] {
        foreach corner [split [dict get $row corners] ,] {
            set r [list [dict get $row id] [dict get $row figure] $corner $view - \
                       [string trim "[dict get $row project_limit] [string map {- {}} $unit]"] [dict get $row requirements_limit]]
            set p [meas_path $bench $corner $view]
            set failp [file rootname $p].fail
            if {!$exists} {
                set raw [list unmeasured "bench '$bench' not written yet"]
            } elseif {[set hs [held_state $held $view $bench $corner]] eq "none"} {
                set raw [list unmeasured "view $view not run by this job (main job: make sim-pex spec)"]
            } elseif {$hs eq "main"} {
                set raw [list main "$bench at $corner ($view) is run by the main job (make all), not by this job"]
            } elseif {[file exists $failp]} {
                set raw [list nofigure "bench '$bench' failed: [lindex [split [slurp $failp] \n] 0]"]
            } elseif {![file exists $p]} {
                set raw [list nofigure "no figure: bench '$bench' has not produced [file tail $p]"]
            } else {
                set d [read_meas $p]
                set key [dict get $row meas]
                if {![dict exists $d $key]} {
                    set raw [list nofigure "figure '$key' missing from [file tail $p]"]
                } elseif {![is_number [dict get $d $key]]} {
                    set raw [list nofigure "figure '$key' is not a number: '[dict get $d $key]'"]
                } else {
                    set v [expr {[dict get $d $key] / $scale}]
                    lset r 4 [format %.4g $v]
                    set raw [list value $v [within $lim $v] [dict get $row project_limit]]
                }
            }
            set k [list [dict get $row id] $corner $view]
            set u [expr {[dict exists $unmet $k] ? [dict get $unmet $k] : ""}]
            lappend out [concat $r [unmet_verdict $raw $u $unit $view]]
        }
    }
    return $out
}
