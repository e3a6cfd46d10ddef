# figures.tcl: the figures the product's prose states, each tied to the run that made it, and
# the results table against the published designs (flow/figures.tcl).
#
# A prose figure is tagged in the markdown with an HTML comment right before the number:
#   <!-- fig meas BENCH CORNER FIGURE UNIT -->106 ps
#       build/meas/BENCH/CORNER.tsv (the schematic view), FIGURE in SI units, shown in UNIT
#   <!-- fig meas BENCH C1,C2,.. FIGURE UNIT min|max -->91 ps
#       the least or greatest of that figure over the corners named
#   <!-- fig pex BENCH CORNER(S) FIGURE UNIT [min|max] -->137 ps
#       the same from build/meas_pex (the extracted view, which CI runs too)
#   <!-- fig hand KEY [UNIT] -->337 ps/V
#       the numbers table of docs/hand_analysis.md (flow/hand_analysis.tcl -check holds that
#       table to the run); UNIT converts from the table's unit (us -> ns, ...)
#   <!-- fig hand GLOB [UNIT] min|max -->1.04 V
#       the least or greatest of the table's keys matching GLOB (e.g. vb_lock_*)
#   <!-- fig unmet ID CORNER VIEW -->161 ps
#       the best column of spec/unmet.tsv (the main job holds it to make sim-pex within 1 %)
# The number must agree with its source within ::accu::drift_ok (3 %, as the hand analysis's
# table). A tag whose source is missing, that is malformed, or that no number follows fails.
# A figure of a run no job repeats says so in words: "one-off" and, within the next 80
# characters, the run's date YYYY-MM-DD (a real date, not in the future).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] hand.tcl]

# SI scale of the units a tag may convert between; other units must match the source's
set ::accu::fig_scale {
    s 1 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12
    A 1 mA 1e-3 uA 1e-6
    V 1 mV 1e-3
    ps/V 1e-12
    C 1 pC 1e-12 fC 1e-15
    mm2 1e-6 um2 1e-12
}

# fig_tags: {tags errors} of a markdown text; a tag is {line words number}
proc ::accu::fig_tags {text} {
    set tags {}; set errs {}; set n 0
    foreach line [split $text \n] {
        incr n
        set at 0
        while {[set i [string first "<!-- fig " [string range $line $at end]]] >= 0} {
            set s [expr {$at + $i}]
            set e [string first -->  $line $s]
            if {$e < 0} { lappend errs "line $n: a fig tag with no closing -->"; break }
            set words [string range $line [expr {$s + 9}] [expr {$e - 1}]]
            set rest [string range $line [expr {$e + 3}] end]
            set at [expr {$e + 3}]
            if {![regexp {^\s*(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)} $rest -> num]} {
                lappend errs "line $n: no number after <!-- fig $words-->"
                continue
            }
            lappend tags [list $n [string trim $words] $num]
        }
    }
    return [list $tags $errs]
}

# hand_table: dict key -> {value unit} of the numbers table of a hand-analysis text, or error
proc ::accu::hand_table {doc} {
    if {![regexp {<!-- numbers:begin -->\n(.*?)<!-- numbers:end -->} $doc -> block]} {
        error "no <!-- numbers:begin/end --> table"
    }
    set d [dict create]
    foreach line [split $block \n] {
        set f [lmap x [split $line |] {string trim $x}]
        if {[llength $f] >= 6 && [lindex $f 1] ni {key ---}} { dict set d [lindex $f 1] [list [lindex $f 2] [lindex $f 3]] }
    }
    if {![dict size $d]} { error "the numbers table is empty" }
    return $d
}

# fig_convert: value in unit 'from' expressed in unit 'to', or error
proc ::accu::fig_convert {v from to} {
    if {$to eq "" || $to eq $from} { return $v }
    if {![dict exists $::accu::fig_scale $from] || ![dict exists $::accu::fig_scale $to]} {
        error "cannot convert $from to $to"
    }
    expr {$v * [dict get $::accu::fig_scale $from] / [dict get $::accu::fig_scale $to]}
}

