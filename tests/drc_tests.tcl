#!/usr/bin/env tclsh
# drc_tests.tcl: the DRC verdicts of the layout sign-off on inputs this script writes itself
# (build/tests/drc_tests/), in seconds; the planted faults on real leaves are
# tests/layout_tests.tcl's (tests/faults/layout_*.patch).
#   1. ::lay::klayout_batch_parse on a batch log of three leaves with the marker on the first,
#      the middle and the last leaf: that leaf alone gets it; a leaf without its count line, and
#      a log without its end line, are errors, not clean
#   2. ::lay::drc_clean (clean only at 0) and the combined verdict ::lay::drc_verdict (clean only
#      when both decks are)
#   3. one real KLayout run of the kit deck through ::lay::klayout_batch (flow/layout/klayout_batch.rb,
#      the rule groups of ::lay::kgroups) on three synthetic leaves: met1 at 0.14 um and poly
#      at 0.21 um (exactly at m1.2, poly.2: clean); met1 at 0.135 um (m1.2 only); poly at
#      0.205 um and a sharp poly corner (poly.2 of the feol group, poly_angle of the offgrid
#      group); met1 and poly each with one edge 1 nm (one database unit) off the 0.005 um
#      grid (m1_OFFGRID, poly_OFFGRID of the offgrid group), the same shapes on the grid in the
#      clean leaf: each marker comes back to its own leaf
#   4. the same batch with the offgrid group left off ::lay::kgroups: the off-grid leaf comes
#      back clean and the corner leaf keeps only its feol rules (the group is what sees them)
#   5. planting a GDS2-text fault (flow/layout/faults.tcl) on a copy of inv: a patch that applies
#      plants, the copy opening with the patch's header and checked by KLayout in its place; a
#      hunk whose context is one word off (fuzz 0), and a patch that leaves the header out of
#      the copy, could not plant
# One line per check, "PASS  <name>" / "FAIL  <name>: why"; last line "N passed, N failed";
# exit 1 on a failure.
source [file join [file dirname [info script]] .. flow layout common.tcl]
source [file join $::lay::dir faults.tcl]
source [file join $::accu::root tests harness.tcl]

set scratch [file join $::accu::build tests drc_tests]
file delete -force $scratch
file mkdir $scratch

# ---- 1. the batch log's attribution ------------------------------------------------------------
set leaves {inv inv_x4 nand2}
set run [lmap l $leaves {list $l $l.gds}]
foreach p {0 1 2} {
    set log "KLayout batch\n"
    foreach l $leaves {
        if {$l eq [lindex $leaves $p]} { append log "KLBATCH COUNT $l 2 m1.2=2\n" } else { append log "KLBATCH COUNT $l 0 \n" }
    }
    append log "KLBATCH DONE\n"
    set r [::lay::klayout_batch_parse $run $log "" batch_$p.log]
    set bad {}
    foreach l $leaves {
        set want [expr {$l eq [lindex $leaves $p] ? [list OK 2 [dict create m1.2 2]] : [list OK 0 {}]}]
        if {![dict exists $r $l] || [dict get $r $l] ne $want} {
            lappend bad "$l: [expr {[dict exists $r $l] ? [dict get $r $l] : "none"}], not $want"
        }
    }
    result [expr {![llength $bad]}] "drc/klayout batch log: a marker on leaf [expr {$p + 1}] of 3 goes to [lindex $leaves $p] alone" [join $bad {; }]
}
# a leaf whose count line is missing is an error; the others keep theirs
set log "KLBATCH COUNT inv 0 \nKLBATCH COUNT nand2 0 \nKLBATCH DONE\n"
set r [::lay::klayout_batch_parse $run $log "" missing.log]
result [expr {[lindex [dict get $r inv_x4] 0] eq "ERROR" && [dict get $r inv] eq {OK 0 {}} && [dict get $r nand2] eq {OK 0 {}}}] \
    "drc/klayout batch log: a leaf without its count line is an error, the others clean" $r
# a run cut short (no KLBATCH DONE) is an error for every leaf
set log "KLBATCH COUNT inv 0 \nKLBATCH COUNT inv_x4 0 \nKLBATCH COUNT nand2 0 \n"
set r [::lay::klayout_batch_parse $run $log "" cut.log]
set errs [llength [lmap l $leaves {expr {[lindex [dict get $r $l] 0] eq "ERROR" ? $l : [continue]}}]]
result [expr {$errs == 3}] "drc/klayout batch log without KLBATCH DONE: every leaf an error" $r

