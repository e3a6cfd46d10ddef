# ring_cell_layout.tcl: hand placement of the coarse-ring delay cell (ring_cell.spice),
# drawn directly (no routing channel) with the layout kit's primitives (flow/layout/lk.tcl:
# rectangles, rails/taps, labels); writes ring_cell.mag next to this file.
#
# Compact style, for speed (the extracted ring's tau): every gate is a vertical poly column
# on one 0.48 um pitch (contact-gate-contact at the minimum licon-to-gate spacing, so every
# source/drain diffusion is 0.28 um wide), and the gates of the two rows share columns.
# Left to right: half P (outp, drawn right to left) | cross-coupled pair | half N (outn,
# the mirror image of P). Per half, contacts k=0..8 from the pair outwards, gates j=1..8
# (gate j between contacts j-1 and j):
#   pfet row (W=7 devices as 2 fingers of 3.5; four pp contacts, the minimum):
#     vdd |sn| pp |s| out |in2| pp |s| out |in2| pp |in1| vdd |sn| pp |in1| vdd
#     (PP2 = j1,j7; PP4 = j2,j4; PP3 = j3,j5; PP1 = j6,j8)
#   nfet row (W=3.5, single fingers) under the columns j4..j7, which run on from the pfets:
#     vss |s| np2 |in2| out |in1| np1 |sn| vss      (NP4, NP3, NP1, NP2)
# The fingers of in2 (j3, j5) and of in1 (j6, j8) are joined by one li track TA just under
# the pfets; s (j2, j4) and sn (j1, j7) run down below the nfets to two li tracks that
# cross the whole cell (so nothing but the outputs crosses the pair). out is a short met1
# net: straps stacked on its three drain contacts (mcon on licon) and one horizontal at TA
# to the pair; pp is a met1 bar stacked on its four contacts at the top of the pfets; the
# nfet sources go to the vss rail by met1 straps.
# Cross-coupled pair between the halves (W=0.84, nfets top-aligned under the jumpers,
# pfets bottom-aligned at the pfet row's bottom, shared gate columns):
#   outp |outn| vss/vdd |outp| outn   (KN2/KP2 left, KN1/KP1 right); its gates are joined
#   to the opposite drains by two short li jumpers, its drains by met1 straps.
# Extracted 8-cell ring (tb_ring_pex, tt/27C): 137.5 ps (schematic 116.6; the previous
# channel-routed cell 163.9). Of the 21 ps: drain/source junctions 10.5 (the minimum for
# this netlist: 0.28 um diffusions, shared contacts), wiring 10.4.
namespace eval ::ring_cell {
    variable ports {in1p in1n in2p in2n s sn outp outn vdd vss}
    variable P   0.48        ;# column pitch
    variable XP  0.35        ;# half P: contact k=8 (the cell's first contact)
    variable TA  7.77        ;# li track of in1/in2, and the out met1 horizontals
    variable Yxn 7.35        ;# pair's outn jumper (the outp jumper is at TA)
    variable Ys  3.50        ;# bottom li track of s
    variable Ysn 3.08        ;# bottom li track of sn
    variable WN  3.5
    variable WP  3.5
    variable WK  0.84
    variable L   0.2         ;# channel length of the main devices (poly width)
    variable LK  0.2         ;# channel length of the cross-coupled pair
    # net names per half: in1 in2 out pp
    variable half {P {in1 in1n in2 in2n out outp pp pp} N {in1 in1p in2 in2p out outn pp pn}}
    # pfet row contacts k=0..8 and gates j=1..8 (roles); nfet contacts; gates on the nfets
    variable pc {vdd pp out pp out pp vdd pp vdd}
    variable pg {sn s in2 s in2 in1 sn in1}
    variable nc {3 vss 5 out 7 vss}
    variable nj {4 5 6 7}
    variable trk {in1 TA in2 TA s Ys sn Ysn}
}

# geo: the cell's coordinates (dict): the pair's outp contact x0, the first contact of each
# half, the width
proc ::ring_cell::geo {} {
    variable P; variable XP
    set xp [expr {$XP + 8*$P}]                   ;# half P: contact k=0
    set x0 [expr {$xp + 0.56}]                   ;# pair: outp contact
    set xn [expr {$x0 + 0.96 + 0.56}]            ;# half N: contact k=0
    set w  [expr {$::lk::G*ceil(($xn + 8*$P + 0.145 + 0.18 + 0.005)/$::lk::G - 1e-6)}]
    return [dict create xp $xp x0 $x0 xn $xn w $w]
}

# hx: x of contact k (integer) or gate j (k = j - 0.5) of half h
proc ::ring_cell::hx {h k} {
    variable P
    set g [geo]
    if {$h eq "P"} { return [expr {[dict get $g xp] - $P*$k}] }
    return [expr {[dict get $g xn] + $P*$k}]
}

