#!/usr/bin/env tclsh
# faults.tcl: planted layout faults. Each is a patch tests/faults/layout_<name>.patch of a leaf's
# .mag (unified diff, a/ b/ paths), applied with `patch -p1` to a COPY of the leaf's files in
# build/layout/faults/<name>/ (never to the committed source), then held to the check its
# header names. A patch's first lines:
#   # Deliberate test bug: applied by flow/layout/faults.tcl to a copy, never part of the product.
#   # what: <the change>
#   # caught by: <the check that must catch it, in words>
#   # check: <what this script runs and requires>, one of
#       lvs property        LVS fails with a property error
#       lvs fail            LVS fails
#       drc magic=M klayout=K ?batch=leaf,leaf?
#                           Magic full DRC and the KLayout deck as the leaf checks run it
#                           (::lay::klayout_batch, the kgroups on). M: clean (count 0), any, or a
#                           glob every Magic reason must match (count > 0). K: clean (0 items) or
#                           globs g1,g2,...: each matched by a KLayout category, and every
#                           category matching one of them (items > 0). The combined
#                           verdict (::lay::drc_verdict) must fail when M or K is to fail, and
#                           pass when both are clean. batch: the leaf goes into the KLayout run
#                           between these leaves, which must come back clean (the markers given
#                           to the planted leaf only).
# A case that must pass (the same shape exactly at the rule) says so on its first line; its
# check asks for clean decks. The patch also puts the header into the planted .mag as string
# properties (deliberate_test, deliberate_test_what, deliberate_test_caught_by in
# `<< properties >>`, which Magic reads and writes back unchanged); a planted copy without
# them is an error.
# Usage: tclsh flow/layout/faults.tcl <name ...|all>   one line per fault: "PASS  fault <f> caught: why" /
# "FAIL  fault <f> not caught: why" (a case that must pass: "PASS  fault <f> passes: ..." /
# "FAIL  fault <f> passes: ..."); a fault that cannot run fails ("FAIL  fault <f>: why");
# exit 1 on any failure.
source [file join [file dirname [info script]] common.tcl]

namespace eval ::lay::fault {
    variable dir [file join $::accu::root tests faults]
}

# names: the layout faults, from tests/faults/layout_*.patch (sorted)
proc ::lay::fault::names {} {
    variable dir
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir layout_*.patch]] {
        lappend out [string range [file rootname [file tail $f]] 7 end]
    }
    return $out
}

proc ::lay::fault::file_of {name} {
    variable dir
    set f [file join $dir layout_$name.patch]
    if {![file exists $f]} { error "no fault patch $f (known: [names])" }
    return $f
}