# ---- 2. the verdicts -------------------------------------------------------------------------
foreach {n want} {0 1 1 0 2 0 "" 0 "0 items" 0 -1 0} {
    set got [::lay::drc_clean $n]
    result [expr {$got == $want}] "drc_clean '$n' [expr {$want ? "clean" : "not clean"}]" "got [expr {$got ? "clean" : "not clean"}]"
}
foreach {m k want} {0 0 1 1 0 0 0 1 0 3 2 0} {
    set got [::lay::drc_verdict $m $k]
    result [expr {$got == $want}] "drc_verdict Magic $m, KLayout $k: [expr {$want ? "clean" : "fails"}]" "got [expr {$got ? "clean" : "fails"}]"
}

# ---- 3. a real KLayout batch on synthetic leaves ---------------------------------------------------
# shapes: leaf layer datatype x y x y ... (nm, polygon points)
set shapes {
    ka 68 20 {0 0 1000 0 1000 1000 0 1000}
    ka 68 20 {1140 0 2140 0 2140 1000 1140 1000}
    ka 66 20 {0 2000 1000 2000 1000 3000 0 3000}
    ka 66 20 {1210 2000 2210 2000 2210 3000 1210 3000}
    kb 68 20 {0 0 1000 0 1000 1000 0 1000}
    kb 68 20 {1135 0 2135 0 2135 1000 1135 1000}
    kc 66 20 {0 0 1000 0 1000 1000 0 1000}
    kc 66 20 {1205 0 2205 0 2205 1000 1205 1000}
    kc 66 20 {0 3000 1000 3000 0 3500}
    ka 68 20 {0 5000 1005 5000 1005 5500 0 5500}
    ka 66 20 {0 7000 1000 7000 1000 7505 0 7505}
    kd 68 20 {0 0 1001 0 1001 500 0 500}
    kd 66 20 {0 2000 1000 2000 1000 2501 0 2501}
}
set spec [file join $scratch shapes.txt]
::accu::spit $spec [join [lmap {l ly dt pts} $shapes {concat $l $ly $dt $pts}] \n]\n
set gen [file join $scratch gen.rb]
::accu::spit $gen {
lys = {}
File.readlines($spec).each do |line|
  w = line.split
  next if w.empty?
  leaf, l, d = w[0], w[1].to_i, w[2].to_i
  pts = w[3..-1].map(&:to_i).each_slice(2).map { |x, y| RBA::Point.new(x, y) }
  unless lys[leaf]
    ly = RBA::Layout.new
    ly.dbu = 0.001
    ly.create_cell(leaf)
    lys[leaf] = ly
  end
  ly = lys[leaf]
  ly.cell(leaf).shapes(ly.layer(l, d)).insert(RBA::Polygon.new(pts))
end
lys.each { |leaf, ly| ly.write(File.join($out, leaf + ".gds")) }
STDOUT.puts "GENDONE"
}
lassign [run klayout -b -r $gen -rd spec=$spec -rd out=$scratch] rc out
set jobs [lmap l {ka kb kc kd} {list $l [file join $scratch $l.gds]}]
if {$rc || ![string match *GENDONE* $out]} {
    result 0 "drc/klayout batch: synthetic leaves written" "klayout exit $rc: [string range $out end-300 end]"
    summary
}
if {[catch {::lay::klayout_batch $jobs [file join $scratch kbatch]} kres]} {
    result 0 "drc/klayout batch of ka, kb, kc, kd ran" $kres
    summary
}
proc kline {leaf name want} {
    global kres
    if {![dict exists $kres $leaf] || [lindex [dict get $kres $leaf] 0] ne "OK"} {
        result 0 $name "no result: [expr {[dict exists $kres $leaf] ? [dict get $kres $leaf] : "none"}]"
        return
    }
    lassign [dict get $kres $leaf] - n cats
    set got [lsort [dict keys $cats]]
    result [expr {$got eq [lsort $want] && ($n > 0) == ([llength $want] > 0)}] $name "got $n items: $cats"
}
kline ka "drc/klayout batch: ka (met1 0.14 um, poly 0.21 um: exactly at m1.2, poly.2; met1 and poly edges on the 0.005 um grid) clean" {}
kline kb "drc/klayout batch: kb (met1 0.135 um) gets m1.2 alone" {m1.2}
kline kc "drc/klayout batch: kc (poly 0.205 um, a 27 degree poly corner) gets poly.2 (feol) and poly_angle (offgrid), poly.1a at the corner" {poly.1a poly.2 poly_angle}
kline kd "drc/klayout batch: kd (a met1 and a poly edge 1 nm off the 0.005 um grid) gets m1_OFFGRID and poly_OFFGRID (offgrid)" {m1_OFFGRID poly_OFFGRID}

