#!/usr/bin/env tclsh
# faults.tcl: planted layout faults. Each is a patch tests/faults/layout_<name>.patch (unified
# diff, a/ b/ paths) of one file of a leaf, applied with `patch -p1 --fuzz=0` to a COPY in
# build/layout/faults/<name>/ (never to the committed source), then held to the check its
# header names. A patch that does not apply exactly is an error ("could not plant"), never a
# pass or a miss. The file patched is one of
#   <leaf>.mag          the leaf's Magic layout, as staged (::lay::stage)
#   <leaf>.gds.txt      the leaf's GDS as KLayout's GDS2 text ("GDS2Text"; KLayout reads a
#                       file by its content, not its suffix), made here from the GDS that the
#                       Magic DRC of the unplanted leaf writes: for what a .mag cannot hold
#                       (Magic keeps every coordinate on the kit's 0.005 um grid). Its hunks
#                       keep to lines that do not move with the layout (the first line,
#                       HEADER; the last ENDEL before the top cell's ENDSTR).
# A patch's first lines:
#   # Deliberate test bug: applied by flow/layout/faults.tcl to a copy, never part of the product.
#   # what: <the change>
#   # caught by: <the check that must catch it, in words>
#   # check: <what this script runs and requires>, one of
#       lvs property        LVS fails with a property error (.mag only)
#       lvs fail            LVS fails (.mag only)
#       drc magic=M klayout=K ?batch=leaf,leaf?
#                           Magic full DRC and the KLayout deck as the leaf checks run it
#                           (::lay::klayout_batch, the kgroups on). M: clean (count 0), any, or a
#                           glob every Magic reason must match (count > 0). K: clean (0 items) or
#                           globs g1,g2,...: each matched by a KLayout category, and every
#                           category matching one of them (items > 0). The combined
#                           verdict (::lay::drc_verdict) must fail when M or K is to fail, and
#                           pass when both are clean. batch: the leaf goes into the KLayout run
#                           between these leaves, which must come back clean (the markers given
#                           to the planted leaf only). For a .gds.txt fault Magic checks the
#                           unplanted .mag and KLayout the planted text.
# A case that must pass (the same shape exactly at the rule) says so on its first line; its
# check asks for clean decks. The patch also puts the header into the planted copy: in a .mag
# as string properties (deliberate_test, deliberate_test_what, deliberate_test_caught_by in
# `<< properties >>`, which Magic reads and writes back unchanged), in a .gds.txt as its first
# lines, comments that KLayout's reader skips; a planted copy without them is an error.
# Usage: tclsh flow/layout/faults.tcl <name ...|all>   one line per fault: "PASS  fault <f> caught: why" /
# "FAIL  fault <f> not caught: why" (a case that must pass: "PASS  fault <f> passes: ..." /
# "FAIL  fault <f> passes: ..."); a fault that cannot run fails ("FAIL  fault <f>: why");
# exit 1 on any failure.
source [file join [file dirname [info script]] common.tcl]

namespace eval ::lay::fault {
    variable dir [file join $::accu::root tests faults]
    # work: the folder of the planted copies (<work>/<name>/); empty: build/layout/faults
    variable work ""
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
    set files {}
    foreach {- p} [regexp -all -inline -line {^\+\+\+ b/(\S+)} [join $lines \n]] { lappend files $p }
    set files [lsort -unique $files]
    if {[llength $files] != 1} { error "$f: patches [llength $files] files ($files), not one" }
    set p [lindex $files 0]
    if {[regexp {^([^/]+)\.mag$} $p -> leaf]} {
        dict set d kind mag
    } elseif {[regexp {^([^/]+)\.gds\.txt$} $p -> leaf]} {
        dict set d kind gdstxt
    } else {
        error "$f: patches $p, not a leaf's <leaf>.mag or <leaf>.gds.txt"
    }
    dict set d leaf $leaf
    dict set d file $p
    return $d
}

# gds_text: write a GDS file as KLayout's GDS2 text (same version of KLayout as the checks);
# an error unless the text was written and opens with its HEADER record
proc ::lay::fault::gds_text {gds txt} {
    if {![file exists $gds]} { error "no GDS $gds to write as text" }
    set rb [file rootname $txt].rb
    ::accu::spit $rb {
ly = RBA::Layout.new
ly.read($in)
opt = RBA::SaveLayoutOptions.new
opt.format = "GDS2Text"
ly.write($out, opt)
STDOUT.puts "GDSTEXTDONE"
}
    file delete -force $txt
    set rc [catch {exec klayout -b -r $rb -rd in=$gds -rd out=$txt < /dev/null 2>@1} msg]
    if {$rc || ![string match *GDSTEXTDONE* $msg] || ![file exists $txt]} {
        error "KLayout did not write $gds as GDS2 text: [string range $msg end-300 end]"
    }
    if {![string match "HEADER *" [::accu::slurp $txt]]} { error "$txt does not open with a GDS2 text HEADER record" }
}

