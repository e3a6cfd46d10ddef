#!/usr/bin/env tclsh
# layout_lvs.tcl: the LVS verdict (::lay::lvs, flow/layout/lvs.tcl) at its edges, on copies of
# the repository (flow/ and blocks/) under build/tests/layout_lvs/, each planted by a patch of
# tests/faults/ (`patch -p1 --batch --fuzz=0` from the copy's root):
#   1. the unpatched copy passes, and so does every patch whose name ends in _inside
#   2. port order: lvs_ports_swapped.patch (inv's .subckt line with a and y swapped) fails
#      lvs.tcl naming both orders, while netgen's report alone passes (pins matched by name)
#   3. sizes at the kit's tolerance (1 % of W and L, delta against the mean of the two):
#      lvs_size_{nfet,pfet}_{w,l}_past.patch fail with a property error on that W or L and no
#      other term; the _inside patches pass
#   4. each term of ::lay::parse_lvs on netgen's own runs: the reports of tests/cases/gates/
#      made from planted netlists (lvs_pin_renamed.patch, tests/cases/layout_lvs/*.spice, the
#      clean report cut before its final line) get the same verdict now as the committed ones
# The leaf inv is extracted once (Magic, its LVS netlist) and that netlist is put into each
# copy's build/layout/inv/; every LVS run is netgen's (under a second each).
# One line per check, "PASS  <name>" or "FAIL  <name>: <why>"; last line "N passed, N failed";
# exit 1 on a failure.
#   tclsh tests/layout_lvs.tcl
source [file join [file dirname [info script]] .. flow layout common.tcl]
source [file join $::accu::root tests harness.tcl]

set t0 [clock seconds]
set out [file join $::accu::root build tests layout_lvs]
set faults [file join $::accu::root tests faults]
set cases [file join $::accu::root tests cases]
file delete -force $out
file mkdir $out
# the copies run with their own build/ and blocks/
foreach v {ACCU_BUILD ACCU_SRC ACCU_VIEW} { catch {unset ::env($v)} }

# extract inv once
set leaf inv
set xdir [file join $out extract]
if {[catch {::lay::stage $leaf $xdir; ::lay::ext $leaf $xdir 0} e]} {
    result 0 "extract $leaf" $e
    summary
}
set xnet [file join $xdir $leaf.lvs.spice]
result 1 "extract $leaf"

# the repository copy every case starts from
set base [file join $out base]
file mkdir $base
foreach d {flow blocks} { file copy [file join $::accu::root $d] [file join $base $d] }
file delete -force [file join $base build]

# lvs_case: copy base to out/<name>, apply the patch (if any), run flow/layout/lvs.tcl inv in
# the copy; returns {exit line report-text header} (header: the patched gates.spice's first
# line) or raises an error when the copy cannot be made or planted
proc lvs_case {name patch} {
    global out base xnet leaf
    set dir [file join $out $name]
    file delete -force $dir
    file copy $base $dir
    if {$patch ne ""} {
        lassign [run sh -c "cd '$dir' && patch -p1 --batch --fuzz=0 < '$patch'"] rc msg
        if {$rc} { error "patch did not apply: [string map {\n " | "} [string trim $msg]]" }
    }
    set rdir [file join $dir build layout $leaf]
    file mkdir $rdir
    file copy -force $xnet [file join $rdir $leaf.lvs.spice]
    lassign [run tclsh [file join $dir flow layout lvs.tcl] $leaf] rc msg
    set line ""
    foreach l [split $msg \n] { if {[regexp {^(PASS|FAIL)  } $l]} { set line $l } }
    set rep [file join $rdir $leaf.lvs.txt]
    set text [expr {[file exists $rep] ? [::accu::slurp $rep] : ""}]
    set head [lindex [split [::accu::slurp [file join $dir blocks gates gates.spice]] \n] 0]
    return [list $rc $line $text $head]
}

# plant: run one case, reporting a failure to plant or run it; "" then
proc plant {name patch} {
    if {[catch {lvs_case $name $patch} r]} { result 0 "$name: planted and run" $r; return "" }
    lassign $r rc line text head
    if {$line eq "" || $text eq ""} { result 0 "$name: planted and run" "no verdict line or no report (exit $rc: $line)"; return "" }
    if {$patch ne "" && ![string match "* Deliberate test bug: *" $head]} {
        result 0 "$name: the planted copy says it is a deliberate test bug" "first line '$head'"
    }
    return $r
}

# the patch's header: its first lines say what it is and what must catch it
proc header_ok {patch} {
    set t [split [::accu::slurp $patch] \n]
    set ok [expr {[string match "# Deliberate test bug: applied by tests/layout_lvs.tcl to a copy, never part of the product." [lindex $t 0]]
                  && [string match "# what: *" [lindex $t 1]] && [string match "# caught by: *" [lindex $t 2]]}]
    result $ok "[file tail $patch]: header (deliberate test bug, what, caught by)" [join [lrange $t 0 2] " | "]
}