# ---- 4. the offgrid group left off -------------------------------------------------------------
set keep $::lay::kgroups
set ::lay::kgroups [lsearch -all -inline -not -exact $keep offgrid]
if {[llength $::lay::kgroups] != [llength $keep] - 1 || [string match *offgrid* [::lay::kflags]]} {
    result 0 "drc/klayout batch without the offgrid group" "::lay::kgroups '$keep' does not hold offgrid once"
} elseif {[catch {::lay::klayout_batch [lrange $jobs 2 3] [file join $scratch kbatch_nooffgrid]} kres]} {
    result 0 "drc/klayout batch of kc, kd without the offgrid group ran" $kres
} else {
    kline kd "drc/klayout batch without the offgrid group: kd (off-grid met1, poly) clean" {}
    kline kc "drc/klayout batch without the offgrid group: kc keeps poly.2 and poly.1a, loses poly_angle" {poly.1a poly.2}
}
set ::lay::kgroups $keep

# ---- 5. planting a GDS2-text fault ------------------------------------------------------------
set fdir [file join $scratch faults]
file mkdir $fdir
set ::lay::fault::dir $fdir
set ::lay::fault::work [file join $scratch planted]
set hdr {# Deliberate test bug: applied by flow/layout/faults.tcl to a copy, never part of the product.
# what: a met1 square added to inv's GDS text
# caught by: drc_tests.tcl (planting only)}
proc textpatch {name hdrlines ctx} {
    global fdir hdr
    set t "$hdr\n# check: drc magic=clean klayout=clean\n--- a/inv.gds.txt\n+++ b/inv.gds.txt\n"
    append t "@@ -1,1 +1,[expr {1 + [llength $hdrlines]}] @@\n"
    foreach l $hdrlines { append t "+$l\n" }
    append t " HEADER 600 \n@@ -100,2 +103,12 @@\n ENDEL \n+\n+BOUNDARY \n+LAYER 68 \n+DATATYPE 20 \n"
    append t "+XY 0: 0\n+0: 500\n+500: 500\n+500: 0\n+0: 0\n+ENDEL \n $ctx \n"
    ::accu::spit [file join $fdir layout_$name.patch] $t
}
textpatch dt_plant [split $hdr \n] ENDSTR
textpatch dt_context [split $hdr \n] ENDSTRX
textpatch dt_noheader {} ENDSTR
if {[catch {::lay::fault::plant dt_plant [::lay::fault::header dt_plant]} p]} {
    result 0 "drc/fault plant: a GDS2-text patch that applies plants" $p
} else {
    set t [::accu::slurp [dict get $p kgds]]
    result [expr {[file tail [dict get $p kgds]] eq "inv.gds.txt" && [string first "$hdr\nHEADER 600" $t] == 0
                  && [string match "*\nXY 0: 0\n0: 500\n500: 500\n*ENDEL \nENDSTR \n*" $t]
                  && [dict exists $p magic] && [lindex [dict get $p magic] 0] == 0}] \
        "drc/fault plant: a GDS2-text patch that applies plants (the copy opens with its header, holds the shape, is KLayout's input; Magic ran on the unplanted inv)" \
        "kgds [dict get $p kgds], magic [expr {[dict exists $p magic] ? [dict get $p magic] : "none"}], text starts '[string range $t 0 120]'"
}
foreach {name why} {dt_context "a hunk whose context is one word off (ENDSTRX)" dt_noheader "a patch that leaves the header out of the copy"} {
    set r [catch {::lay::fault::plant $name [::lay::fault::header $name]} e]
    result [expr {$r && [string match "could not plant: *" $e]}] "drc/fault plant: $why could not plant" \
        [expr {$r ? $e : "planted"}]
}

summary
