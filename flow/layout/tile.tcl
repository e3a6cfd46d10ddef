#!/usr/bin/env tclsh
# tile.tcl: the tiling check: the leaves of ::lay::tile_rows abutted in a row and in a second
# row flipped onto the shared vdd rail, Magic full DRC == 0 (build/layout/tile/).
# One line "PASS  drc/magic tiled leaves == 0" or "FAIL  ...: why"; exit 1 on failure.
#   tclsh flow/layout/tile.tcl
source [file join [file dirname [info script]] common.tcl]
set name "drc/magic tiled leaves == 0"
if {[catch {::lay::tile_drc {*}$::lay::tile_rows} r]} {
    puts "FAIL  $name: $r"; exit 1
}
lassign $r n why
if {[::lay::drc_clean $n]} { puts "PASS  $name"; exit 0 }
puts "FAIL  $name: $n errors: [join $why {; }]"
exit 1
