#!/usr/bin/env tclsh
# klayout_drc.tcl: KLayout DRC of one leaf's GDS with the kit deck (sky130A_mr.drc, feol, beol,
# offgrid; no density on a leaf). Needs the GDS of magic_drc.tcl.
#   tclsh flow/layout/klayout_drc.tcl <leaf>    prints "klayout_drc <leaf> <items>", exit 1 if > 0
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] != 1} { ::accu::die "usage: klayout_drc.tcl <leaf>" }
set leaf [lindex $argv 0]
set dir [::lay::rundir $leaf]
if {[catch {lassign [::lay::klayout $leaf $dir] n cats} e]} { ::accu::die $e }
::accu::spit [file join $dir klayout_drc.result] "$n\n$cats\n"
puts "klayout_drc $leaf $n"
dict for {c k} $cats { puts "  $c: $k" }
exit [expr {[::lay::drc_clean $n] ? 0 : 1}]
