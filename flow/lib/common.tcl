# common.tcl: shared helpers of the accu-tick flow (namespace ::accu).
namespace eval ::accu {}
source [file join [file dirname [info script]] .. config.tcl]

# die: print an error on stderr and exit non-zero
proc ::accu::die {msg} { puts stderr "ERROR: $msg"; exit 1 }

# slurp: the whole text of a file
proc ::accu::slurp {path} { set f [open $path r]; set t [read $f]; close $f; return $t }

# spit: write text to a file, making its folder
proc ::accu::spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]; puts -nonewline $f $text; close $f
}

# is_number: true for a finite real number (rejects nan, inf and text)
proc ::accu::is_number {v} {
    if {![string is double -strict $v]} { return 0 }
    if {[string match -nocase *nan* $v] || [string match -nocase *inf* $v]} { return 0 }
    return 1
}

# greatest: the largest value of a non-empty list (a worst-of); an empty list is an error
proc ::accu::greatest {xs} {
    if {![llength $xs]} { error "greatest of an empty list" }
    tcl::mathfunc::max {*}$xs
}

# least: the smallest value of a non-empty list; an empty list is an error
proc ::accu::least {xs} {
    if {![llength $xs]} { error "least of an empty list" }
    tcl::mathfunc::min {*}$xs
}

# read_table: {rows errors} of a tab-separated file with a header line 'id ...' and '#' comments
proc ::accu::read_table {path cols} {
    set rows {}; set errs {}; set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[lindex $f 0] eq [lindex $cols 0]} continue
        if {[llength $f] != [llength $cols]} {
            lappend errs "line $n: [llength $cols] tab-separated columns expected, found [llength $f]"
            continue
        }
        set row [dict create line $n]
        foreach c $cols v $f { dict set row $c [string trim $v] }
        lappend rows $row
    }
    return [list $rows $errs]
}

# corner: the dict of one corner, or an error naming the known ones
proc ::accu::corner {name} {
    if {![dict exists $::accu::corners $name]} {
        error "unknown corner '$name' (known: [dict keys $::accu::corners])"
    }
    return [dict get $::accu::corners $name]
}

# bench_file: the testbench deck blocks/*/ or char/*/tb_<bench>.spice, or "" when none exists
proc ::accu::bench_file {bench} {
    set hits [glob -nocomplain [file join $::accu::src blocks * tb_${bench}.spice] [file join $::accu::src char * tb_${bench}.spice]]
    if {[llength $hits] > 1} { error "bench '$bench' is defined twice: $hits" }
    return [lindex $hits 0]
}

# bench_header: dict of the '* key: value' lines (figures, needs, post, assert) of a bench deck
proc ::accu::bench_header {path} {
    set h [dict create figures {} needs {} post {} assert {}]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*\s*(figures|needs|post|assert):\s*(.*)$} $line -> key val]} {
            dict lappend h $key {*}$val
        }
    }
    return $h
}

# subckts: the subckts of a SPICE text as a list of {name ports body-lines} (names and ports
# lower case, parameters dropped from the port list, continuation lines joined)
proc ::accu::subckts {text} {
    set out {}; set cur ""
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
            set cur [list [string tolower $name] [string tolower [lmap w $rest {expr {[string match *=* $w] ? [continue] : $w}}]] {}]
        } elseif {[regexp -nocase {^\.ends} $l]} {
            if {$cur ne ""} { lappend out $cur; set cur "" }
        } elseif {$cur ne "" && $l ne "" && [string index $l 0] ne "*"} {
            lset cur 2 [concat [lindex $cur 2] [list $l]]
        }
    }
    return $out
}

# meas_path: where the figures of one bench at one corner and view (default: the run's) are kept
proc ::accu::meas_path {bench corner {view ""}} {
    if {$view eq ""} { set view $::accu::view }
    set dir [expr {$view eq "sch" ? "meas" : "meas_$view"}]
    return [file join $::accu::build $dir $bench $corner.tsv]
}

# sim_dir: the run folder of one bench at one corner in the run's view
proc ::accu::sim_dir {bench corner} {
    set dir [expr {$::accu::view eq "sch" ? "sim" : "sim_$::accu::view"}]
    return [file join $::accu::build $dir $bench $corner]
}

# read_meas: dict figure -> value from a measurement tsv (values kept as text)
proc ::accu::read_meas {path} {
    set d [dict create]
    foreach line [split [slurp $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        dict set d [lindex $f 0] [lindex $f 1]
    }
    return $d
}

# write_meas: write dict figure -> value as a measurement tsv
proc ::accu::write_meas {path d} {
    set t "# figure\tvalue (SI units)\n"
    dict for {k v} $d { append t "$k\t$v\n" }
    spit $path $t
}
