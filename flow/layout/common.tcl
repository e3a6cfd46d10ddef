# common.tcl: the layout sign-off flow of accu-tick (namespace ::lay), driven by tclsh.
# Every step works on a run folder build/layout/<leaf>/ (or a fault's copy): the leaf's
# .mag and its subcells' .mag are copied there first, so nothing is ever written next to
# the committed sources except by gen (which regenerates the committed .mag on purpose).
namespace eval ::lay {}
source [file join [file dirname [info script]] .. lib common.tcl]
source [file join [file dirname [info script]] leaves.tcl]
source [file join [file dirname [info script]] digest.tcl]

set ::lay::dir      [file normalize [file dirname [info script]]]
set ::lay::magicrc  [file join $::accu::pdk_root $::accu::pdk libs.tech magic $::accu::pdk.magicrc]
set ::lay::netgen_setup [file join $::accu::pdk_root $::accu::pdk libs.tech netgen ${::accu::pdk}_setup.tcl]
set ::lay::kdeck    [file join $::accu::pdk_root $::accu::pdk libs.tech klayout drc ${::accu::pdk}_mr.drc]

# utf8_locale: the kit's KLayout deck holds UTF-8 text, which KLayout's Ruby rejects ("invalid
# multibyte char (US-ASCII)") when the environment names no UTF-8 locale (LANG unset, as in a
# bare `env -i` run): give the tools C.UTF-8 then
proc ::lay::utf8_locale {} {
    foreach v {LC_ALL LC_CTYPE LANG} {
        if {[info exists ::env($v)] && $::env($v) ne ""} {
            if {[regexp -nocase {utf-?8} $::env($v)]} { return }
            break
        }
    }
    set ::env(LC_ALL) C.UTF-8
}
::lay::utf8_locale

# loadcheck: Magic snippet run after `load`: fail unless the cell came from its file and
# has paint (a missing file silently makes an empty new cell; magic() also rejects a log
# saying the cell "couldn't be read")
set ::lay::loadcheck {
            select top cell
            expand
            set bb [box values]
            if {[lindex $bb 2] <= [lindex $bb 0] || [lindex $bb 3] <= [lindex $bb 1]} { error "empty cell" }
}

# names: the leaves in build order
proc ::lay::names {} { return [dict keys $::lay::leaves] }

# get: one field of a leaf's entry (paths made absolute)
proc ::lay::get {leaf key} {
    if {![dict exists $::lay::leaves $leaf]} { error "unknown leaf '$leaf' (known: [names])" }
    set v [dict get $::lay::leaves $leaf $key]
    if {$key in {mag script netlist}} { return [file join $::accu::root $v] }
    if {$key eq "refs"} { return [lmap f $v {file join $::accu::root $f}] }
    return $v
}

# rundir: the build folder of a leaf (or of a named variant such as a fault)
proc ::lay::rundir {leaf {variant ""}} {
    set d [file join $::accu::build layout $leaf]
    if {$variant ne ""} { set d [file join $::accu::build layout faults $variant] }
    return $d
}

# allsubs: the subcells of a leaf, recursively
proc ::lay::allsubs {leaf} {
    set out {}
    foreach s [get $leaf subs] { lappend out {*}[allsubs $s] $s }
    return [lsort -unique $out]
}

# stage: copy a leaf's .mag (or the given one) and its subcells' .mag into dir
proc ::lay::stage {leaf dir {mag ""}} {
    file mkdir $dir
    if {$mag eq ""} { set mag [get $leaf mag] }
    if {![file exists $mag]} { error "no layout $mag (run: make mag-$leaf)" }
    if {[file normalize $mag] ne [file normalize [file join $dir $leaf.mag]]} {
        file copy -force $mag [file join $dir $leaf.mag]
    }
    foreach s [allsubs $leaf] { file copy -force [get $s mag] [file join $dir $s.mag] }
    # the staged copies read their subcells from the run folder: drop use-line paths
    foreach m [glob -directory $dir *.mag] {
        set t [::accu::slurp $m]
        regsub -all -line {^(use \S+\s+\S+)\s+\S+\s*$} $t {\1} t2
        if {$t2 ne $t} { ::accu::spit $m $t2 }
    }
}

