#!/usr/bin/env tclsh
# pex_digest.tcl: a leaf's extraction is current only when it was made from the same .mag
# content (the leaf's and its subcells') and the same extraction recipe (::lay::ext_text): the
# digest ::lay::ext_result records beside it (flow/layout/digest.tcl), never file times; and a
# netlist is that extraction's only when its sha256 is the one the digest records for its kind.
# Held through both users: flow/layout/pex_src.tcl (::pexsrc::stale: re-extract) and
# flow/layout/pex_check.tcl (::pexcheck::check, kind c and kind rc: the post-extraction
# benches fail).
# No Magic run: a scratch leaf 'tleaf' with a subcell 'tsub' (hand-written .mag files, a
# synthetic C netlist and a synthetic flattened R+C one) in build/tests/pex_digest/, recorded
# through ::lay::stage and ::lay::ext_result as an extraction records it. Cases: the digest
# matching (current, also when the .mag is touched newer), the leaf's or the subcell's .mag
# changed by one byte and given an older time, the recipe changed, no digest, a garbled digest
# (each not current, for the C and the R+C check), and a failed extraction records none. Then
# the netlists themselves: the C netlist copied over the R+C one, or recorded as the R+C one
# (wrong kind), the R+C one recorded as the C one, an R+C netlist left by a full extraction
# after an --lvs-only one, a digest that records no netlists, a netlist changed by one byte,
# an R+C netlist with no resistor (fails) and with one (passes), ports out of order, a garbled
# netlist line, an unknown kind; and the bench's include: the C netlist in a bench checked as
# R+C, two netlists, none, one outside the flow's build folder, no bench file.
# One line per check, "PASS  <name>" or "FAIL  <name>: <why>"; last line 'N passed, N failed';
# exit 1 on a failure.
#   tclsh tests/pex_digest.tcl
source [file join [file dirname [info script]] .. flow layout common.tcl]
source [file join $::accu::root flow layout pex_src.tcl]
source [file join $::accu::root flow layout pex_check.tcl]
source [file join $::accu::root tests harness.tcl]

set scratch [file join $::accu::build tests pex_digest]
file delete -force $scratch
set src [file join $scratch src]
set tdir [file join $src blocks tdir]
file mkdir $tdir
# the benches' include ../../build/layout/<leaf>/ from blocks/<dir>/ must be the flow's build
set ::accu::src $src
set ::accu::build [file join $src build]

# the scratch leaf and its subcell (absolute paths: ::lay::get leaves them as they are)
set ::lay::leaves [dict create \
    tsub  [list mag [file join $tdir tsub.mag] netlist [file join $tdir tleaf.spice] subckt tsub refs {} subs {}] \
    tleaf [list mag [file join $tdir tleaf.mag] netlist [file join $tdir tleaf.spice] subckt tleaf refs {} subs {tsub}]]
set magtext(tsub) "magic\ntech sky130A\ntimestamp 1\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"
set magtext(tleaf) "magic\ntech sky130A\ntimestamp 1\nuse tsub tsub_0 $tdir\ntransform 1 0 0 0 1 0\nbox 0 0 10 10\n<< metal1 >>\nrect 0 0 20 20\n<< end >>\n"
proc write_mags {} {
    foreach c {tsub tleaf} { ::accu::spit [::lay::get $c mag] $::magtext($c) }
}
::accu::spit [file join $tdir tleaf.spice] ".subckt tleaf a y vdd vss\n.ends tleaf\n"
set dir [::lay::rundir tleaf]
set cnet "* NGSPICE file created from tleaf.ext - technology: sky130A\n\n.subckt tleaf a y vdd vss\nX0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nC0 y vss 0.5f\n.ends\n"
# the flattened R+C netlist as extresist writes it: subckt <leaf>_flat, nodes y.t1 / y.n0 split off y by resistors
set rcnet "* NGSPICE file created from tleaf_flat.ext - technology: sky130A\n\n.subckt tleaf_flat a y vdd vss\nX0 y.t1 a.t0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\nR0 y y.n0 120.5\nR1 y.n0 y.t1 230.25\nR2 a a.t0 40.0\nC0 y vss 0.5f\nC1 y.t1 vss 0.25f\nC2 y.n0 a 0.125f\nC3 a.t0 vss 1f\n.ends\n"

