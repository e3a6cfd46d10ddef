#!/usr/bin/env tclsh
# pex_digest.tcl: a leaf's extraction is current only when it was made from the same .mag
# content (the leaf's and its subcells') and the same extraction recipe (::lay::ext_text): the
# digest ::lay::ext_result records beside it (flow/layout/digest.tcl), never file times. Held
# through both users: flow/layout/pex_src.tcl (::pexsrc::stale: re-extract) and
# flow/layout/pex_check.tcl (::pexcheck::check: the post-extraction benches fail).
# No Magic run: a scratch leaf 'tleaf' with a subcell 'tsub' (hand-written .mag files, a
# synthetic C netlist) in build/tests/pex_digest/, recorded through ::lay::stage and
# ::lay::ext_result as an extraction records it. Cases: the digest matching (current, also
# when the .mag is touched newer), the leaf's or the subcell's .mag changed by one byte and
# given an older time, the recipe changed, no digest, a garbled digest (each not current),
# and a failed extraction records none.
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

# extract: what an extraction of tleaf leaves: the staged .mag copies, the netlists, and the
# digest ::lay::ext_result records (rc 1: the R+C netlist too, as check_leaf.tcl extracts)
proc extract {} {
    file delete -force $::dir
    ::lay::stage tleaf $::dir
    foreach s {lvs c rc} { ::accu::spit [file join $::dir tleaf.$s.spice] $::cnet }
    ::lay::ext_result tleaf $::dir 1 "EXTDONE\nRCDONE\n" ext.log
}

# verdicts: {stale check} of the extraction: stale 1/0 from pex_src, check "ok" or its error
proc verdicts {} {
    set st [::pexsrc::stale tleaf]
    set ck [expr {[catch {::pexcheck::check tleaf tdir y} e] ? $e : "ok"}]
    return [list $st $ck]
}

# expect: one PASS/FAIL line per user (pex_src, pex_check) of a case
proc expect {what current {why ""}} {
    lassign [verdicts] st ck
    if {$current} {
        result [expr {$st == 0}] "pex_src: $what -> current (not re-extracted)" "::pexsrc::stale says stale"
        result [expr {$ck eq "ok"}] "pex_check: $what -> the bench passes" $ck
    } else {
        result [expr {$st == 1}] "pex_src: $what -> not current (re-extracted)" "::pexsrc::stale says current"
        result [expr {$ck ne "ok" && [string match "*stale extraction*$why*" $ck]}] \
            "pex_check: $what -> the bench FAILs naming '$why'" "check said: $ck"
    }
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

summary