# magic: run a Tcl script text in batch Magic in dir; returns the log text
proc ::lay::magic {dir name text} {
    set tcl [file join $dir $name.tcl]
    ::accu::spit $tcl "$text\nquit -noprompt\n"
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    catch {exec magic -dnull -noconsole -rcfile $::lay::magicrc $tcl < /dev/null > $log 2>@1 } msg
    cd $here
    # Magic exits 0 on failure: the caller reads the log
    if {![file exists $log]} { error "magic did not run: $msg" }
    set t [::accu::slurp $log]
    if {[string match "*couldn't be read*" $t]} { error "magic could not read a cell (see $log)" }
    return $t
}

# gen: regenerate the committed .mag of a leaf from its layout script
proc ::lay::gen {leaf} {
    set dir [file join $::accu::build layout gen $leaf]
    file mkdir $dir
    set txt "set ::leaf $leaf\n"
    append txt "if {\[catch {source [file join $::lay::dir lk.tcl]; source [get $leaf script]} e\]} { puts \"GENERROR \$e \$::errorInfo\" } else { puts GENDONE }\n"
    set log [magic $dir gen $txt]
    if {![string match *GENDONE* $log] || [string match *GENERROR* $log]} {
        error "generating $leaf failed:\n$log"
    }
    if {![file exists [get $leaf mag]]} { error "generating $leaf wrote no [get $leaf mag]" }
    return [get $leaf mag]
}

# drc_text: the Magic snippet of a full DRC of the loaded leaf (prints DRCCOUNT, DRCWHY
# lines, writes <leaf>.gds, DRCDONE)
proc ::lay::drc_text {leaf} {
    return [string map [list @CHECK@ $::lay::loadcheck @LEAF@ $leaf] {
        if {[catch {
            load @LEAF@
            @CHECK@
            drc style drc(full)
            drc on
            drc check
            drc catchup
            set n [drc list count total]
            puts "DRCCOUNT $n"
            foreach {why boxes} [drc listall why] { puts "DRCWHY [llength $boxes] $why" }
            gds write @LEAF@.gds
            puts DRCDONE
        } e]} { puts "DRCERROR $e" }
    }]
}

# drc_result: {count why} from a log holding drc_text's output
proc ::lay::drc_result {leaf dir log logname} {
    if {![regexp {DRCCOUNT (\d+)} $log -> n] || ![string match *DRCDONE* $log]} {
        error "magic DRC of $leaf did not complete (see $dir/$logname)"
    }
    set why {}
    foreach line [split $log \n] { if {[string match DRCWHY* $line]} { lappend why [string range $line 7 end] } }
    return [list $n $why]
}

# drc_clean: the sign-off's DRC verdict on an error count (Magic's or KLayout's): clean only at 0
proc ::lay::drc_clean {n} { expr {[string is integer -strict $n] && $n == 0} }

# drc_verdict: the combined DRC verdict of a leaf on its two counts (Magic full deck, KLayout
# deck): clean only when both are. Each deck sees rules the other lacks (Magic: the tap and
# latch-up rules; KLayout: the off-grid and angle rules), so neither count stands for both.
proc ::lay::drc_verdict {nmagic nklayout} { expr {[drc_clean $nmagic] && [drc_clean $nklayout]} }

# drc: Magic full DRC of the staged leaf in dir; writes dir/<leaf>.gds. Returns {count why}
proc ::lay::drc {leaf dir} {
    set log [magic $dir drc [drc_text $leaf]]
    return [drc_result $leaf $dir $log drc.log]
}

# ext_text: the Magic snippet extracting the loaded leaf: <leaf>.lvs.spice (LVS),
# <leaf>.c.spice (C, cthresh 0) and, when rc, <leaf>.rc.spice (flattened, extresist R + C)
proc ::lay::ext_text {leaf rc} {
    return [string map [list @CHECK@ $::lay::loadcheck @LEAF@ $leaf @RC@ $rc] {
        if {[catch {
            drc off
            load @LEAF@
            @CHECK@
            extract all
            ext2spice lvs
            ext2spice -o @LEAF@.lvs.spice
            ext2spice cthresh 0
            ext2spice -o @LEAF@.c.spice
            puts EXTDONE
            if {@RC@} {
                flatten @LEAF@_flat
                load @LEAF@_flat
                extract do resistance
                extract all
                ext2sim labels on
                ext2sim
                extresist tolerance 10
                extresist all
                ext2spice lvs
                ext2spice cthresh 0
                ext2spice extresist on
                ext2spice -o @LEAF@.rc.spice
                puts RCDONE
            }
        } e]} { puts "EXTERROR $e" }
    }]
}

