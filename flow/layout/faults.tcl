#!/usr/bin/env tclsh
# faults.tcl: planted layout faults. Each is planted by Magic on a COPY of ring_cell.mag in
# build/layout/faults/<fault>/ (never on the committed source) and must be caught:
#   size   the cross-coupled nfet pair KN1/KN2 drawn W=1.0 instead of 0.84 -> LVS property error
#   short  a met1 bridge from the outp horizontal to the outn strap -> LVS fails
#   open   the met1 strap of one pfet drain contact of outp cut     -> LVS fails
#   space  the outp horizontal grown to 0.10 um from the outn strap -> Magic DRC count > 0
#                                                 (and KLayout m1.2, as the leaf checks run it)
# Coordinates come from the leaf's layout script (::ring_cell::geo, ::ring_cell::ys).
# Usage: tclsh flow/layout/faults.tcl <fault|all>   one "PASS  fault <f>" / "FAIL  fault <f>: why"
# line per fault; exit 1 when a fault is not caught.
source [file join [file dirname [info script]] common.tcl]

namespace eval ::lay::fault {
    variable leaf ring_cell
    variable names {size short open space}
}

# plant: copy the leaf into the fault's folder and apply the Magic edit text (which sees the
# kit and the leaf script: $g = ::<leaf>::geo, $x0, $v = ::<leaf>::ys, $TA)
proc ::lay::fault::plant {name edit} {
    variable leaf
    set dir [::lay::rundir $leaf $name]
    file delete -force $dir
    ::lay::stage $leaf $dir
    set txt "if {\[catch {\n"
    append txt "source [file join $::lay::dir lk.tcl]\n"
    append txt "source [::lay::get $leaf script]\n"
    append txt "load $leaf\n"
    append txt "set g \[::${leaf}::geo\]; set x0 \[dict get \$g x0\]; set v \[::${leaf}::ys\]\n"
    append txt "set TA \$::${leaf}::TA\n"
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

# edits: the Magic text planting each fault (coordinates from the leaf script)
proc ::lay::fault::edit {name} {
    switch -- $name {
        size {
            # widen the pair's W=0.84 nfet island (KN1, KN2) to W=1.0 (upwards, under its gates)
            return {
                set kt [dict get $v kt]
                ::lk::r ndiffusion [expr {$x0 - 0.145}] $kt [expr {$x0 + 1.105}] [expr {$kt + 0.16}]
            }
        }
        short {
            # a met1 bridge at TA from the outp strap (x0) to the outn strap (x0 + 0.96)
            return {
                ::lk::r metal1 $x0 [expr {$TA - 0.13}] [expr {$x0 + 0.96}] [expr {$TA + 0.13}]
            }
        }
        open {
            # cut the met1 strap of half P's outer outp pfet contact (k=2) between the
            # pfets and the outp horizontal
            return {
                set x [::ring_cell::hx P 2]
                set yc [expr {([dict get $v pb] + $TA)/2.0}]
                box [::lk::f [expr {$x - 0.2}]]um [::lk::f [expr {$yc - 0.05}]]um [::lk::f [expr {$x + 0.2}]]um [::lk::f [expr {$yc + 0.05}]]um
                erase metal1
            }
        }
        space {
            # grow the outp horizontal towards the outn strap, leaving 0.10 um (met1.2 is 0.14)
            return {
                ::lk::r metal1 $x0 [expr {$TA - 0.13}] [expr {$x0 + 0.96 - 0.115 - 0.10}] [expr {$TA + 0.13}]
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
            # KLayout as the leaf checks run it (::lay::klayout_batch): the marker must come
            # back to the leaf as a met1 spacing error
            set r [dict get [::lay::klayout_batch [list [list $leaf [file join $dir $leaf.gds]]] \
                                 [file join $dir kbatch]] $leaf]
            if {[lindex $r 0] ne "OK"} { error [lindex $r 1] }
            lassign $r - nk cats
            set km [dict exists $cats m1.2]
            return [list [expr {$n > 0 && $sp && $nk > 0 && $km}] "Magic DRC count $n ([join $why {; }]), KLayout $nk ($cats)"]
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
