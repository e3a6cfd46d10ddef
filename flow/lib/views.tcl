# views.tcl: the views of spec/views.tsv and the checks behind their 'required' column: an
# extracted leaf netlist carries device ad/as/pd/ps and wiring caps, the Magic recipe writes the
# C netlist with cthresh 0, and every corner's deck runs the same netlists.
source [file join [file dirname [info script]] common.tcl]

set ::accu::views_file [file join $::accu::root spec views.tsv]
# the checks a view may require (flow/lib/views.tcl implements each)
set ::accu::view_checks {mos_ad_as_pd_ps wiring_caps cthresh_0 corner_free}

# read_views: dict view -> {what extraction required-list}
proc ::accu::read_views {{path ""}} {
    if {$path eq ""} { set path $::accu::views_file }
    lassign [read_table $path {view what extraction required}] rows errs
    if {[llength $errs]} { error "[file tail $path]: [join $errs {; }]" }
    set out [dict create]
    foreach r $rows {
        set req [dict get $r required]
        dict set out [dict get $r view] [dict create what [dict get $r what] extraction [dict get $r extraction] \
                                             required [expr {$req eq "-" ? {} : [split $req ,]}]]
    }
    return $out
}

# spice_num: a SPICE number (optional scale suffix ignored) or "" when not a number
proc ::accu::spice_num {t} {
    if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)[a-zA-Z]*$} $t -> v] && [is_number $v]} { return $v }
    return ""
}

# pex_netlist_check: {nmos ncaps whys} of an extracted netlist text against required checks
# (mos_ad_as_pd_ps: every MOS device line carries ad, as, pd, ps with nonzero ad+as and pd+ps; wiring_caps: at least one
# nonzero capacitor with a terminal on a signal net, i.e. not only between supplies)
proc ::accu::pex_netlist_check {text {req {mos_ad_as_pd_ps wiring_caps}}} {
    set nmos 0; set ncap 0; set why {}
    set bad {}
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set w [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {[regexp -nocase {^[xm]\S*\s.*\msky130_fd_pr__[np]fet} $line]} {
            incr nmos
            set p [dict create]
            foreach t $w { if {[regexp {^(\w+)=(\S+)$} $t -> k v]} { dict set p [string tolower $k] $v } }
            # every device carries all four; Magic gives a diffusion shared by two devices to
            # one of them (the other's as or ad is 0), so each device needs junction area and
            # perimeter on at least one terminal
            set val [dict create]
            foreach k {ad as pd ps} {
                if {![dict exists $p $k]} {
                    dict lappend bad "has $k" "[lindex $w 0] has no $k"
                } elseif {[set v [spice_num [dict get $p $k]]] eq "" || $v < 0} {
                    dict lappend bad "has $k" "[lindex $w 0] $k=[dict get $p $k]"
                } else { dict set val $k $v }
            }
            foreach {a b what} {ad as "junction area (ad+as)" pd ps "junction perimeter (pd+ps)"} {
                if {[dict exists $val $a] && [dict exists $val $b] && [dict get $val $a] + [dict get $val $b] <= 0} {
                    dict lappend bad "has a nonzero $what" "[lindex $w 0] $a=[dict get $p $a] $b=[dict get $p $b]"
                }
            }
        } elseif {[regexp -nocase {^c\S*$} [lindex $w 0]] && [llength $w] >= 4} {
            lassign $w - a b val
            set v [spice_num $val]
            set supply {^(vdd\S*|vss\S*|vpwr|vgnd|gnd|0)$}
            if {$v ne "" && $v > 0 && !([regexp -nocase $supply $a] && [regexp -nocase $supply $b])} { incr ncap }
        }
    }
    if {"mos_ad_as_pd_ps" in $req} {
        if {$nmos == 0} { lappend why "no MOS device lines (sky130_fd_pr__nfet/pfet)" }
        dict for {k l} $bad { lappend why "[llength $l] of $nmos MOS devices fail '$k' (e.g. [lindex $l 0])" }
    }
    if {"wiring_caps" in $req && $ncap == 0} {
        lappend why "no nonzero capacitor on a signal net (wiring caps): not a C extraction (cthresh 0)"
    }
    return [list $nmos $ncap $why]
}

# ext_recipe_check: why-nots of a Magic recipe text (::lay::ext_text) for the C netlist
# <leaf>.c.spice: written after 'ext2spice cthresh 0' with no later ext2spice setting, and
# nothing before it turning extraction off or changing the style or format
proc ::accu::ext_recipe_check {text leaf} {
    set lines [lmap l [split $text \n] {string trim $l}]
    set c [lsearch -exact $lines "ext2spice -o $leaf.c.spice"]
    if {$c < 0} { return [list "no 'ext2spice -o $leaf.c.spice': the recipe writes no C netlist"] }
    set why {}
    set z -1
    for {set i 0} {$i < $c} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^ext2spice cthresh\s+(\S+)} $l -> v]} { set z $i; set zv $v }
        if {[regexp {^extract\s+(no|style)\M} $l] || [regexp {^ext2spice\s+(format|merge|default)\M} $l] || [regexp {^ext2spice.*\s-B\M} $l]} {
            lappend why "'$l' before the C netlist"
        }
    }
    if {$z < 0} { lappend why "no 'ext2spice cthresh' before the C netlist" } elseif {$zv ne "0"} { lappend why "cthresh $zv before the C netlist, 0 wanted" }
    for {set i [expr {$z + 1}]} {$z >= 0 && $i < $c} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^ext2spice\s} $l] && ![regexp {^ext2spice\s+-o\s} $l]} { lappend why "'$l' between cthresh 0 and the C netlist" }
    }
    return $why
}

# deck_core: a bench deck's text without its corner lines (header comment, .lib, .temp, .param vdd)
proc ::accu::deck_core {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^(\*|\.lib\s|\.temp\s|\.param vdd=)} $l]} continue
        lappend out $l
    }
    return [join $out \n]
}