# ext_result: the netlists written, from a log holding ext_text's output
proc ::lay::ext_result {leaf dir rc log logname} {
    # the digest (flow/layout/digest.tcl) is written only for a complete extraction
    file delete -force [digest_path $leaf $dir]
    if {[string match *EXTERROR* $log] || ![string match *EXTDONE* $log]} {
        error "extraction of $leaf failed (see $dir/$logname)"
    }
    set out [list [file join $dir $leaf.lvs.spice] [file join $dir $leaf.c.spice]]
    if {$rc} {
        if {![string match *RCDONE* $log]} { error "R+C extraction of $leaf failed (see $dir/$logname)" }
        lappend out [file join $dir $leaf.rc.spice]
    }
    foreach f $out { if {![file exists $f] || [file size $f] == 0} { error "extraction wrote no $f" } }
    digest_write $leaf $dir $rc
    return $out
}

# ext: extract the staged leaf in dir: <leaf>.lvs.spice (LVS), <leaf>.c.spice (C, cthresh 0),
# <leaf>.rc.spice (flattened, extresist R + C). Returns the list of netlists written.
proc ::lay::ext {leaf dir {rc 1}} {
    set log [magic $dir ext [ext_text $leaf $rc]]
    return [ext_result $leaf $dir $rc $log ext.log]
}

# drc_ext: drc and ext of the staged leaf in ONE Magic session (log dir/drcext.log; the DRC
# runs on the cell as read from its file, before extraction). Returns
# {{count why} netlists}; a failing half is an error text in its place: {ERROR msg}.
proc ::lay::drc_ext {leaf dir {rc 1}} {
    set log [magic $dir drcext "[drc_text $leaf]\n[ext_text $leaf $rc]"]
    if {[catch {drc_result $leaf $dir $log drcext.log} d]} { set d [list ERROR $d] }
    if {[catch {ext_result $leaf $dir $rc $log drcext.log} e]} { set e [list ERROR $e] }
    return [list $d $e]
}

# ref: the LVS reference netlist of a leaf (its refs concatenated) written into dir
proc ::lay::ref {leaf dir} {
    set t ""
    foreach f [get $leaf refs] { append t "* ---- [file tail $f]\n" [::accu::slurp $f] "\n" }
    set p [file join $dir $leaf.ref.spice]
    ::accu::spit $p $t
    return $p
}

# lvs: netgen LVS of dir/<leaf>.lvs.spice against the leaf's subckt; returns {ok why report}.
# The verdict (lvs_verdict) reads netgen's report AND the port order: netgen matches pins by
# name, so a subckt whose ports are listed in another order would pass it alone.
proc ::lay::lvs {leaf dir} {
    set lay [file join $dir $leaf.lvs.spice]
    if {![file exists $lay]} { error "no extracted netlist $lay" }
    set ref [ref $leaf $dir]
    set rep [file join $dir $leaf.lvs.txt]
    file delete -force $rep
    set sub [get $leaf subckt]
    catch {exec netgen -batch lvs "$lay $leaf" "$ref $sub" $::lay::netgen_setup $rep -json \
               < /dev/null > [file join $dir netgen.log] 2>@1} msg
    if {![file exists $rep]} { return [list 0 "netgen wrote no report ($msg)" ""] }
    lassign [lvs_verdict [::accu::slurp $rep] $lay $leaf $ref $sub] ok why
    return [list $ok $why $rep]
}

# lvs_verdict: {ok why} of an LVS run: netgen's report text (parse_lvs) and the port order of
# subckt leaf in the extracted netlist lay against subckt sub of the reference netlist ref
# (ports_in_order); every failing term named
proc ::lay::lvs_verdict {text lay leaf ref sub} {
    lassign [parse_lvs $text] ok why
    set bad [expr {$ok ? {} : [list $why]}]
    if {[catch {ports_in_order $lay $leaf $ref $sub} r]} {
        lappend bad "port order not checked: $r"
    } elseif {![lindex $r 0]} {
        lappend bad [lindex $r 1]
    }
    return [list [expr {[llength $bad] == 0}] [join $bad {; }]]
}

