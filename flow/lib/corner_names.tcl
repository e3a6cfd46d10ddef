# corner_names.tcl: the corners of flow/config.tcl held to their names. A name is
# <lib>_<temp>[_<vdd>]: temp 'm40' = -40 C, '27', '125'; vdd '1v62' = 1.62 V (default 1.80);
# 'mc' is tt_mm at 27 C, 1.80 V, with tt_27 as its nominal corner.
source [file join [file dirname [info script]] common.tcl]

# name_fields: the corner dict a name stands for, or an error
proc ::accu::name_fields {name} {
    if {$name eq "mc"} { return {lib tt_mm temp 27 vdd 1.80 nominal tt_27} }
    if {![regexp {^(tt|ss|ff|sf|fs)_(m?)([0-9]+)(?:_([0-9])v([0-9]+))?$} $name -> lib neg t vi vf]} {
        error "'$name' is not <lib>_<temp>\[_<vdd>\] (e.g. ss_125, ff_m40_1v98) nor mc"
    }
    set temp [expr {$neg eq "m" ? -$t : $t}]
    if {$vi eq ""} { set vdd 1.80 } else { set vdd $vi.$vf }
    return [list lib $lib temp $temp vdd $vdd]
}

# corner_agrees: "" when corner dict c has the lib, temp, vdd (and nominal) its name says, else why
proc ::accu::corner_agrees {name c corners} {
    if {[catch {name_fields $name} want]} { return $want }
    set why {}
    if {[lsort [dict keys $c]] ne [lsort [dict keys $want]]} {
        lappend why "fields {[lsort [dict keys $c]]}, the name needs {[lsort [dict keys $want]]}"
    }
    dict for {k w} $want {
        if {![dict exists $c $k]} continue
        set v [dict get $c $k]
        set ok [expr {$k in {temp vdd} ? [is_number $v] && $v == $w : $v eq $w}]
        if {!$ok} { lappend why "$k $v, the name says $w" }
    }
    # the nominal corner: same temp and supply, the lib without its mismatch suffix
    if {[dict exists $c nominal] && [dict exists $c lib]} {
        set n [dict get $c nominal]
        if {![dict exists $corners $n]} {
            lappend why "nominal '$n' is not a corner"
        } else {
            set nc [dict get $corners $n]
            set base [regsub {_mm$} [dict get $c lib] ""]
            if {[dict get $nc lib] ne $base || [dict get $nc temp] != [dict get $c temp] || [dict get $nc vdd] != [dict get $c vdd]} {
                lappend why "nominal '$n' ($nc) is not $base at its temp and vdd"
            }
        }
    }
    return [join $why "; "]
}

# ci_check: list of why-nots for the CI corner set: tt_27 and the two 1.8 V extremes ss/125 C
# and ff/-40 C, each a known corner
proc ::accu::ci_check {corners ci} {
    set why {}
    foreach n $ci { if {![dict exists $corners $n]} { lappend why "CI corner '$n' is not a corner" } }
    set have [lmap n $ci {expr {[dict exists $corners $n] ? [dict get $corners $n] : [continue]}}]
    foreach {label lib temp} {"tt at 27 C" tt 27 "ss at 125 C" ss 125 "ff at -40 C" ff -40} {
        set hit 0
        foreach c $have {
            if {[dict get $c lib] eq $lib && [dict get $c temp] == $temp && [dict get $c vdd] == 1.8} { set hit 1 }
        }
        if {!$hit} { lappend why "no CI corner is $label, 1.8 V" }
    }
    if {"tt_27" ni $ci} { lappend why "tt_27 is not a CI corner" }
    return $why
}

# lib_sections: the '.lib <section>' names of a model file
proc ::accu::lib_sections {path} {
    return [lmap {- s} [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} [slurp $path]] {set s}]
}