# fig_from_si: an SI value shown in unit (a unit of ::accu::fig_scale; LSB, - and the like as is)
proc ::accu::fig_from_si {v unit} {
    if {[dict exists $::accu::fig_scale $unit]} { return [expr {$v / [dict get $::accu::fig_scale $unit]}] }
    return $v
}

# fig_reduce: the least (min) or greatest (max) of a non-empty list of {value where}: {value where}
proc ::accu::fig_reduce {how vws} {
    if {![llength $vws]} { error "nothing to reduce" }
    set vs [lmap vw $vws {lindex $vw 0}]
    switch -- $how {
        min { set v [::accu::least $vs] }
        max { set v [::accu::greatest $vs] }
        default { error "reduction '$how' is not min or max" }
    }
    return [lindex $vws [lsearch -real -index 0 $vws $v]]
}

# fig_meas: one figure (SI) of build/meas/BENCH/CORNER.tsv under build dir b (the folder
# meas_pex for view pex), or error
proc ::accu::fig_meas {b bench corner figure {view sch}} {
    set p [file join $b [expr {$view eq "sch" ? "meas" : "meas_$view"}] $bench $corner.tsv]
    if {![file exists $p]} { error "no figures of $bench at $corner ($p missing)" }
    set d [::accu::read_meas $p]
    if {![dict exists $d $figure]} { error "$bench at $corner has no figure '$figure'" }
    set v [dict get $d $figure]
    if {![::accu::is_number $v]} { error "$bench.$figure at $corner is not a number: '$v'" }
    return $v
}

# fig_source: {value where} of a tag's words; ctx holds build (dir), hand (dict), unmet (dict)
proc ::accu::fig_source {words ctx} {
    set w [lassign $words kind]
    switch -- $kind {
        meas - pex {
            if {[llength $w] ni {4 5}} { error "$kind tag: BENCH CORNER(S) FIGURE UNIT \[min|max\] expected" }
            set view [expr {$kind eq "meas" ? "sch" : "pex"}]
            lassign $w bench corners figure unit how
            set cs [split $corners ,]
            if {[llength $cs] > 1 && $how eq ""} { error "meas tag over several corners needs min or max" }
            if {[llength $cs] == 1 && $how ne ""} { error "meas tag: min/max needs several corners" }
            set vws {}
            foreach c $cs {
                lappend vws [list [fig_from_si [fig_meas [dict get $ctx build] $bench $c $figure $view] $unit] "$bench $figure @ $c, $view"]
            }
            if {[llength $cs] == 1} { return [lindex $vws 0] }
            return [fig_reduce $how $vws]
        }
        hand {
            if {[llength $w] ni {1 2 3}} { error "hand tag: KEY \[UNIT\] \[min|max\] expected" }
            lassign $w key unit how
            if {$unit in {min max}} { set how $unit; set unit "" }
            set hand [dict get $ctx hand]
            set keys [lsort [dict keys $hand $key]]
            if {![llength $keys]} { error "the hand analysis's numbers table has no '$key'" }
            if {[llength $keys] > 1 && $how eq ""} { error "hand tag '$key' matches several keys: needs min or max" }
            set vws {}
            foreach k $keys {
                lassign [dict get $hand $k] v u
                if {![::accu::is_number $v]} { error "numbers table: $k is not a number: '$v'" }
                lappend vws [list [fig_convert $v $u $unit] "hand analysis $k"]
            }
            if {$how eq ""} { return [lindex $vws 0] }
            return [fig_reduce $how $vws]
        }
        unmet {
            if {[llength $w] != 3} { error "unmet tag: ID CORNER VIEW expected" }
            set u [dict get $ctx unmet]
            if {![dict exists $u $w]} { error "spec/unmet.tsv has no row '$w'" }
            set best [dict get $u $w best]
            if {[catch {::accu::parse_best $best} bu]} { error "spec/unmet.tsv row '$w' has no best figure ('$best')" }
            return [list [lindex $bu 0] "unmet list $w best"]
        }
        default { error "unknown source '$kind' (meas, pex, hand or unmet)" }
    }
}