# lvs_line_term: the term of the LVS verdict a line of netgen's report trips ("" for none);
# pintable: the line is a row of a "Subcircuit pins:" table (a **Mismatch** there is a pin's)
proc ::lay::lvs_line_term {line pintable} {
    foreach {term pats} {
        property {{property error} {no matching property} {property type mismatch}}
        pins     {{failed pin matching} {no matching pin} {pin mismatch} {pin count mismatch} {port errors}}
        unique   {{match(es)? with \d+ symmetr} {locally but not globally} {circuits match with}}
        nomatch  {{do not match} {not equivalent} {failed matching} {failed to match}
                  {no matching (instance|net|element)} {mismatch}}
    } {
        foreach p $pats {
            if {[regexp -nocase $p $line]} {
                if {$term eq "nomatch" && $p eq "mismatch" && $pintable} { return pins }
                return $term
            }
        }
    }
    return ""
}

# parse_lvs: {ok why} of netgen's LVS report. PASS only when no line trips a term and the
# report ends in "Final result: Circuits match uniquely.". Each failing term is named once:
#   property errors        a property error (W, L outside the kit's tolerance) anywhere
#   pin mismatch           a pin of the cell unmatched (a pin table's **Mismatch**, "failed
#                          pin matching", "no matching pin", port errors)
#   netlists do not match  a cell's devices or nets differ ("do not match", a device or net
#                          count **Mismatch**, a subcell that failed matching)
#   no unique match        a match with symmetries, "locally but not globally", or no cell
#                          that matched uniquely
#   no final result line   the report has no "Final result:" line (cut short)
# a final result other than "Circuits match uniquely." that none of these explains is named too
proc ::lay::parse_lvs {text} {
    array set why {
        property "property errors" pins "pin mismatch" nomatch "netlists do not match"
        unique "no unique match"
    }
    set terms {}
    set pintable 0
    set final ""
    set unique 0
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[string match "Subcircuit pins:*" $l]} { set pintable 1 } elseif {[regexp {^-+$} $l]} { set pintable 0 }
        if {[regexp {^Final result:\s*(.*)$} $l -> f]} { set final [list [string trim $f]] }
        if {[regexp -nocase {^Netlists match uniquely} $l]} { incr unique }
        set t [lvs_line_term $l $pintable]
        if {$t ne ""} { lappend terms $t }
    }
    if {!$unique} { lappend terms unique }
    set bad [lmap t [lsort -unique $terms] {set why($t)}]
    if {![llength $final]} {
        lappend bad "no 'Final result:' line (report cut short)"
    } else {
        set f [lindex $final 0]
        if {$f ne "Circuits match uniquely." && [lvs_line_term $f 0] eq ""} {
            lappend bad "final result '$f', not 'Circuits match uniquely.'"
        }
    }
    return [list [expr {[llength $bad] == 0}] [join $bad {; }]]
}

# kgroups: the rule groups of the kit's KLayout deck that every KLayout run of the sign-off
# switches on (-rd <group>=1; the deck checks nothing of a group left off and still reports
# 0). One list for the stand-alone run (::lay::klayout) and the batch (::lay::klayout_batch):
# the planted faults (flow/layout/faults.tcl) run through the batch, each group's fault fails
# when its group is off.
set ::lay::kgroups {feol beol offgrid}

# kflags: the deck's -rd arguments of kgroups
proc ::lay::kflags {} {
    set a {}
    foreach g $::lay::kgroups { lappend a -rd $g=1 }
    return $a
}

# klayout: KLayout DRC (kit deck, the kgroups) of dir/<leaf>.gds; returns {count categories}
proc ::lay::klayout {leaf dir} {
    set gds [file join $dir $leaf.gds]
    if {![file exists $gds]} { error "no GDS $gds (run the Magic DRC first)" }
    set db [file join $dir $leaf.lyrdb]
    file delete -force $db
    catch {exec klayout -b -r $::lay::kdeck -rd input=$gds -rd top_cell=$leaf -rd report=$db \
               {*}[kflags] -rd thr=2 \
               < /dev/null > [file join $dir klayout.log] 2>@1} msg
    if {![file exists $db]} { error "KLayout wrote no report ($msg)" }
    return [klayout_count $db]
}