# plant: stage the leaf into build/layout/faults/<name>/ and apply the patch there (for a
# .gds.txt fault: after the Magic DRC of the unplanted leaf has written its GDS and that GDS is
# written as text); checks that the planted copy carries the header. Returns a dict: dir, kgds
# (the file KLayout checks), and for a .gds.txt fault magic (the Magic DRC {count why}).
# Every error says "could not plant".
proc ::lay::fault::plant {name h} {
    set leaf [dict get $h leaf]
    variable work
    set dir [expr {$work eq "" ? [::lay::rundir $leaf $name] : [file join $work $name]}]
    file delete -force $dir
    set out [dict create dir $dir kgds [file join $dir $leaf.gds]]
    if {[catch {
        ::lay::stage $leaf $dir
        if {[dict get $h kind] eq "gdstxt"} {
            dict set out magic [::lay::drc $leaf $dir]
            gds_text [file join $dir $leaf.gds] [file join $dir $leaf.gds.txt]
        }
        set pf [file join $dir [dict get $h file]]
        set before [::accu::slurp $pf]
        if {[catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $dir -i [file_of $name] 2>@1} msg]} {
            error "patch layout_$name.patch did not apply to [dict get $h file]: [string map {\n {; }} [string trim $msg]]"
        }
        set t [::accu::slurp $pf]
        if {$t eq $before} { error "patch layout_$name.patch left [dict get $h file] unchanged" }
        set first [dict get $h first]
        if {[dict get $h kind] eq "mag"} {
            if {[string first "string deliberate_test $first" $t] < 0} {
                error "the planted $leaf.mag does not carry the header (string deliberate_test property)"
            }
        } else {
            if {[string first "# $first\n# what: [dict get $h what]\n# caught by: [dict get $h caught]\n" $t] != 0} {
                error "the planted $leaf.gds.txt does not open with the header (# lines)"
            }
            dict set out kgds $pf
        }
    } e]} {
        error "could not plant: $e"
    }
    return $out
}

# drc_check: the drc check of a planted copy (opts: magic=, klayout=, batch=); returns {ok why}
# (kgds: the file KLayout checks for the leaf, default dir/<leaf>.gds; magic: the Magic DRC
# result {count why} when it has run already)
proc ::lay::fault::drc_check {leaf dir opts {kgds ""} {magic ""}} {
    set o [dict create magic clean klayout clean batch ""]
    foreach kv $opts {
        if {![regexp {^(magic|klayout|batch)=(.+)$} $kv -> k v]} { error "unknown drc check word '$kv'" }
        dict set o $k $v
    }
    set wm [dict get $o magic]; set wk [dict get $o klayout]
    if {$wk eq "any"} { error "klayout=any: the KLayout deck must be held to clean or to a rule" }
    # Magic full DRC of the planted leaf (writes its GDS), and the GDS of the batch's others
    if {$kgds eq ""} { set kgds [file join $dir $leaf.gds] }
    if {$magic eq ""} { set magic [::lay::drc $leaf $dir] }
    lassign $magic nm why
    set others [split [dict get $o batch] ,]
    set jobs {}
    set k 0
    foreach b $others {
        set bd [file join $dir batch $b]
        ::lay::stage $b $bd
        ::lay::drc $b $bd
        lappend jobs [list $b [file join $bd $b.gds]]
        if {[incr k] == 1} { lappend jobs [list $leaf $kgds] }
    }
    if {![llength $jobs]} { set jobs [list [list $leaf $kgds]] }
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
    set expect caught
    if {[lindex $chk 0] ni {lvs drc}} { error "unknown check '$chk' in layout_$name.patch" }
    if {[lindex $chk 0] eq "lvs" && [dict get $h kind] ne "mag"} { error "an lvs check needs a .mag fault, not [dict get $h file]" }
    set p [plant $name $h]
    set dir [dict get $p dir]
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
            set magic [expr {[dict exists $p magic] ? [dict get $p magic] : ""}]
            lassign [drc_check $leaf $dir [lrange $chk 1 end] [dict get $p kgds] $magic] ok why
            return [list $ok $why $expect]
        }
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