# fig_check_text: {ok name why} per tag and per error of a markdown text called name
proc ::accu::fig_check_text {name text ctx} {
    set out {}
    lassign [fig_tags $text] tags errs
    foreach e $errs { lappend out [list 0 "figure $name" $e] }
    foreach t $tags {
        lassign $t n words num
        set what "figure $name:$n $num ($words)"
        if {[catch {fig_source $words $ctx} src]} { lappend out [list 0 $what $src]; continue }
        lassign $src v where
        lappend out [list [::accu::drift_ok $num $v] $what "the text says $num, $where gives [format %.4g $v] (more than 3 % apart)"]
    }
    # a one-off figure (a run no job repeats) carries its date in the words that follow
    foreach idx [regexp -all -indices -inline {one-off} $text] {
        set at [lindex $idx 0]
        set n [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
        set tail [string map {\n " "} [string range $text $at [expr {$at + 80}]]]
        set ok [expr {[regexp {\m(\d{4}-\d{2}-\d{2})\M} $tail -> d] && ![catch {clock scan $d -format %Y-%m-%d} t]
                      && [clock format $t -format %Y-%m-%d] eq $d && $t <= [clock seconds]}]
        lappend out [list $ok "one-off figure $name:$n dated" "'[string range $tail 0 40]...' carries no valid past date (YYYY-MM-DD) in its next 80 characters"]
    }
    return $out
}

# the spec table's reason estimates: spec row -> {hand key, unit}; the reason must state the
# estimate in that unit once, within the drift of the hand analysis's table
set ::accu::spec_estimates {
    fine_dnl {dnl3_k16_s4 LSB}
    fine_inl {inl3_k16_s4 LSB}
    range    {range_min us}
    dll_lock {t_lock us}
    i_conv   {i_total mA}
    area     {area_core mm2}
}

# spec_estimate_check: {ok name why} per row of ::accu::spec_estimates on a spec.tsv text
proc ::accu::spec_estimate_check {spectext hand} {
    set out {}; set cols {}; set rows [dict create]
    foreach line [split $spectext \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[lindex $f 0] eq "id"} { set cols $f; continue }
        dict set rows [lindex $f 0] $f
    }
    set ri [lsearch -exact $cols reason]
    if {$ri < 0} { return [list [list 0 "spec estimates" "spec.tsv has no header with a 'reason' column"]] }
    dict for {id ku} $::accu::spec_estimates {
        lassign $ku key unit
        set name "spec estimate $id ($key)"
        if {![dict exists $rows $id]} { lappend out [list 0 $name "spec.tsv has no row $id"]; continue }
        set reason [lindex [dict get $rows $id] $ri]
        set nums [regexp -all -inline "(?:^|\[^0-9.\])(\[0-9\]+(?:\\.\[0-9\]+)?) $unit\\M" $reason]
        if {[llength $nums] != 2} { lappend out [list 0 $name "the reason states [expr {[llength $nums]/2}] figures in $unit, one expected: $reason"]; continue }
        if {[catch {fig_source [list hand $key $unit] [dict create hand $hand]} src]} { lappend out [list 0 $name $src]; continue }
        set num [lindex $nums 1]
        lappend out [list [::accu::drift_ok $num [lindex $src 0]] $name "the reason says $num $unit, the hand analysis's table [format %.3g [lindex $src 0]] $unit"]
    }
    return $out
}

