#!/usr/bin/env tclsh
# faults.tcl: planted layout faults. Each is planted by Magic on a COPY of ring_cell.mag in
# build/layout/faults/<fault>/ (never on the committed source) and must be caught:
#   size   the cross-coupled nfet pair KN1/KN2 drawn W=1.0 instead of 0.84 -> LVS property error
#   short  a met1 strap between two signal tracks                   -> LVS fails
#   open   one pfet drain stub of outp cut (li erased)               -> LVS fails
#   space  a met1 track widened to 0.10 um from its neighbour track  -> Magic DRC count > 0
#                                                                    (and KLayout m1.2)
# Usage: tclsh flow/layout/faults.tcl <fault|all>   one "PASS  fault <f>" / "FAIL  fault <f>: why"
# line per fault; exit 1 when a fault is not caught.
source [file join [file dirname [info script]] common.tcl]

namespace eval ::lay::fault {
    variable leaf ring_cell
    variable names {size short open space}
}

# plant: copy the leaf into the fault's folder and apply the Magic edit text (which sees the
# kit, the leaf's spec and its plan in $pl)
proc ::lay::fault::plant {name edit} {
    variable leaf
    set dir [::lay::rundir $leaf $name]
    file delete -force $dir
    ::lay::stage $leaf $dir
    set txt "if {\[catch {\n"
    append txt "source [file join $::lay::dir lk.tcl]\n"
    append txt "source [::lay::get $leaf script]\n"
    append txt "load $leaf\n"
    append txt "set pl \[::lk::plan \$::${leaf}::spec\]\n"
    append txt "$edit\n"
    append txt "::lk::flush\n"
    append txt "save $leaf\n"
    append txt "puts PLANTED\n"
    append txt "} e\]} { puts \"PLANTERROR \$e\" }\n"
    set log [::lay::magic $dir plant $txt]
    if {![string match *PLANTED* $log] || [string match *PLANTERROR* $log]} {
        error "planting fault $name failed (see $dir/plant.log)"
    }
    return $dir
}

# edits: the Magic text planting each fault (coordinates from the leaf's own plan)
proc ::lay::fault::edit {name} {
    switch -- $name {
        size {
            # widen the W=0.84 nfet island (KN1, KN2) to W=1.0
            return {
                foreach isl [dict get $pl nisl] {
                    lassign $isl xa xb W
                    if {abs($W - 0.84) < 1e-6} {
                        ::lk::r ndiffusion [expr {$xa - 0.145}] [expr {$::lk::Y(nb) + $W}] [expr {$xb + 0.145}] [expr {$::lk::Y(nb) + 1.0}]
                    }
                }
            }
        }
        short {
            # a vertical met1 strap from the outp track to the outn track where both run
            return {
                set ya [::lk::ty [dict get $pl track outp]]; set yb [::lk::ty [dict get $pl track outn]]
                lassign [dict get $pl iv outp] a1 b1; lassign [dict get $pl iv outn] a2 b2
                set x [expr {(max($a1, $a2) + min($b1, $b2))/2.0}]
                if {min($b1, $b2) < max($a1, $a2)} { error "outp and outn tracks do not overlap" }
                ::lk::r metal1 [expr {$x - 0.07}] [expr {min($ya, $yb)}] [expr {$x + 0.07}] [expr {max($ya, $yb)}]
            }
        }
        open {
            # cut the li stub of the first pfet-side outp contact halfway to its track
            return {
                set y [::lk::ty [dict get $pl track outp]]
                foreach t [dict get $pl nets outp] {
                    lassign $t side x kind
                    if {$side eq "p" && $kind eq "c"} break
                }
                set yc [expr {$y + 0.5}]
                box [::lk::f [expr {$x - 0.1}]]um [::lk::f [expr {$yc - 0.1}]]um [::lk::f [expr {$x + 0.1}]]um [::lk::f [expr {$yc + 0.1}]]um
                erase locali
            }
        }
        space {
            # grow the outp track towards the track above it to 0.10 um (met1.2 is 0.14)
            return {
                set t [dict get $pl track outp]
                set y [::lk::ty $t]
                set above ""
                dict for {n tn} [dict get $pl track] {
                    if {$tn == $t + 1} {
                        lassign [dict get $pl iv outp] a1 b1; lassign [dict get $pl iv $n] a2 b2
                        if {min($b1, $b2) - max($a1, $a2) > 0.6} { set above $n; set xa [expr {max($a1, $a2)}]; set xb [expr {min($b1, $b2)}] }
                    }
                }
                if {$above eq ""} { error "no track above outp to crowd" }
                ::lk::r metal1 $xa [expr {$y + 0.13}] [expr {$xa + 0.5}] [expr {$y + 0.42 - 0.13 - 0.10}]
            }
        }
        default { error "unknown fault '$name' (known: $::lay::fault::names)" }
    }
}

# check: plant one fault and run the check that must catch it; returns {caught why}
proc ::lay::fault::check {name} {
    variable leaf
    set dir [plant $name [edit $name]]
    switch -- $name {
        size {
            ::lay::ext $leaf $dir 0
            lassign [::lay::lvs $leaf $dir] ok why
            set prop [string match -nocase "*property*" $why]
            return [list [expr {!$ok && $prop}] "LVS: [expr {$ok ? "clean" : $why}]"]
        }
        short - open {
            ::lay::ext $leaf $dir 0
            lassign [::lay::lvs $leaf $dir] ok why
            return [list [expr {!$ok}] "LVS: [expr {$ok ? "clean" : $why}]"]
        }
        space {
            lassign [::lay::drc $leaf $dir] n why
            set sp [string match "*Metal1 spacing*" $why]
            lassign [::lay::klayout $leaf $dir] nk cats
            return [list [expr {$n > 0 && $sp && $nk > 0}] "Magic DRC count $n ([join $why {; }]), KLayout $nk ($cats)"]
        }
    }
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 1} { ::accu::die "usage: faults.tcl <[join $::lay::fault::names |]|all>" }
    set todo [expr {[lindex $argv 0] eq "all" ? $::lay::fault::names : $argv}]
    set bad 0
    foreach f $todo {
        if {[catch {::lay::fault::check $f} r]} {
            puts "FAIL  fault $f: $r"; incr bad
        } elseif {[lindex $r 0]} {
            puts "PASS  fault $f caught: [lindex $r 1]"
        } else {
            puts "FAIL  fault $f not caught: [lindex $r 1]"; incr bad
        }
    }
    exit [expr {$bad ? 1 : 0}]
}
