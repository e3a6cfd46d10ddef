#!/usr/bin/env tclsh
# limits.tcl: every limit of spec/spec.tsv held to its source, docs/hand_analysis.md.
#   - the document's limits table (<!-- limits:begin/end -->: id, limit as spec.tsv writes it,
#     unit, section) has exactly one entry per spec row, with the same operator, value(s) and
#     unit; every entry names a spec row;
#   - each entry's limit is written in its section's prose ('<= 9.4', '60..150'; '= 16' for
#     '== 16'), and a spec reason naming a section (hand_analysis.md#N-...) names the entry's;
#   - generated cases per row, on in-memory copies, through the same proc (::limits::check):
#     every eased limit (< 0.8 -> < 0.81 or <= 0.8, >= 1 -> >= 0.99, a range widened at either
#     end, == 16 -> == 15 or == 17) and every tightened one is rejected (a limit never changes),
#     so are another unit, a missing, doubled or strange entry, and a section whose prose lacks
#     the limit.
# No tool runs; reads the two files only. One line per check, "PASS  <name>" or
# "FAIL  <name>: <why>"; last line 'N passed, N failed'; exit 1 on a failure.
#   tclsh tests/limits.tcl
source [file join [file dirname [info script]] .. flow lib spec.tcl]
source [file join $::accu::root tests harness.tcl]
namespace eval ::limits {}