# ys: the vertical plan (dict)
proc ::ring_cell::ys {} {
    variable TA; variable WN; variable WP; variable WK; variable Yxn
    set pt $::lk::Y(pt)
    set d [dict create pt $pt pb [expr {$pt - $WP}]]
    # nfet top: TA's pads keep li.3 from the nfet contacts' li (which ends 0.02 above)
    set nt [expr {$TA - 0.165 - 0.17 - 0.02}]
    dict set d nt $nt; dict set d nb [expr {$nt - $WN}]
    # the pair: nfets under its lower jumper, pfets at the pfet row's bottom
    set kt [expr {$Yxn - 0.165 - 0.17 - 0.02}]
    dict set d kt $kt; dict set d kb [expr {$kt - $WK}]
    dict set d qb [dict get $d pb]; dict set d qt [expr {[dict get $d pb] + $WK}]
    dict set d ntapc [expr {($::lk::Y(ntap0) + $::lk::Y(ntap1))/2.0 + 0.085}]
    return $d
}

# dcont: a diffusion contact at x over y0..y1 (the diffusion's extent) with its li;
# mcon: "top"/"bottom" stacks an mcon on that end of the contact; li: {lo hi} overrides
# the li extent
proc ::ring_cell::dcont {type x y0 y1 {mcon ""} {li ""}} {
    ::lk::r $type [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    if {$li eq ""} { set li [list [expr {$y0 - 0.02}] [expr {$y1 + 0.02}]] }
    ::lk::r locali [expr {$x - 0.085}] [lindex $li 0] [expr {$x + 0.085}] [lindex $li 1]
    if {$mcon eq "top"} {
        ::lk::r viali [expr {$x - 0.085}] [expr {$y1 - 0.23}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
    } elseif {$mcon eq "bottom"} {
        ::lk::r viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y0 + 0.23}]
    }
}

# m1v: a vertical met1 strap at x from y0 to y1 (0.23 wide: encloses an mcon)
proc ::ring_cell::m1v {x y0 y1} {
    ::lk::r metal1 [expr {$x - 0.115}] [expr {min($y0, $y1)}] [expr {$x + 0.115}] [expr {max($y0, $y1)}]
}