# header: dict first what caught check leaf of a fault's patch; an error unless the header is
# whole and the patch changes one .mag
proc ::lay::fault::header {name} {
    set f [file_of $name]
    set lines [split [::accu::slurp $f] \n]
    set first [lindex $lines 0]
    if {![regexp {^# (Deliberate test .*never part of the product\.)$} $first -> h]} {
        error "$f: the first line does not say it is a deliberate test bug applied to a copy"
    }
    set d [dict create first $h]
    foreach {key tag} {what what caught {caught by} check check} {
        set v ""
        foreach l [lrange $lines 1 5] { if {[regexp "^# $tag: (.+)\$" $l -> v]} break }
        if {$v eq ""} { error "$f: no '# $tag:' line in its header" }
        dict set d $key $v
    }
    set leaves {}
    foreach {- l} [regexp -all -inline -line {^\+\+\+ b/(\S+)\.mag} [join $lines \n]] { lappend leaves $l }
    set leaves [lsort -unique $leaves]
    if {[llength $leaves] != 1} { error "$f: patches [llength $leaves] .mag files ($leaves), not one" }
    dict set d leaf [lindex $leaves 0]
    return $d
}

# plant: stage the leaf into build/layout/faults/<name>/ and apply the patch there; checks that
# the planted .mag carries the header. Returns the folder.
proc ::lay::fault::plant {name leaf} {
    set dir [::lay::rundir $leaf $name]
    file delete -force $dir
    ::lay::stage $leaf $dir
    if {[catch {exec patch -p1 --batch -d $dir -i [file_of $name] 2>@1} msg]} {
        error "patch layout_$name.patch did not apply: $msg"
    }
    set first [dict get [header $name] first]
    if {[string first "string deliberate_test $first" [::accu::slurp [file join $dir $leaf.mag]]] < 0} {
        error "the planted $leaf.mag does not carry the header (string deliberate_test property)"
    }
    return $dir
}

# drc_check: the drc check of a planted copy (opts: magic=, klayout=, batch=); returns {ok why}
proc ::lay::fault::drc_check {leaf dir opts} {
    set o [dict create magic clean klayout clean batch ""]
    foreach kv $opts {
        if {![regexp {^(magic|klayout|batch)=(.+)$} $kv -> k v]} { error "unknown drc check word '$kv'" }
        dict set o $k $v
    }
    set wm [dict get $o magic]; set wk [dict get $o klayout]
    if {$wk eq "any"} { error "klayout=any: the KLayout deck must be held to clean or to a rule" }
    # Magic full DRC of the planted leaf (writes its GDS), and the GDS of the batch's others
    lassign [::lay::drc $leaf $dir] nm why
    set others [split [dict get $o batch] ,]
    set jobs {}
    set k 0
    foreach b $others {
        set bd [file join $dir batch $b]
        ::lay::stage $b $bd
        ::lay::drc $b $bd
        lappend jobs [list $b [file join $bd $b.gds]]
        if {[incr k] == 1} { lappend jobs [list $leaf [file join $dir $leaf.gds]] }
    }
    if {![llength $jobs]} { set jobs [list [list $leaf [file join $dir $leaf.gds]]] }
    # KLayout as the leaf checks run it
    set kres [::lay::klayout_batch $jobs [file join $dir kbatch]]
    set bad {}
    foreach j $jobs {
        set l [lindex $j 0]
        set r [dict get $kres $l]
        if {[lindex $r 0] ne "OK"} { error "KLayout batch: $l: [lindex $r 1]" }
        if {$l ne $leaf && ![::lay::drc_clean [lindex $r 1]]} {
            lappend bad "batch leaf $l got [lindex $r 1] KLayout items ([lindex $r 2])"
        }
    }
    lassign [dict get $kres $leaf] - nk cats
    # Magic: as asked
    set rs [lmap w $why {regsub {^\d+ } $w ""}]
    switch -- $wm {
        clean { if {![::lay::drc_clean $nm]} { lappend bad "Magic count $nm, not 0" } }
        any {}
        default {
            if {[::lay::drc_clean $nm]} { lappend bad "Magic count 0" }
            foreach w $rs { if {![string match $wm $w]} { lappend bad "Magic reason '$w' is not $wm" } }
            if {![llength $rs]} { lappend bad "Magic gave no reason" }
        }
    }
    # KLayout: as asked
    if {$wk eq "clean"} {
        if {![::lay::drc_clean $nk]} { lappend bad "KLayout $nk items, not 0" }
    } else {
        if {[::lay::drc_clean $nk]} { lappend bad "KLayout 0 items" }
        set gl [split $wk ,]
        dict for {c n} $cats {
            if {![llength [lmap g $gl {expr {[string match $g $c] ? $g : [continue]}}]]} {
                lappend bad "KLayout category $c is none of $wk"
            }
        }
        foreach g $gl {
            if {![llength [lmap c [dict keys $cats] {expr {[string match $g $c] ? $c : [continue]}}]]} {
                lappend bad "no KLayout $g"
            }
        }
    }
    # the combined verdict
    set want [expr {$wm in {clean any} && $wk eq "clean"}]
    set got [::lay::drc_verdict $nm $nk]
    if {$wm eq "any" && $wk eq "clean"} { set want $got }
    if {$got != $want} {
        lappend bad "combined DRC verdict [expr {$got ? "clean" : "fails"}], not [expr {$want ? "clean" : "fails"}]"
    }
    set txt "Magic $nm ([join $rs {; }]), KLayout $nk ($cats)"
    if {[llength $others]} { append txt ", batch [join [lmap j $jobs {lindex $j 0}] ,]" }
    append txt ", combined [expr {$got ? "clean" : "fails"}]"
    return [list [expr {![llength $bad]}] [expr {[llength $bad] ? "[join $bad {; }] ($txt)" : $txt}]]
}

# check: plant one fault and run the check its header names; returns {ok why expect}
# (expect: caught, or passes for a case that must pass)
proc ::lay::fault::check {name} {
    set h [header $name]
    set leaf [dict get $h leaf]
    set chk [dict get $h check]
    set dir [plant $name $leaf]
    set expect caught
    switch -- [lindex $chk 0] {
        lvs {
            if {[llength $chk] != 2 || [lindex $chk 1] ni {property fail}} { error "unknown check '$chk'" }
            ::lay::ext $leaf $dir 0
            lassign [::lay::lvs $leaf $dir] ok why
            set need [expr {[lindex $chk 1] eq "property" ? [string match -nocase "*property*" $why] : 1}]
            return [list [expr {!$ok && $need}] "LVS: [expr {$ok ? "clean" : $why}]" $expect]
        }
        drc {
            if {[string match "*magic=clean*" $chk] && [string match "*klayout=clean*" $chk]} { set expect passes }
            lassign [drc_check $leaf $dir [lrange $chk 1 end]] ok why
            return [list $ok $why $expect]
        }
        default { error "unknown check '$chk' in layout_$name.patch" }
    }
}

if {[info script] eq $::argv0} {
    if {![llength $argv]} { ::accu::die "usage: faults.tcl <[join [::lay::fault::names] |] ...|all>" }
    set todo [expr {$argv eq "all" ? [::lay::fault::names] : $argv}]
    if {![llength $todo]} { ::accu::die "no layout fault patches (tests/faults/layout_*.patch)" }
    set bad 0
    foreach f $todo {
        if {[catch {::lay::fault::check $f} r]} {
            puts "FAIL  fault $f: $r"; incr bad
        } else {
            lassign $r ok why expect
            if {$expect eq "passes"} {
                puts "[expr {$ok ? "PASS" : "FAIL"}]  fault $f passes: $why"
            } elseif {$ok} {
                puts "PASS  fault $f caught: $why"
            } else {
                puts "FAIL  fault $f not caught: $why"
            }
            if {!$ok} { incr bad }
        }
    }
    exit [expr {$bad ? 1 : 0}]
}