# klayout_batch: the kit deck (the kgroups) on several leaves in one run
# (flow/layout/klayout_batch.rb: each leaf flattened into its own cell of one layout,
# 30 um apart, markers given back to their leaves). jobs: list of {leaf gds}; out: the
# folder for the merged GDS, its report and the log. Returns a dict leaf -> {OK count
# categories} or {ERROR message}.
proc ::lay::klayout_batch {jobs out} {
    file mkdir $out
    set res [dict create]
    set run {}
    foreach j $jobs {
        lassign $j leaf gds
        if {![file exists $gds]} {
            dict set res $leaf [list ERROR "no GDS $gds (run the Magic DRC first)"]
        } else {
            lappend run $j
        }
    }
    if {![llength $run]} { return $res }
    set jf [file join $out kbatch.jobs]
    set log [file join $out kbatch.log]
    set db [file join $out kbatch.lyrdb]
    file delete -force $db
    ::accu::spit $jf [join [lmap j $run {lassign $j leaf gds; list $gds $leaf}] \n]\n
    catch {exec klayout -b -r [file join $::lay::dir klayout_batch.rb] -rd deck=$::lay::kdeck \
               -rd jobs=$jf -rd merged=[file join $out kbatch.gds] -rd report=$db \
               {*}[kflags] -rd thr=1 \
               < /dev/null > $log 2>@1} msg
    set text [expr {[file exists $log] ? [::accu::slurp $log] : ""}]
    return [dict merge $res [klayout_batch_parse $run $text $msg $log]]
}

# klayout_batch_parse: leaf -> {OK count categories} | {ERROR why} of run's {leaf gds} jobs, from klayout_batch.rb's log
proc ::lay::klayout_batch_parse {run text msg log} {
    set res [dict create]
    set done [regexp -line {^KLBATCH DONE$} $text]
    foreach j $run {
        lassign $j leaf gds
        if {[regexp -line "^KLBATCH ERROR $leaf (.*)\$" $text -> m]} {
            dict set res $leaf [list ERROR "KLayout DRC failed: $m (see $log)"]
        } elseif {$done && [regexp -line "^KLBATCH COUNT $leaf (\\d+) ?(.*)\$" $text -> n cats]} {
            set c [dict create]
            foreach kv $cats { lassign [split $kv =] k v; dict set c $k $v }
            dict set res $leaf [list OK $n $c]
        } else {
            dict set res $leaf [list ERROR "KLayout DRC did not complete ($msg; see $log)"]
        }
    }
    return $res
}

# klayout_count: {count categories} of the items in a .lyrdb; an error unless the file is a
# whole report database (<report-database> ... </report-database>, one <items> section, and
# every <item> in it closed and parsed with its category): a cut, empty or garbage file is
# not a clean report
proc ::lay::klayout_count {db} {
    if {![file exists $db]} { error "KLayout report $db missing" }
    set t [string trim [::accu::slurp $db]]
    regsub {^<\?xml[^>]*\?>\s*} $t "" body
    if {![regexp {^<report-database>(.*)</report-database>$} $body -> inner]} {
        error "KLayout report $db is not a whole report database (<report-database> ... </report-database>)"
    }
    if {[regexp -all {<report-database>|</report-database>} $inner]} { error "KLayout report $db nests a report database" }
    set nsec [regexp -all {<items>|<items/>} $inner]
    if {$nsec != 1 || [regexp -all {</items>} $inner] != [regexp -all {<items>} $inner]} {
        error "KLayout report $db has [expr {$nsec ? "$nsec item sections" : "no <items> section"}]"
    }
    set items ""
    regexp {<items>(.*)</items>} $inner -> items
    set n [regexp -all {<item>} $items]
    set closed [regexp -all {</item>} $items]
    set cats {}
    set parsed 0
    foreach {m c} [regexp -all -inline {<item>\s*<tags[^>]*>(?:[^<]*</tags>)?\s*<category>'?([^<']*)'?</category>(?:(?!</?item>).)*</item>} $items] {
        dict incr cats $c
        incr parsed
    }
    # nothing but whole items between <items> and </items>
    set rest [string trim [regsub -all {<item>(?:(?!</?item>).)*</item>} $items ""]]
    if {$n != $closed || $parsed != $n || $rest ne ""} {
        error "KLayout report $db: $n <item>, $closed </item>, $parsed items with a category[expr {$rest ne "" ? ", text outside items: '[string range $rest 0 40]'" : ""}]"
    }
    if {[regexp -all {<item>} $inner] != $n} { error "KLayout report $db has <item> outside its <items> section" }
    return [list $n $cats]
}