# extract: what an extraction of tleaf leaves: the staged .mag copies, the netlists (c, rc:
# their texts, the LVS one the C text), and the digest ::lay::ext_result records (rc 1: the
# R+C netlist too, as check_leaf.tcl extracts)
proc extract {{c ""} {rc ""}} {
    if {$c eq ""} { set c $::cnet }
    if {$rc eq ""} { set rc $::rcnet }
    file delete -force $::dir
    ::lay::stage tleaf $::dir
    foreach {s text} [list lvs $::cnet c $c rc $rc] { ::accu::spit [file join $::dir tleaf.$s.spice] $text }
    ::lay::ext_result tleaf $::dir 1 "EXTDONE\nRCDONE\n" ext.log
}

# the scratch benches: each includes its kind's netlist as the real benches do (and tb_tleaf_c's
# folder holds the schematic tleaf.spice)
foreach k {c rc} { ::accu::spit [file join $tdir tb_tleaf_$k.spice] "* scratch bench\n.include ../../build/layout/tleaf/tleaf.$k.spice\n.include other.spice\n" }

# check: ::pexcheck::check of kind c or rc on tleaf, through bench tb (default: the kind's own): "ok" or its error
proc check {kind {tb ""}} {
    if {$tb eq ""} { set tb [file join $::tdir tb_tleaf_$kind.spice] }
    expr {[catch {::pexcheck::check $tb tleaf $kind y} e] ? $e : "ok"}
}

# verdicts: {stale check-c check-rc} of the extraction: stale 1/0 from pex_src, each check "ok" or its error
proc verdicts {} {
    return [list [::pexsrc::stale tleaf] [check c] [check rc]]
}

# expect: one PASS/FAIL line per user (pex_src, pex_check of the C and of the R+C netlist) of a case
proc expect {what current {why ""}} {
    lassign [verdicts] st ck rk
    if {$current} {
        result [expr {$st == 0}] "pex_src: $what -> current (not re-extracted)" "::pexsrc::stale says stale"
        result [expr {$ck eq "ok"}] "pex_check c: $what -> the bench passes" $ck
        result [expr {$rk eq "ok"}] "pex_check rc: $what -> the bench passes" $rk
    } else {
        result [expr {$st == 1}] "pex_src: $what -> not current (re-extracted)" "::pexsrc::stale says current"
        result [expr {$ck ne "ok" && [string match "*stale extraction*$why*" $ck]}] \
            "pex_check c: $what -> the bench FAILs naming '$why'" "check said: $ck"
        result [expr {$rk ne "ok" && [string match "*stale extraction*$why*" $rk]}] \
            "pex_check rc: $what -> the bench FAILs naming '$why'" "check said: $rk"
    }
}

# fails: one PASS/FAIL line: the check of kind (through bench tb) fails naming pattern
proc fails {kind what pattern {tb ""}} {
    set r [check $kind $tb]
    result [expr {$r ne "ok" && [string match $pattern $r]}] "pex_check $kind: $what -> the bench FAILs naming '$pattern'" "check said: $r"
}

# passes: one PASS/FAIL line: the check of kind passes
proc passes {kind what} {
    set r [check $kind]
    result [expr {$r eq "ok"}] "pex_check $kind: $what -> the bench passes" $r
}

# older: give a file a time well before the extraction's (as a checkout or copy can)
proc older {path} { file mtime $path [expr {[file mtime [file join $::dir tleaf.c.spice]] - 3600}] }

# 1. the digest matches
write_mags; extract
result [file exists [::lay::digest_path tleaf $dir]] "ext_result records the digest beside the extraction" "no [::lay::digest_path tleaf $dir]"
expect "digest of the same .mag content and recipe" 1
# the same content touched newer than the extraction: still current (times decide nothing)
foreach c {tleaf tsub} { file mtime [::lay::get $c mag] [expr {[file mtime [file join $dir tleaf.c.spice]] + 3600}] }
expect "the .mag files touched newer, same content" 1

# 2. the leaf's .mag changed by one byte, given an older time than the extraction
write_mags; extract
set m [::lay::get tleaf mag]
::accu::spit $m [string map {"rect 0 0 20 20" "rect 0 0 20 21"} $magtext(tleaf)]
older $m
expect "tleaf.mag changed by one byte, older than the extraction" 0 "layout and recipe give"

# 3. the subcell's .mag changed by one byte, older
write_mags; extract
set m [::lay::get tsub mag]
::accu::spit $m [string map {"rect 0 0 10 10" "rect 0 0 10 11"} $magtext(tsub)]
older $m
expect "subcell tsub.mag changed by one byte, older than the extraction" 0 "layout and recipe give"

