# requirements.tcl: the spec table held to the requirements' table
# (tests/fixtures/requirements_table.tsv): every figure of the requirements has exactly one spec
# row in the requirements' words and unit, whose project limit is as tight as the requirements'
# bound or tighter on every side. No bound of the requirements may be eased.
source [file join [file dirname [info script]] spec.tcl]

set ::accu::requirements_file [file join $::accu::root tests fixtures requirements_table.tsv]

# read_requirements: the requirements' rows as dicts {figure text unit bound value}; value is a list
proc ::accu::read_requirements {{path ""}} {
    if {$path eq ""} { set path $::accu::requirements_file }
    lassign [read_table $path {figure limit_text unit bound value source}] rows errs
    if {[llength $errs]} { error "[file tail $path]: [join $errs {; }]" }
    set out {}
    foreach r $rows {
        set fig [dict get $r figure]
        set bound [dict get $r bound]
        if {$bound ni {<= < >= > in}} { error "requirements row '$fig': bound '$bound' is not <=, <, >=, > or in" }
        set vals [split [dict get $r value] ,]
        foreach v $vals { if {![is_number $v]} { error "requirements row '$fig': '$v' is not a number" } }
        lappend out [dict create figure $fig text [dict get $r limit_text] unit [dict get $r unit] bound $bound value $vals]
    }
    return $out
}

# limit_sides: a parsed project limit as dict upper/lower -> {value strict} (or {}), eq -> value
proc ::accu::limit_sides {lim} {
    lassign $lim op a b
    switch -- $op {
        <=    { return [list upper [list $a 0] lower {} eq {}] }
        <     { return [list upper [list $a 1] lower {} eq {}] }
        >=    { return [list upper {} lower [list $a 0] eq {}] }
        >     { return [list upper {} lower [list $a 1] eq {}] }
        ==    { return [list upper [list $a 0] lower [list $a 0] eq $a] }
        range { return [list upper [list $b 0] lower [list $a 0] eq {}] }
    }
}

# bound_held: "" when the project limit text is as tight as the requirements' bound or tighter, else why
proc ::accu::bound_held {limit kind values} {
    if {[catch {parse_limit $limit} lim]} { return $lim }
    set s [limit_sides $lim]
    if {$kind eq "in"} {
        set v [dict get $s eq]
        if {$v eq ""} { return "'$limit' is not '== v' with v in the requirements' set {[join $values ,]}" }
        foreach w $values { if {$v == $w} { return "" } }
        return "'$limit': $v is not in the requirements' set {[join $values ,]}"
    }
    set b [lindex $values 0]
    set bstrict [expr {$kind in {< >}}]
    set side [expr {$kind in {< <=} ? "upper" : "lower"}]
    set p [dict get $s $side]
    if {$p eq ""} { return "'$limit' has no $side bound; the requirements' is $kind $b" }
    lassign $p v strict
    set tighter [expr {$side eq "upper" ? $v < $b : $v > $b}]
    if {$tighter || ($v == $b && $strict >= $bstrict)} { return "" }
    return "'$limit' eases the requirements' $kind $b"
}

# requirements_check: list of 'figure: why' where the spec rows (read_spec dicts) do not hold the requirements
proc ::accu::requirements_check {rows reqs} {
    set errs {}
    set figs {}
    set pairs [lmap r $rows {list [dict get $r id] [dict get $r figure]}]
    foreach b $reqs {
        set fig [dict get $b figure]
        lappend figs $fig
        set hits [lsearch -all -inline -exact -index 1 $pairs $fig]
        if {[llength $hits] != 1} {
            lappend errs "$fig: [llength $hits] spec rows name it, one expected ([join [lmap h $hits {lindex $h 0}] ,])"
            continue
        }
        set r [lindex $rows [lsearch -exact -index 1 $pairs $fig]]
        if {[dict get $r requirements_limit] ne [dict get $b text]} {
            lappend errs "$fig: requirements_limit '[dict get $r requirements_limit]' is not the requirements' '[dict get $b text]'"
        }
        if {[dict get $r unit] ne [dict get $b unit]} {
            lappend errs "$fig: unit '[dict get $r unit]' is not the requirements' '[dict get $b unit]'"
        }
        set why [bound_held [dict get $r project_limit] [dict get $b bound] [dict get $b value]]
        if {$why ne ""} { lappend errs "$fig: $why" }
    }
    # a row claiming a requirements limit must be one of the requirements' figures
    foreach r $rows {
        if {![string match "not in the requirements*" [dict get $r requirements_limit]] && [dict get $r figure] ni $figs} {
            lappend errs "[dict get $r figure]: requirements_limit '[dict get $r requirements_limit]' but the requirements have no such figure"
        }
    }
    return $errs
}