# ---- the results table --------------------------------------------------------------------
# rows: label, unit, table-1 parameter, the ported paper's figure, the peer's figure(s), ours:
#   {} (not measured by any job), {design TEXT} (a design choice, not a figure), or
#   {BENCH FIGURE SCALE-UNIT WORST CORNERS} (tt_27 and the worst over CORNERS, WORST min|max)
set ::accu::results_rows {
    {process       nm   process      {}                     process                 {design 130 sky130A}}
    {architecture  -    architecture {}                     {}                      {design two-step}}
    {bits          -    bits         {}                     {}                      {design bits}}
    {supply        V    supply       {}                     supply                  {design vdd}}
    {resolution    ps   resolution   {}                     resolution              {fine_dnl tauc_mean ps max {tt_27 ss_125 ff_m40 mc}}}
    {range         us   range        {}                     range                   {coarse_range range us min {tt_27 ss_125 ff_m40}}}
    {DNL           LSB  dnl          {}                     {dnl_min dnl_max}       {tdc_density dnl_max LSB max {tt_27 ss_125 ff_m40 mc}}}
    {INL           LSB  inl          {}                     {inl_min inl_max}       {tdc_density inl_max LSB max {tt_27 ss_125 ff_m40 mc}}}
    {{coarse tau}  ps   {}           coarse_tau             {}                      {coarse_tau tau ps max {tt_27 ss_125 ff_m40}}}
    {{fine divisions k} - {}         k                      {}                      {fine_dnl k - max {tt_27}}}
    {{DLL lock}    us   {}           dll_settle             {}                      {dll_lock t_lock us max {tt_27 ss_125 ff_m40 mc}}}
    {{DLL phase error at lock} {ps (ours: LSB)} {} pd_phase_error_locked {}           {fine_dnl residual_max_lsb LSB max {tt_27 ss_125 ff_m40}}}
    {{precision (rms)} ps {}         {}                     precision_rms           {}}
    {{dead time}   ns   {}           {}                     dead_time               {}}
    {{supply current} mA {}          {}                     {}                      {tdc_conv i_conv mA max {tt_27 ss_125 ff_m40}}}
    {area          mm2  {}           {}                     area                    {}}
}

# fixture: {rows errs} of a fixture tsv whose header starts with 'first'
proc ::accu::fixture {path} {
    if {![file exists $path]} { error "fixture $path missing" }
    set cols {}; set d [dict create]
    foreach line [split [::accu::slurp $path] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {$cols eq ""} { set cols $f; continue }
        if {[llength $f] != [llength $cols]} { error "$path: '$line' has [llength $f] columns, [llength $cols] expected" }
        set r [dict create]
        foreach c $cols v $f { dict set r $c $v }
        dict set d [lindex $f 0] $r
    }
    if {![dict size $d]} { error "fixture $path is empty" }
    return $d
}

# fmt: a figure as the table prints it
proc ::accu::fig_fmt {v} { format %.3g $v }