# 4. the recipe changed (one line more in ::lay::ext_text's script)
write_mags; extract
rename ::lay::ext_text ::lay::ext_text_real
proc ::lay::ext_text {leaf rc} { return "[::lay::ext_text_real $leaf $rc]\nextract style ngspice(si)\n" }
expect "the extraction recipe changed" 0 "layout and recipe give"
rename ::lay::ext_text {}
rename ::lay::ext_text_real ::lay::ext_text
expect "the recipe restored" 1

# 5. no digest; 6. a garbled one
file delete [::lay::digest_path tleaf $dir]
expect "no digest beside the extraction" 0 "no digest"
extract
::accu::spit [::lay::digest_path tleaf $dir] "sha256 1234\nrc 1\n"
expect "a garbled digest" 0 "garbled digest"

# 7. a failed extraction records no digest (and the one of an earlier extraction is gone)
extract
catch {::lay::ext_result tleaf $dir 1 "EXTERROR no cell\n" ext.log}
result [expr {![file exists [::lay::digest_path tleaf $dir]]}] "a failed extraction leaves no digest" "[::lay::digest_path tleaf $dir] is there"
expect "after a failed extraction" 0 "no digest"

# ---- the netlists themselves: the very file the extraction wrote, of the kind the bench wants
# 8. the R+C check's figures on the current extraction: pex_res 3, c_y over y, y.n0, y.t1
write_mags; extract
set f [::pexcheck::check [file join $tdir tb_tleaf_rc.spice] tleaf rc y]
result [expr {[dict get $f pex_res] == 3 && [dict get $f pex_caps] == 4 && abs([dict get $f c_y] - 0.875) < 1e-9}] \
    "pex_check rc: the current R+C netlist gives pex_res 3, pex_caps 4, c_y 0.875 fF (y and its nodes y.n0, y.t1)" $f
set f [::pexcheck::check [file join $tdir tb_tleaf_c.spice] tleaf c y]
result [expr {![dict exists $f pex_res] && abs([dict get $f c_y] - 0.5) < 1e-9}] "pex_check c: the current C netlist gives c_y 0.5 fF and no pex_res" $f
set p [::lay::digest_path tleaf $dir]
result [expr {[llength [regexp -all -line -inline {^netlist (lvs|c|rc) [0-9a-f]{64}$} [::accu::slurp $p]]] == 6}] \
    "ext_result records the sha256 of the lvs, c and rc netlists" [::accu::slurp $p]

# 9. the C netlist copied over the R+C one after the extraction
write_mags; extract
file copy -force [file join $dir tleaf.c.spice] [file join $dir tleaf.rc.spice]
fails rc "the C netlist copied over the R+C one" "*not the current R+C extraction*not the file the extraction wrote*"
passes c "(the same case)"

# 10. an extraction that wrote the C netlist as its R+C one (recorded): the kind is wrong
extract $cnet $cnet
fails rc "the C netlist handed to the R+C bench (recorded by its extraction)" "*not a Magic flattened R+C extraction of tleaf*"
# the R+C netlist as the C one: the C bench refuses it
extract $rcnet $rcnet
fails c "the R+C netlist handed to the C bench (recorded by its extraction)" "*not a Magic extraction of tleaf*"

# 11. a full extraction, then an --lvs-only one (rc 0): the R+C netlist left is the earlier one's
write_mags; extract
::lay::ext_result tleaf $dir 0 "EXTDONE\n" ext.log
fails rc "an R+C netlist left by a full extraction after an --lvs-only one" "*wrote no rc netlist*left from an earlier one*"
passes c "after an --lvs-only extraction"
result [expr {[::pexsrc::stale tleaf] == 0}] "pex_src: after an --lvs-only extraction -> the C netlist is current" "::pexsrc::stale says stale"

# 12. a digest that records no netlists (sha256 and rc lines right): not current for either kind
write_mags; extract
set d [::accu::slurp $p]
::accu::spit $p [regsub -all -line {^netlist .*\n} $d ""]
fails rc "a digest with no netlist lines" "*records no sha256 of the rc netlist*"
fails c "a digest with no netlist lines" "*records no sha256 of the c netlist*"
result [expr {[::pexsrc::stale tleaf] == 1}] "pex_src: a digest with no netlist lines -> not current (re-extracted)" "::pexsrc::stale says current"
# a garbled netlist line
::accu::spit $p [regsub -line {^netlist rc [0-9a-f]+$} $d "netlist rc 12ab"]
fails rc "a digest whose rc netlist line is garbled" "*garbled digest*"