# doc_limits: {entries errors} of the limits table of a document text; each entry a dict
# id limit unit section line (line: the row's number within the table)
proc ::limits::doc_limits {doc} {
    if {![regexp {<!-- limits:begin -->\n(.*?)<!-- limits:end -->} $doc -> block]} {
        return [list {} [list "docs/hand_analysis.md has no <!-- limits:begin/end --> table"]]
    }
    set out {}; set errs {}; set n 0
    foreach line [split $block \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set f [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
        if {[string index [string trim $line] 0] ne "|" || [llength $f] != 4} {
            lappend errs "limits table line $n: not a row of 4 columns: '$line'"; continue
        }
        lassign $f id lim unit sec
        if {$id eq "id" || [string match ---* $id]} continue
        if {![string is integer -strict $sec]} { lappend errs "limits table line $n ($id): section '$sec' is not a number"; continue }
        lappend out [dict create id $id limit $lim unit $unit section $sec line $n]
    }
    if {![llength $out] && ![llength $errs]} { lappend errs "the limits table has no entry" }
    return [list $out $errs]
}

# doc_sections: dict N -> prose of the document's '## N. ...' sections (to the next '## ')
proc ::limits::doc_sections {doc} {
    set secs [dict create]
    set cur ""
    foreach line [split $doc \n] {
        if {[regexp {^## (\d+)\.} $line -> n]} { set cur $n; dict set secs $n ""; continue }
        if {[string match "## *" $line]} { set cur ""; continue }
        if {$cur ne ""} { dict append secs $cur "$line\n" }
    }
    return $secs
}

# prose_says: the places in a prose text where a parsed limit is written: 'lo..hi' for a
# range, '<op> v' for the others ('= v' or '== v' for ==), values compared as numbers
proc ::limits::prose_says {prose lim} {
    lassign $lim op a b
    set hits {}
    set num {[0-9]+(?:\.[0-9]+)?}
    if {$op eq "range"} {
        foreach {m lo hi} [regexp -all -inline "($num)\\.\\.($num)" $prose] {
            if {$lo == $a && $hi == $b} { lappend hits $m }
        }
        return $hits
    }
    foreach {m o v} [regexp -all -inline "(<=|>=|==|<|>|=)\\s*($num)(?!\[0-9\]|\\.\[0-9\])" $prose] {
        if {$o eq "=" } { set o == }
        if {$o eq $op && $v == $a} { lappend hits $m }
    }
    return $hits
}

# same_limit: do two limit texts say the same (operator and values, as numbers)
proc ::limits::same_limit {x y} {
    if {[catch {::accu::parse_limit $x} px] || [catch {::accu::parse_limit $y} py]} { return 0 }
    if {[lindex $px 0] ne [lindex $py 0] || [llength $px] != [llength $py]} { return 0 }
    foreach u [lrange $px 1 end] v [lrange $py 1 end] { if {$u != $v} { return 0 } }
    return 1
}

# check: errors "<id>: why" of spec rows against the document's entries and sections
proc ::limits::check {rows entries sections} {
    set errs {}
    set ids [lmap r $rows {dict get $r id}]
    foreach r $rows {
        set id [dict get $r id]
        set mine [lmap e $entries {expr {[dict get $e id] eq $id ? $e : [continue]}}]
        if {[llength $mine] != 1} {
            lappend errs "$id: [llength $mine] entries in the limits table of docs/hand_analysis.md (one expected)"; continue
        }
        set e [lindex $mine 0]
        if {![same_limit [dict get $r project_limit] [dict get $e limit]]} {
            lappend errs "$id: spec.tsv '[dict get $r project_limit]' is not the document's '[dict get $e limit]' (sec. [dict get $e section])"
        }
        if {[dict get $r unit] ne [dict get $e unit]} {
            lappend errs "$id: spec.tsv unit '[dict get $r unit]' is not the document's '[dict get $e unit]'"
        }
        if {[regexp {hand_analysis\.md#(\d+)-} [dict get $r reason] -> n] && $n != [dict get $e section]} {
            lappend errs "$id: spec.tsv's reason names sec. $n, the limits table sec. [dict get $e section]"
        }
    }
    foreach e $entries {
        set id [dict get $e id]
        if {$id ni $ids} { lappend errs "$id: the limits table's entry names no spec row"; continue }
        if {[catch {::accu::parse_limit [dict get $e limit]} lim]} { lappend errs "$id: the document's limit: $lim"; continue }
        set s [dict get $e section]
        if {![dict exists $sections $s]} { lappend errs "$id: the document has no section $s"; continue }
        if {![llength [prose_says [dict get $sections $s] $lim]]} {
            lappend errs "$id: '[dict get $e limit]' is not written in sec. $s's prose"
        }
    }
    return $errs
}

# of: the errors about one id
proc ::limits::of {errs id} { lsearch -all -inline -glob $errs "$id: *" }

# eased and tightened copies of a limit text: {eased tightened}
proc ::limits::variants {text} {
    lassign [::accu::parse_limit $text] op a b
    set f {x {format %.6g $x}}
    set up [apply $f [expr {$a + 0.01*abs($a)}]]; set dn [apply $f [expr {$a - 0.01*abs($a)}]]
    switch -- $op {
        <   { return [list [list "< $up" "<= $a" "<= $up"] [list "< $dn" "<= $dn"]] }
        <=  { return [list [list "<= $up" "< $up" "<= [apply $f [expr {$a*10}]]"] [list "< $a" "<= $dn"]] }
        >   { return [list [list "> $dn" ">= $a" ">= $dn"] [list "> $up" ">= $up"]] }
        >=  { return [list [list ">= $dn" "> $dn"] [list "> $a" ">= $up"]] }
        ==  { return [list [list "== [expr {$a - 1}]" "== [expr {$a + 1}]" "<= $a" ">= $a" "[expr {$a - 1}]..$a"] {}] }
        range {
            set bu [apply $f [expr {$b + 0.01*abs($b)}]]; set bd [apply $f [expr {$b - 0.01*abs($b)}]]
            return [list [list "$dn..$b" "$a..$bu" "$dn..$bu" "<= $b"] [list "$up..$b" "$a..$bd"]]
        }
    }
}

if {[info script] eq $::argv0} {
    cd $::accu::root
    set docp [file join $::accu::root docs hand_analysis.md]
    set doc [::accu::slurp $docp]
    lassign [::accu::read_spec [file join $::accu::root spec spec.tsv]] rows serrs
    result [expr {![llength $serrs] && [llength $rows]}] "limits: spec.tsv reads ([llength $rows] rows)" [join $serrs {; }]
    lassign [::limits::doc_limits $doc] entries derrs
    result [expr {![llength $derrs]}] "limits: docs/hand_analysis.md's limits table reads ([llength $entries] entries)" [join $derrs {; }]
    set sections [::limits::doc_sections $doc]
    result [expr {[dict size $sections] >= 7}] "limits: docs/hand_analysis.md has its numbered sections ([join [dict keys $sections] ,])" "[dict size $sections] sections"

    # the real files: one line per spec row, one for the entries that name none
    set errs [::limits::check $rows $entries $sections]
    foreach r $rows {
        set id [dict get $r id]
        set e [lsearch -inline -index 1 [lmap x $entries {list $x [dict get $x id]}] $id]
        set sec [expr {$e eq "" ? "-" : [dict get [lindex $e 0] section]}]
        set mine [::limits::of $errs $id]
        result [expr {![llength $mine]}] "limits: $id '[dict get $r project_limit] [dict get $r unit]' is docs/hand_analysis.md's, written in sec. $sec" [join $mine {; }]
    }
    set ids [lmap r $rows {dict get $r id}]
    set stray [lmap x $errs {expr {[lindex [split $x :] 0] in $ids ? [continue] : $x}}]
    result [expr {![llength $stray]}] "limits: every entry of the limits table names a spec row" [join $stray {; }]

    # generated cases, per row, on in-memory copies of spec rows, entries and sections
    foreach r $rows {
        set id [dict get $r id]
        set i [lsearch -exact $ids $id]
        lassign [::limits::variants [dict get $r project_limit]] eased tight
        foreach {kind lims} [list eased $eased tightened $tight] {
            if {![llength $lims]} continue
            set bad {}
            foreach lim $lims {
                if {[catch {::accu::parse_limit $lim}]} { lappend bad "'$lim' does not parse"; continue }
                set e [::limits::of [::limits::check [lreplace $rows $i $i [dict replace $r project_limit $lim]] $entries $sections] $id]
                if {![llength $e]} { lappend bad "'$lim' accepted" }
            }
            result [expr {![llength $bad]}] "limits case: $id [dict get $r project_limit] $kind in spec.tsv to [join [lmap l $lims {string cat ' $l '}] {, }] is rejected" [join $bad {; }]
        }
        set u [expr {[dict get $r unit] eq "LSB" ? "ps" : "LSB"}]
        set e [::limits::of [::limits::check [lreplace $rows $i $i [dict replace $r unit $u]] $entries $sections] $id]
        result [expr {[llength $e] > 0}] "limits case: $id in unit '$u' is rejected" "accepted"
        # the document's side: entry dropped, doubled, eased; the limit gone from its section's prose
        set j [lsearch -exact [lmap x $entries {dict get $x id}] $id]
        if {$j < 0} continue
        set en [lindex $entries $j]
        foreach {what ents} [list "its entry dropped" [lreplace $entries $j $j] \
                                 "its entry doubled" [linsert $entries $j $en] \
                                 "its entry eased to '[lindex $eased 0]'" [lreplace $entries $j $j [dict replace $en limit [lindex $eased 0]]]] {
            set e [::limits::of [::limits::check $rows $ents $sections] $id]
            result [expr {[llength $e] > 0}] "limits case: $id with $what in the document is rejected" "accepted"
        }
        set s [dict get $en section]
        set lim [::accu::parse_limit [dict get $en limit]]
        set prose [dict get $sections $s]
        foreach m [::limits::prose_says $prose $lim] { set prose [string map [list $m "(limit removed)"] $prose] }
        set e [::limits::of [::limits::check $rows $entries [dict replace $sections $s $prose]] $id]
        result [expr {[llength $e] > 0}] "limits case: $id's '[dict get $en limit]' gone from sec. $s's prose is rejected" "accepted"
    }
    set e [::limits::check $rows [concat $entries [list [dict create id no_such_row limit "<= 1" unit LSB section 1 line 0]]] $sections]
    result [expr {[llength [::limits::of $e no_such_row]] > 0}] "limits case: an entry naming no spec row is rejected" "accepted"
    lassign [::limits::doc_limits [string map {<!-- limits:begin --> {}} $doc]] - e
    result [expr {[llength $e] > 0}] "limits case: a document without its limits table is rejected" "accepted"
    lassign [::limits::doc_limits [regsub {\| fine_k \| == 16 \| - \| 2 \|} $doc {| fine_k | == 16 | 2 |}]] - e
    result [expr {[llength $e] > 0}] "limits case: a table row of 3 columns is rejected" "accepted"
    summary
}