# results_md: the markdown results table from the fixtures under root and the figures under b
proc ::accu::results_md {root b} {
    set fx [file join $root tests fixtures]
    set t1   [fixture [file join $fx paper_table1.tsv]]
    set pr   [fixture [file join $fx paper_results.tsv]]
    set peer [fixture [file join $fx peer_0p18.tsv]]
    set refs {ref17 ref18 ref19 ref20}
    set md "| parameter | unit | \[17\] | \[18\] | \[19\] | \[20\] | ported design, 55 nm | 180 nm peer | accu-tick, tt_27 (extracted view) | accu-tick, worst corner (extracted view) |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $::accu::results_rows {
        lassign $row label unit t1p prk peerk ours
        set cells [list $label $unit]
        foreach r $refs {
            if {$t1p eq ""} { lappend cells - } else {
                if {![dict exists $t1 $t1p $r]} { error "paper_table1.tsv has no $t1p/$r" }
                lappend cells [dict get $t1 $t1p $r]
            }
        }
        # the ported design: table 1's 'this_work' or its reported figures
        if {$t1p ne ""} { lappend cells [dict get $t1 $t1p this_work]
        } elseif {$prk ne ""} {
            if {![dict exists $pr $prk]} { error "paper_results.tsv has no $prk" }
            lappend cells [dict get $pr $prk value]
        } else { lappend cells - }
        # the peer: one figure, or a min..max pair
        if {$peerk eq ""} { lappend cells - } else {
            set vs {}
            foreach k $peerk {
                if {![dict exists $peer $k]} { error "peer_0p18.tsv has no $k" }
                lappend vs [dict get $peer $k value]
            }
            lappend cells [join $vs ..]
        }
        # ours
        if {$ours eq ""} { lappend cells "not measured" "not measured"
        } elseif {[lindex $ours 0] eq "design"} {
            switch -- [lindex $ours 1] {
                bits {
                    set p $::accu::param
                    set v [expr {[dict get $p counter_bits] + round(log(2*[dict get $p ring_cells])/log(2)) + round(log([dict get $p k])/log(2))}]
                }
                vdd { set v [format %.2g [dict get [::accu::corner tt_27] vdd]] }
                default { set v [lindex $ours 1] }
            }
            lappend cells "$v (design[expr {[llength $ours] > 2 ? ", [lindex $ours 2]" : ""}])" -
        } else {
            # the sign-off view's figures (CI runs the extracted view at every corner); a corner
            # whose bench gave no figure says so, and then no worst is taken over the rest
            lassign $ours bench fig u how corners
            set vws {}; set none {}
            foreach c $corners {
                if {[catch {fig_meas $b $bench $c $fig pex} v]} { lappend none $c; continue }
                lappend vws [list [fig_from_si $v $u] $c]
            }
            set c0 [lindex $corners 0]
            if {$c0 in $none} { lappend cells "no figure ($bench, $c0, pex)" } else {
                lappend cells "[fig_fmt [lindex $vws 0 0]] ($bench, $c0, pex)"
            }
            if {[llength $corners] > 1} {
                if {[llength $none]} {
                    lappend cells "no figure at [join $none /] ($bench, pex): no worst of [join $corners /]"
                } else {
                    lassign [fig_reduce $how $vws] vw cw
                    lappend cells "[fig_fmt $vw] ($bench, $cw, pex; [expr {$how eq "max" ? "greatest" : "least"}] of [join $corners /])"
                }
            } else { lappend cells - }
        }
        append md "| [join $cells { | }] |\n"
    }
    return $md
}

# md_block: the text between <!-- NAME:begin --> and <!-- NAME:end --> lines of a text, or error
proc ::accu::md_block {text name} {
    if {![regexp "<!-- $name:begin -->\n(.*?)<!-- $name:end -->" $text -> block]} {
        error "no <!-- $name:begin/end --> block"
    }
    return $block
}

# table_cells: the rows of a markdown table as lists of trimmed cells
proc ::accu::table_cells {md} {
    set rows {}
    foreach line [split [string trim $md] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        lappend rows [lmap x [lrange [split $line |] 1 end-1] {string trim $x}]
    }
    return $rows
}

# results_compare: {ok name why} per row: a README table against the generated one; each cell
# the same words, its numbers within the drift the prose figures have
proc ::accu::results_compare {readme gen} {
    set a [table_cells $readme]; set g [table_cells $gen]
    set out {}
    if {[llength $a] != [llength $g]} {
        return [list [list 0 "results table: rows" "the README has [llength $a] rows, the run gives [llength $g]"]]
    }
    set numre {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    foreach ra $a rg $g {
        set name "results table: [lindex $rg 0]"
        set why {}
        if {[llength $ra] != [llength $rg]} { lappend out [list 0 $name "[llength $ra] cells, the run gives [llength $rg]"]; continue }
        foreach ca $ra cg $rg {
            set wa [regsub -all -- $numre $ca #]; set wg [regsub -all -- $numre $cg #]
            set na [regexp -all -inline -- $numre $ca]; set ng [regexp -all -inline -- $numre $cg]
            if {$wa ne $wg} { lappend why "'$ca', the run gives '$cg'"; continue }
            foreach x $na y $ng { if {![::accu::drift_ok $x $y]} { lappend why "'$ca', the run gives '$cg'"; break } }
        }
        lappend out [list [expr {![llength $why]}] $name [join $why {; }]]
    }
    return $out
}