# subckt_ports: the port list of subckt name in a SPICE file (continuation lines joined,
# lower case, parameters dropped); an error when the file holds no such subckt
proc ::lay::subckt_ports {file name} {
    set t [string map [list "\n+" " "] [::accu::slurp $file]]
    foreach line [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+([string map {. \\.} $name])(\\s+.*)?$" [string trim $line] -> - rest]} {
            return [lmap w $rest {expr {[string match *=* $w] ? [continue] : [string tolower $w]}}]
        }
    }
    error "no subckt $name in $file"
}

# ports_in_order: {ok why}: does subckt leaf of the extracted netlist lay have the ports of
# subckt sub of the reference netlist ref, in the same order
proc ::lay::ports_in_order {lay leaf ref sub} {
    set l [subckt_ports $lay $leaf]
    set r [subckt_ports $ref $sub]
    if {$l eq $r} { return [list 1 "ports in order ($l)"] }
    return [list 0 "port order: layout ($l) vs netlist ($r)"]
}

# port_order: {ok why} whether the extracted subckt in dir has the reference's ports in its
# order (the reference written by ref; the same test as lvs_verdict's)
proc ::lay::port_order {leaf dir} {
    return [ports_in_order [file join $dir $leaf.lvs.spice] $leaf [ref $leaf $dir] [get $leaf subckt]]
}

# tile_rows: the leaves of the tiling check: a row abutted left to right, and a second row
# flipped about the shared vdd rail (every leaf at least once)
set ::lay::tile_rows {
    {ring_cell inv nand2 tgate nor2 nor3 nor4 ring_cell vcdl_cell vcdl_slice dll_bias dll_ro_inv
     dll_dly dll_trim_inv nand2s nor2s aoi22 inv_d res_path res_sel}
    {inv_x4 fine_latch inv_x16 phase_flop cnt_flop inv_x64 dll_pd start_conv fine_enc res_qlat
     res_latch res_rtree res_tree}
}

# tile_drc: Magic full DRC of leaves abutted in a row and a second row flipped about the
# shared vdd rail (rows: lists of leaf names); returns {count why}
proc ::lay::tile_drc {row1 row2} {
    set dir [file join $::accu::build layout tile]
    file delete -force $dir
    foreach leaf [lsort -unique [concat $row1 $row2]] { stage $leaf $dir }
    set txt [string map [list @ROW1@ $row1 @ROW2@ $row2] {
        if {[catch {
            drc off
            load tile -silent
            # (box values are internal units: the "i" suffix gives them back as such)
            set x 0; set H 0
            foreach c {@ROW1@} {
                box ${x}i 0i ${x}i 0i
                getcell $c
                set bb [box values]
                puts "TILECELL $c $bb"
                set x [lindex $bb 2]; set H [lindex $bb 3]
            }
            set x 0
            foreach c {@ROW2@} {
                box ${x}i ${H}i ${x}i ${H}i
                getcell $c v
                set bb [box values]
                puts "TILECELL $c $bb"
                set x [lindex $bb 2]
            }
            select top cell
            expand
            drc style drc(full)
            drc on
            drc check
            drc catchup
            puts "DRCCOUNT [drc list count total]"
            foreach {why boxes} [drc listall why] { puts "DRCWHY [llength $boxes] $why" }
            puts DRCDONE
        } e]} { puts "DRCERROR $e" }
    }]
    set log [magic $dir tile $txt]
    if {![regexp {DRCCOUNT (\d+)} $log -> n] || ![string match *DRCDONE* $log]} {
        error "tiling DRC did not complete (see $dir/tile.log)"
    }
    set why {}
    foreach line [split $log \n] { if {[string match DRCWHY* $line]} { lappend why [string range $line 7 end] } }
    return [list $n $why]
}