# pad: a poly contact on the gate column at x, centred at y (poly, licon, li)
proc ::ring_cell::pad {x y} {
    ::lk::r poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    ::lk::r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    ::lk::r locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# draw: paint the whole cell and label its ports
proc ::ring_cell::draw {} {
    variable P; variable TA; variable Yxn; variable Ys; variable Ysn; variable half; variable pc; variable pg
    variable nc; variable nj; variable trk; variable ports; variable L; variable LK
    set v [ys]
    dict with v {}
    set g [geo]
    set x0 [dict get $g x0]; set w [dict get $g w]
    set rail $::lk::Y(rail)
    ::lk::rails_taps 0 $w
    set span [dict create]      ;# net -> list of {x y} pads on its track
    foreach h {P N} {
        set nm [dict get $half $h]
        # pfet row: diffusion, contacts (out: mcon at the bottom, pp: at the top), pp bar
        ::lk::r pdiffusion [expr {min([hx $h 0], [hx $h 8]) - 0.145}] $pb \
                           [expr {max([hx $h 0], [hx $h 8]) + 0.145}] $pt
        for {set k 0} {$k <= 8} {incr k} {
            set x [hx $h $k]
            switch -- [lindex $pc $k] {
                vdd { dcont pdcontact $x $pb $pt "" [list [expr {$pb - 0.02}] $ntapc] }
                out {
                    dcont pdcontact $x $pb $pt bottom
                    m1v $x [expr {$pb + 0.29}] [expr {$TA - 0.13}]
                }
                pp  { dcont pdcontact $x $pb $pt top }
            }
        }
        set kp {}
        for {set k 0} {$k <= 8} {incr k} { if {[lindex $pc $k] eq "pp"} { lappend kp [hx $h $k] } }
        ::lk::r metal1 [expr {[tcl::mathfunc::min {*}$kp] - 0.115}] [expr {$pt - 0.29}] \
                       [expr {[tcl::mathfunc::max {*}$kp] + 0.115}] $pt
        # nfet row under the gates nj
        set ka [expr {[lindex $nj 0] - 1}]; set kz [lindex $nj end]
        ::lk::r ndiffusion [expr {min([hx $h $ka], [hx $h $kz]) - 0.145}] $nb \
                           [expr {max([hx $h $ka], [hx $h $kz]) + 0.145}] $nt
        foreach {k role} $nc {
            set x [hx $h $k]
            if {$role eq "out"} {
                dcont ndcontact $x $nb $nt top
                m1v $x [expr {$nt - 0.29}] [expr {$TA + 0.13}]
            } else {
                dcont ndcontact $x $nb $nt bottom
                m1v $x [expr {$nb + 0.29}] 0
            }
        }
        # gates: every column reaches from the pfet row's top to its pad (on TA above the
        # nfets, or on a bottom track below them); the columns nj cross the nfets
        for {set j 1} {$j <= 8} {incr j} {
            set x [hx $h [expr {$j - 0.5}]]
            set role [lindex $pg [expr {$j - 1}]]
            set ty [set [dict get $trk $role]]
            ::lk::r poly [expr {$x - $L/2}] [expr {$ty - 0.165}] [expr {$x + $L/2}] [expr {$pt + 0.13}]
            if {$j in $nj && $ty > $nt} {
                ::lk::r poly [expr {$x - $L/2}] [expr {$nb - 0.13}] [expr {$x + $L/2}] $ty
            }
            pad $x $ty
            set net [expr {$role in {s sn} ? $role : [dict get $nm $role]}]
            dict lappend span $net [list $x $ty]
        }
        # out horizontal at TA: from the half's out contacts to the pair's strap
        set xs [list [hx $h [lindex $nc [expr {[lsearch $nc out] - 1}]]] [expr {$h eq "P" ? $x0 : $x0 + 0.96}]]
        ::lk::r metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.115}] [expr {$TA - 0.13}] \
                       [expr {[tcl::mathfunc::max {*}$xs] + 0.115}] [expr {$TA + 0.13}]
    }
    # gate li tracks
    dict for {net pts} $span {
        set xs [lmap p $pts {lindex $p 0}]
        set ty [lindex $pts 0 1]
        ::lk::r locali [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] [expr {$ty - 0.085}] \
                       [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$ty + 0.085}]
    }
    # cross-coupled pair
    ::lk::r ndiffusion [expr {$x0 - 0.145}] $kb [expr {$x0 + 1.105}] $kt
    ::lk::r pdiffusion [expr {$x0 - 0.145}] $qb [expr {$x0 + 1.105}] $qt
    foreach dx {0 0.96} {
        set x [expr {$x0 + $dx}]
        dcont ndcontact $x $kb $kt top
        dcont pdcontact $x $qb $qt bottom
        m1v $x [expr {$kt - 0.29}] [expr {$qb + 0.29}]
    }
    set x [expr {$x0 + 0.48}]
    dcont ndcontact $x $kb $kt bottom
    m1v $x [expr {$kb + 0.29}] 0
    dcont pdcontact $x $qb $qt "" [list [expr {$qb - 0.02}] $ntapc]
    # gates: x0+0.24 = outn (KN2/KP2), x0+0.72 = outp (KN1/KP1)
    foreach {dx yp} [list 0.24 $Yxn 0.72 $TA] {
        set x [expr {$x0 + $dx}]
        ::lk::r poly [expr {$x - $LK/2}] [expr {$kb - 0.13}] [expr {$x + $LK/2}] [expr {$qt + 0.13}]
        pad $x $yp
    }
    # jumpers: outp drain (x0) -> outp gate (x0+0.72) at TA; outn drain (x0+0.96) -> outn
    # gate (x0+0.24) at Yxn
    ::lk::r locali [expr {$x0 - 0.085}] [expr {$TA - 0.085}] [expr {$x0 + 0.805}] [expr {$TA + 0.085}]
    ::lk::r viali [expr {$x0 - 0.085}] [expr {$TA - 0.085}] [expr {$x0 + 0.085}] [expr {$TA + 0.085}]
    ::lk::r locali [expr {$x0 + 0.155}] [expr {$Yxn - 0.085}] [expr {$x0 + 1.045}] [expr {$Yxn + 0.085}]
    ::lk::r viali [expr {$x0 + 0.875}] [expr {$Yxn - 0.085}] [expr {$x0 + 1.045}] [expr {$Yxn + 0.085}]
    ::lk::flush
    # ports
    set i 1
    foreach p $ports {
        switch -- $p {
            vss { ::lk::lab vss metal1 0 0 $w $rail $i }
            vdd { ::lk::lab vdd metal1 0 [expr {$::lk::Y(H) - $rail}] $w $::lk::Y(H) $i }
            outp - outn {
                set x [expr {$p eq "outp" ? $x0 : $x0 + 0.96}]
                ::lk::lab $p metal1 [expr {$x - 0.115}] [expr {$TA - 0.13}] [expr {$x + 0.115}] [expr {$TA + 0.13}] $i
            }
            default {
                lassign [lindex [dict get $span $p] 0] x ty
                ::lk::lab $p locali [expr {$x - 0.085}] [expr {$ty - 0.085}] [expr {$x + 0.085}] [expr {$ty + 0.085}] $i
            }
        }
        incr i
    }
}

if {[info exists ::leaf] && $::leaf eq "ring_cell"} {
    ::lk::new_cell ring_cell
    ::ring_cell::draw
    ::lk::save_cell [file dirname [info script]] ring_cell
}