# 13. a netlist changed by one byte after the extraction (just past), the same bytes (inside)
write_mags; extract
set rf [file join $dir tleaf.rc.spice]
::accu::spit $rf [string map {"230.25" "230.26"} $rcnet]
fails rc "the R+C netlist with one resistor changed by one byte" "*not the file the extraction wrote*"
::accu::spit $rf $rcnet
passes rc "the same R+C netlist written back byte for byte"
set cf [file join $dir tleaf.c.spice]
::accu::spit $cf [string map {"0.5f" "0.6f"} $cnet]
fails c "the C netlist with one capacitor changed by one byte" "*not the file the extraction wrote*"
result [expr {[::pexsrc::stale tleaf] == 1}] "pex_src: the C netlist changed by one byte -> not current (re-extracted)" "::pexsrc::stale says current"

# 14. resistors: none (recorded) fails, one passes
regsub -all -line {^R[12] .*\n} $rcnet "" rc1
extract "" $rc1
passes rc "an R+C netlist with one resistor"
regsub -all -line {^R\S* .*\n} $rcnet "" rc0
extract "" $rc0
fails rc "an R+C netlist with no resistor" "*no resistors*"

# 15. the R+C subckt's ports out of the schematic's order (recorded)
extract "" [string map {".subckt tleaf_flat a y vdd vss" ".subckt tleaf_flat y a vdd vss"} $rcnet]
fails rc "R+C ports a, y swapped" "*ports (y a vdd vss) differ from the schematic's (a y vdd vss)*"
# missing: no R+C netlist at all
extract
file delete [file join $dir tleaf.rc.spice]
fails rc "no R+C netlist" "*no extracted tleaf*"
set r [expr {[catch {::pexcheck::check [file join $tdir tb_tleaf_c.spice] tleaf lvs y} e] ? $e : "ok"}]
result [expr {[string match "*neither c nor rc*" $r]}] "pex_check: kind lvs is refused" $r

# 16. what the bench includes: the C netlist in a bench checked as R+C, two netlists, none, the
# include resolving outside the flow's build folder
extract
set tbw [file join $tdir tb_tleaf_wrong.spice]
::accu::spit $tbw ".include ../../build/layout/tleaf/tleaf.c.spice\n"
fails rc "a bench that includes the C netlist, checked as the R+C one" "*includes ../../build/layout/tleaf/tleaf.c.spice, not the R+C extraction of tleaf*" $tbw
::accu::spit $tbw ".include ../../build/layout/tleaf/tleaf.rc.spice\n.inc ../../build/layout/tleaf/tleaf.c.spice\n"
fails rc "a bench that includes both netlists" "*includes 2 netlists under build/layout/*" $tbw
::accu::spit $tbw ".include tleaf.spice\n"
fails rc "a bench that includes no extracted netlist" "*includes 0 netlists under build/layout/*" $tbw
::accu::spit $tbw ".include ../../../build/layout/tleaf/tleaf.rc.spice\n"
fails rc "a bench whose include resolves outside the flow's build folder" "*ACCU_BUILD moved the build folder*" $tbw
fails rc "a bench file that does not exist" "*cannot read the bench*" [file join $tdir tb_none.spice]
passes rc "(the bench's own include, same extraction)"

# ---- the post-extraction tree's capacitors in one order (flow/layout/pex_src.tcl canonical_body)
namespace eval ::pexsrc {}
if {[info procs ::pexsrc::canonical_body] eq ""} { source [file join $::accu::root flow layout pex_src.tcl] }
set b1 {{XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {C0 y a 0.40515f} {C1 a vdd 0.30279f} {C2 y vdd 0.16623f}}
set b2 {{XM1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15} {C0 vdd y 0.16623f} {C1 y a 0.40515f} {C2 a vdd 0.30279f}}
result [expr {[::pexsrc::canonical_body $b1] eq [::pexsrc::canonical_body $b2]}] "pex_src: the same capacitors in two orders, a pair of terminals swapped, give one netlist" "[::pexsrc::canonical_body $b1] | [::pexsrc::canonical_body $b2]"
set b3 [lreplace $b2 1 1 {C0 vdd y 0.16624f}]
result [expr {[::pexsrc::canonical_body $b1] ne [::pexsrc::canonical_body $b3]}] "pex_src: a capacitor of another value gives another netlist" ""
result [expr {[lindex [::pexsrc::canonical_body $b2] 0] eq [lindex $b2 0] && [llength [::pexsrc::canonical_body $b2]] == 4}] "pex_src: devices keep their place, no line lost" ""
summary