# ---- 1. the unpatched copy passes ----------------------------------------------------------
set clean [plant clean ""]
if {$clean ne ""} {
    lassign $clean rc line text
    result [expr {$rc == 0 && [string match "PASS  lvs $leaf*" $line]}] "lvs $leaf unpatched -> PASS" "exit $rc: $line"
}

# ---- 2. port order: two ports swapped in the reference's .subckt line ----------------------
set p [file join $faults lvs_ports_swapped.patch]
header_ok $p
set r [plant ports_swapped $p]
if {$r ne ""} {
    lassign $r rc line text
    set want "port order: layout (a y vdd vss) vs netlist (y a vdd vss)"
    result [expr {$rc == 1 && [string match "FAIL  lvs $leaf: *" $line] && [string first $want $line] >= 0}] \
        "lvs_ports_swapped: lvs $leaf -> FAIL naming the order" "exit $rc: $line"
    lassign [::lay::parse_lvs $text] ok why
    result $ok "lvs_ports_swapped: netgen's report alone passes (pins matched by name; the port-order term fails it)" $why
}

# ---- 3. sizes just past and just inside the kit's tolerance -------------------------------
foreach dev {nfet pfet} {
    foreach par {w l} {
        foreach side {past inside} {
            set n lvs_size_${dev}_${par}_$side
            set p [file join $faults $n.patch]
            header_ok $p
            set r [plant $n $p]
            if {$r eq ""} continue
            lassign $r rc line text
            if {$side eq "inside"} {
                result [expr {$rc == 0 && [string match "PASS  lvs $leaf*" $line]}] "$n: lvs $leaf -> PASS" "exit $rc: $line"
                continue
            }
            # a property error on this device's W or L, and no other term
            set dv [string map {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8} $dev]
            set onpar [regexp "$dv:\[^\n\]*:\\s*\n\\s*$par circuit1: " $text]
            result [expr {$rc == 1 && $line eq "FAIL  lvs $leaf: property errors ([file join $out $n build layout $leaf $leaf.lvs.txt])" && $onpar}] \
                "$n: lvs $leaf -> FAIL, a property error on the $dev's [string toupper $par] alone" "exit $rc: $line"
        }
    }
}

# ---- 4. each term of parse_lvs from netgen's own runs ---------------------------------------
# compare: the fresh report gets the committed report's verdict (ok, why)
proc same_verdict {name text committed} {
    global cases
    set c [file join $cases gates $committed]
    if {![file exists $c]} { result 0 "$name: same verdict as tests/cases/gates/$committed" "missing"; return }
    set now [::lay::parse_lvs $text]
    set was [::lay::parse_lvs [::accu::slurp $c]]
    result [expr {$now eq $was && ![lindex $now 0]}] "$name: same verdict as tests/cases/gates/$committed ([lindex $was 1])" "now: $now"
}
# pin mismatch: inv's pin a renamed ain in the reference
set p [file join $faults lvs_pin_renamed.patch]
header_ok $p
set r [plant pin_renamed $p]
if {$r ne ""} {
    lassign $r rc line text
    same_verdict lvs_pin_renamed $text lvs_pin.txt
    result [expr {$rc == 1 && [string match "*pin mismatch*" $line]}] "lvs_pin_renamed: lvs $leaf -> FAIL, pin mismatch" "exit $rc: $line"
}
# property error just past the tolerance: the nfet W case's report
set r [plant prop_edge [file join $faults lvs_size_nfet_w_past.patch]]
if {$r ne ""} { same_verdict "lvs_size_nfet_w_past report" [lindex $r 2] lvs_property_edge.txt }
# the clean report cut before its final line
if {$clean ne ""} {
    set text [lindex $clean 2]
    set i [string first "Final result:" $text]
    if {$i < 0} { result 0 "clean report cut short" "no final line in the clean report" } else {
        same_verdict "clean report cut before 'Final result:'" [string range $text 0 $i-1] lvs_cut.txt
    }
}
# planted netlist pairs: do not match (a device moved into a subcell), symmetries
foreach {name cell committed} {nomatch blk lvs_nomatch.txt sym ring lvs_symmetry.txt} {
    set dir [file join $out $name]
    file mkdir $dir
    set rep [file join $dir $name.lvs.txt]
    set l [file join $cases layout_lvs ${name}_lay.spice]
    set f [file join $cases layout_lvs ${name}_ref.spice]
    catch {exec netgen -batch lvs "$l $cell" "$f $cell" $::lay::netgen_setup $rep -json \
               < /dev/null > [file join $dir netgen.log] 2>@1}
    if {![file exists $rep]} { result 0 "$name: netgen report" "netgen wrote no report"; continue }
    same_verdict "tests/cases/layout_lvs/${name}_*.spice" [::accu::slurp $rep] $committed
}

puts "# layout LVS tests took [expr {[clock seconds] - $t0}] s"
summary
