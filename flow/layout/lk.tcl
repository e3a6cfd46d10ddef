# lk.tcl: accu-tick layout kit, the drawing procs behind the hand-placed Magic leaves.
# Sourced inside Magic (sky130A tech) by blocks/*/*_layout.tcl (the placement of each leaf
# is written there by hand; this file turns it into rule-correct geometry).
#
# Cell style (every leaf, so leaves tile by abutment):
#   * height H (12.34 um), vss rail met1 at the bottom (0..0.48), vdd rail met1 at the top;
#   * a p-tap strip under the vss rail and an n-tap strip (in the n-well) under the vdd rail,
#     contacted to the rails, in every leaf (LU / nwell.4 clean alone and tiled);
#   * nfets in a row above the vss rail (diffusions bottom-aligned at Y(nb)), pfets in a row
#     under the vdd rail (top-aligned at Y(pt)), the n-well from just below the pfets to H;
#     leaf widths are multiples of G = 0.46 um;
#   * each row is a sequence of diffusion islands; neighbours in an island are spaced by the
#     rules they meet (see gap), so source/drain diffusions are as small as the routing allows;
#   * between the rows a routing channel of NT horizontal met1 tracks; every non-supply
#     terminal goes by a vertical li stub to an mcon on its net's track (tracks chosen by a
#     constrained left-edge router: where an nfet-side and a pfet-side stub are closer than
#     li spacing, the nfet-side net's track lies lower); supply contacts go straight to the
#     tap strip / rail in li;
#   * leaves made of other leaves (fine_latch, phase_flop, cnt_flop) place blocks side by
#     side (their own devices drawn flat by the same kit, gate leaves as subcells) and join
#     the blocks' tracks with via1 + a vertical met2 stub + via2 to horizontal met3 tracks.
# A row is a list of islands, "+d" (d um more space) and "@x" (start at x um or later); an
# island is {W item item ...} where an item is a word (a contact on that net) or a pair
# {gate_net L} (a gate). Two gates in a row are a series stack without a contact between
# them (single-finger devices only: fingers of one device must share all their nodes for
# LVS to merge them, so multi-finger stacks get contacts on every node).
namespace eval ::lk {
    variable G     0.46     ;# column pitch
    variable NT    8        ;# met1 tracks in the channel
    variable WNMAX 3.5      ;# widest nfet finger
    variable WPMAX 3.5      ;# widest pfet finger
    variable MARGIN 0.35    ;# left edge of a block to its first item
    variable SLOTR  0.69    ;# a parent's pin slot lies within this of its net's terminals
    variable LAYERS {nwell ndiffusion pdiffusion psubstratepdiff nsubstratendiff poly locali
                     ndcontact pdcontact psubstratepcontact nsubstratencontact polycont
                     viali metal1 via1 metal2 via2 metal3}
    variable Y
    # vertical plan (um), all leaves
    set Y(rail)   0.48
    set Y(tap0)   0.115 ;  set Y(tap1)  0.365        ;# p-tap diffusion
    set Y(tapc0)  0.155 ;  set Y(tapc1) 0.325        ;# p-tap contact / li strip
    set Y(nb)     0.68                               ;# nfet diffusion bottom
    set Y(npc)    [expr {$Y(nb) + $WNMAX + 0.19}]    ;# nfet gate contact bottom
    set Y(t0)     [expr {$Y(npc) + 0.085 + 0.21}]    ;# track 0 centre
    set Y(tN)     [expr {$Y(t0) + 0.42*($NT-1)}]     ;# last track centre
    set Y(ppc)    [expr {$Y(tN) + 0.21 - 0.085}]     ;# pfet gate contact bottom
    set Y(pb)     [expr {$Y(ppc) + 0.17 + 0.235}]    ;# lowest pfet diffusion bottom
    set Y(pt)     [expr {$Y(pb) + $WPMAX}]           ;# pfet diffusion top
    set Y(ntap0)  [expr {$Y(pt) + 0.275}]            ;# n-tap diffusion
    set Y(ntap1)  [expr {$Y(ntap0) + 0.25}]
    set Y(H)      [expr {$Y(ntap1) + 0.18}]          ;# cell height (n-well top)
    set Y(nw0)    [expr {$Y(pb) - 0.18}]             ;# n-well bottom
    variable H $Y(H)
}

# f: a coordinate rounded to the 5 nm grid, as Magic wants it
proc ::lk::f {v} { return [format %.3f [expr {round($v*200.0)/200.0}]] }

# r: queue the rectangle (x1,y1)-(x2,y2) (um) of a layer; flush paints the queue
proc ::lk::r {layer x1 y1 x2 y2} {
    variable buf
    lappend buf($layer) [list [f $x1] [f $y1] [f $x2] [f $y2]]
}

# flush: paint the queued rectangles bottom layer first, contacts after the layers they
# join (Magic turns a contact painted over by one of its own layers into plain layers)
proc ::lk::flush {} {
    variable buf; variable LAYERS
    foreach l [array names buf] { if {$l ni $LAYERS} { error "layer $l not in the paint order" } }
    foreach layer $LAYERS {
        if {![info exists buf($layer)]} continue
        foreach b $buf($layer) {
            lassign $b x1 y1 x2 y2
            box ${x1}um ${y1}um ${x2}um ${y2}um
            paint $layer
        }
    }
    array unset buf
}

# lab: put a label (and optionally make it port number idx) on a rectangle
proc ::lk::lab {name layer x1 y1 x2 y2 {idx ""}} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {$idx ne ""} { port make $idx }
}

# Spacing between neighbours in a row (um, centre to centre), from the rules they meet:
#   contact-gate  L/2 + 0.055 (licon.11) + 0.085, and 0.34 (li.3 between the contact's li
#                 stub and the gate-contact li pad) when the contact is not a supply
#   gate-gate     pad + pad + 0.21 (poly.2 between the 0.27-wide gate-contact pads),
#                 also across a contact
#   island-island 0.145 + 0.27 (diff/tap.3) + 0.145

# is_sig: a net that has a stub into the channel (everything but the supplies)
proc ::lk::is_sig {net} { return [expr {$net ni {vss vdd}}] }

# pad: half width of a gate's poly at its contact
proc ::lk::pad {L} { return [expr {max($L/2.0, 0.135)}] }

# gap: centre-to-centre distance of two neighbour items a b ({c net} or {g net L})
proc ::lk::gap {a b} {
    lassign $a ka na la; lassign $b kb nb lb
    if {$ka eq "g" && $kb eq "g"} {
        return [expr {max([pad $la] + [pad $lb], ($la + $lb)/2.0) + 0.21}]
    }
    if {$ka eq "c" && $kb eq "c"} { return 0.56 }
    if {$ka eq "c"} { set L $lb; set cn $na } else { set L $la; set cn $nb }
    set d [expr {$L/2.0 + 0.14}]
    if {[is_sig $cn]} { set d [expr {max($d, 0.34)}] }
    return $d
}

# snap: a distance rounded up to the 5 nm grid
proc ::lk::snap {v} { return [expr {ceil($v*200.0 - 1e-6)/200.0}] }

# place_row: the items of one row -> list of {kind x net W L island}, the islands
# {x_first x_last W}, and the rightmost x. Tokens: "+d" adds d um before the next island,
# "@x" starts the next island at x um or later.
proc ::lk::place_row {row side} {
    variable WNMAX; variable WPMAX; variable MARGIN
    set items {}; set islands {}; set k 0
    set min $MARGIN          ;# where the next island may start
    set lastg ""             ;# last gate {x L}
    set lastx ""
    foreach isl $row {
        if {[regexp {^\+([0-9.]+)$} $isl -> d]} { set min [expr {$min + $d}]; continue }
        if {[regexp {^@([0-9.]+)$} $isl -> d]} { set min [expr {max($min, $d)}]; continue }
        set W [lindex $isl 0]
        set wmax [expr {$side eq "n" ? $WNMAX : $WPMAX}]
        if {$W > $wmax + 1e-9} { error "finger W=$W above the row maximum $wmax" }
        if {[llength [lindex $isl 1]] == 2 || [llength [lindex $isl end]] == 2} {
            error "island must start and end with a contact: $isl"
        }
        set prev ""; set x [snap $min]; set first $x
        foreach it [lrange $isl 1 end] {
            set cur [expr {[llength $it] == 2 ? [list g {*}$it] : [list c $it 0]}]
            if {$prev ne ""} {
                set x [snap [expr {$x + [gap $prev $cur]}]]
                if {[lindex $cur 0] eq "g" && $lastg ne ""} {
                    lassign $lastg gx gl
                    set x [snap [expr {max($x, $gx + [pad $gl] + [pad [lindex $cur 2]] + 0.21)}]]
                }
            }
            lassign $cur kind net L
            lappend items [list $kind $x $net $W $L $k]
            if {$kind eq "g"} { set lastg [list $x $L] }
            set prev $cur
        }
        lappend islands [list $first $x $W]
        set min [expr {$x + 0.56}]
        set lastx $x
        incr k
    }
    return [list $items $islands [expr {$lastx eq "" ? 0 : $lastx}]]
}

# plan: places the rows and routes the channel of a block; spec is a dict {n ROW p ROW}
# (supply nets are vss/vdd), optionally {shift {dn dp}}: um added before each row. Without
# a shift, the shifts 0..1 um (step 0.05) giving the fewest tracks, then the narrowest
# block, are searched (they decide which stubs face each other across the channel).
# Returns a dict used by draw_block and by parents (key shift: the shifts used).
proc ::lk::plan {spec} {
    if {[dict exists $spec shift]} {
        lassign [dict get $spec shift] dn dp
        set s2 [dict replace $spec n [concat +$dn [dict get $spec n]] p [concat +$dp [dict get $spec p]]]
        set pl [plan_rows $s2]
        dict set pl shift [list $dn $dp]
        return $pl
    }
    set best ""; set err ""
    for {set i 0} {$i <= 20} {incr i} {
        for {set j 0} {$j <= 20} {incr j} {
            if {$i > 0 && $j > 0} continue
            set sh [list [expr {$i*0.05}] [expr {$j*0.05}]]
            if {[catch {plan [dict replace $spec shift $sh]} pl]} { set err $pl; continue }
            set key [list [dict get $pl ntracks] [dict get $pl width]]
            if {$best eq "" || [lindex $key 0] < [lindex $bkey 0] ||
                ([lindex $key 0] == [lindex $bkey 0] && [lindex $key 1] < [lindex $bkey 1] - 1e-9)} {
                set best $pl; set bkey $key
            }
        }
    }
    if {$best eq ""} { error "no row shift routes this block: $err" }
    return $best
}

# plan_rows: plan of a spec at fixed row positions (see plan)
proc ::lk::plan_rows {spec} {
    variable NT; variable G; variable MARGIN
    lassign [place_row [dict get $spec n] n] nit nisl nlast
    lassign [place_row [dict get $spec p] p] pit pisl plast
    set width [expr {$G*ceil(([snap [expr {max($nlast, $plast)}]] + 0.145 + 0.18 + 0.005)/$G - 1e-6)}]
    # a block a parent may join gets one more column of room for its pin slots
    if {!([dict exists $spec pins] && ![dict get $spec pins])} { set width [expr {$width + $G}] }
    # signal terminals {side x kind} of each net
    set nets [dict create]
    foreach it $nit {
        lassign $it kind x net
        # a gate on vdd in the nfet row (a tie, e.g. an nfet used as a resistor) gets a track
        # like a signal net and is strapped to the vdd rail by draw_block (tie_strap)
        if {$net eq "vdd" && $kind eq "c"} { error "vdd contact in the nfet row" }
        if {$net eq "vss"} { if {$kind ne "c"} { error "gate on vss in the nfet row" }; continue }
        dict lappend nets $net [list n $x $kind]
    }
    foreach it $pit {
        lassign $it kind x net
        # a gate on vss in the pfet row: a tie, as above (strapped to the vss rail)
        if {$net eq "vss" && $kind eq "c"} { error "vss contact in the pfet row" }
        if {$net eq "vdd"} { if {$kind ne "c"} { error "gate on vdd in the pfet row" }; continue }
        dict lappend nets $net [list p $x $kind]
    }
    # vertical constraints: an nfet-side stub and a pfet-side stub closer than 0.34 in x
    # (li.3) cannot overlap in y: the nfet net's track lies below the pfet net's
    set below [dict create]
    dict for {net terms} $nets { dict set below $net {} }
    dict for {a ta} $nets {
        foreach t1 $ta {
            if {[lindex $t1 0] ne "n"} continue
            dict for {b tb} $nets {
                if {$a eq $b} continue
                foreach t2 $tb {
                    if {[lindex $t2 0] ne "p"} continue
                    if {abs([lindex $t1 1] - [lindex $t2 1]) < 0.34 - 1e-9} {
                        if {$a ni [dict get $below $b]} { dict lappend below $b $a }
                    }
                }
            }
        }
    }
    # x intervals
    set iv [dict create]
    dict for {net terms} $nets {
        set xs [lmap t $terms {lindex $t 1}]
        dict set iv $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    # constrained left-edge, bottom track first; nets sharing a track keep met1 spacing and,
    # unless the spec says {pins 0} (a leaf never used as a subcell), room for the pin slots
    # of a parent (0.62 each side)
    set pins [expr {!([dict exists $spec pins] && ![dict get $spec pins])}]
    set sep [expr {$pins ? 2*($::lk::SLOTR + 0.16) + 0.14 : 0.54}]
    set todo [lsort -command [list ::lk::by_left $iv] [dict keys $nets]]
    set track [dict create]
    set t 0
    while {[llength $todo]} {
        if {$t >= $NT} { error "channel needs more than $NT tracks (left: $todo)" }
        set end -100; set placed {}
        foreach net $todo {
            lassign [dict get $iv $net] lo hi
            if {$lo - $end < $sep} continue
            set ok 1
            foreach a [dict get $below $net] {
                if {![dict exists $track $a] || [dict get $track $a] >= $t} { set ok 0 }
            }
            if {!$ok} continue
            dict set track $net $t; lappend placed $net; set end $hi
        }
        if {![llength $placed]} { error "vertical-constraint cycle among: $todo" }
        set todo [lmap n $todo {expr {$n in $placed ? [continue] : $n}}]
        incr t
    }
    return [dict create nitems $nit pitems $pit nisl $nisl pisl $pisl width $width \
                nets $nets iv $iv track $track ntracks $t]
}

# by_left: sort nets by the left end of their interval
proc ::lk::by_left {iv a b} {
    set d [expr {[lindex [dict get $iv $a] 0] - [lindex [dict get $iv $b] 0]}]
    if {$d < 0} { return -1 } elseif {$d > 0} { return 1 }
    return [string compare $a $b]
}

# width: block width for a plan (a multiple of the column pitch G)
proc ::lk::width {pl} { return [dict get $pl width] }

# ty: y of track t
proc ::lk::ty {t} { variable Y; return [expr {$Y(t0) + 0.42*$t}] }

# seg: x extent of a net's met1 track in a block at x0
proc ::lk::seg {pl x0 net} {
    lassign [dict get $pl iv $net] lo hi
    return [list [expr {$x0 + $lo - 0.2}] [expr {$x0 + $hi + 0.2}]]
}

# mcons: x of the mcons of a net on its track (terminals closer than 0.36 share one,
# joined by an li bridge); returns {mcon_xs bridges}
proc ::lk::mcons {pl net} {
    set xs [lsort -real -unique [lmap t [dict get $pl nets $net] {lindex $t 1}]]
    set out {}; set br {}
    set prev ""
    foreach x $xs {
        if {$prev ne "" && $x - $prev < 0.36} {
            lappend br [list $prev $x]
        } else {
            lappend out $x
        }
        set prev $x
    }
    return [list $out $br]
}

# rails_taps: supply rails, tap strips and n-well over [x0, x0+w]
proc ::lk::rails_taps {x0 w} {
    variable Y; variable G
    set x1 [expr {$x0 + $w}]
    r metal1 $x0 0 $x1 $Y(rail)
    r metal1 $x0 [expr {$Y(H) - $Y(rail)}] $x1 $Y(H)
    r nwell $x0 $Y(nw0) $x1 $Y(H)
    r psubstratepdiff [expr {$x0 + 0.18}] $Y(tap0) [expr {$x1 - 0.18}] $Y(tap1)
    r nsubstratendiff [expr {$x0 + 0.18}] $Y(ntap0) [expr {$x1 - 0.18}] $Y(ntap1)
    set yc0 [expr {($Y(ntap0) + $Y(ntap1))/2 - 0.085}]
    r locali [expr {$x0 + 0.18}] $Y(tapc0) [expr {$x1 - 0.18}] $Y(tapc1)
    r locali [expr {$x0 + 0.18}] $yc0 [expr {$x1 - 0.18}] [expr {$yc0 + 0.17}]
    set n [expr {int(round($w/$G)) - 1}]
    for {set c 0} {$c < $n} {incr c} {
        set x [expr {$x0 + $G*($c + 1)}]
        r psubstratepcontact [expr {$x - 0.085}] $Y(tapc0) [expr {$x + 0.085}] $Y(tapc1)
        r nsubstratencontact [expr {$x - 0.085}] $yc0 [expr {$x + 0.085}] [expr {$yc0 + 0.17}]
        # mcons between the tap contacts (no contact stacked on a contact)
        if {$c < $n - 1} {
            set xm [expr {$x + $G/2}]
            r viali [expr {$xm - 0.085}] $Y(tapc0) [expr {$xm + 0.085}] $Y(tapc1)
            r viali [expr {$xm - 0.085}] $yc0 [expr {$xm + 0.085}] [expr {$yc0 + 0.17}]
        }
    }
}

# draw_block: paint a planned block at x0 (devices, stubs, tracks, rails, taps)
proc ::lk::draw_block {pl x0} {
    variable Y
    set w [width $pl]
    rails_taps $x0 $w
    # diffusions
    foreach {side key} {n nisl p pisl} {
        foreach isl [dict get $pl $key] {
            lassign $isl xa xb W
            set xa [expr {$x0 + $xa - 0.145}]; set xb [expr {$x0 + $xb + 0.145}]
            if {$side eq "n"} {
                r ndiffusion $xa $Y(nb) $xb [expr {$Y(nb) + $W}]
            } else {
                r pdiffusion $xa [expr {$Y(pt) - $W}] $xb $Y(pt)
            }
        }
    }
    # devices; term(side,x) = the end of an item's li towards the channel
    set term [dict create]
    foreach {side key} {n nitems p pitems} {
        foreach it [dict get $pl $key] {
            lassign $it kind xr net W L
            set x [expr {$x0 + $xr}]
            if {$side eq "n"} {
                set d0 $Y(nb); set d1 [expr {$Y(nb) + $W}]
                set pc0 $Y(npc)
                set g0 [expr {$Y(nb) - 0.13}]; set g1 [expr {$pc0 + 0.25}]
            } else {
                set d0 [expr {$Y(pt) - $W}]; set d1 $Y(pt)
                set pc0 $Y(ppc)
                set g0 [expr {$pc0 - 0.08}]; set g1 [expr {$Y(pt) + 0.13}]
            }
            if {$kind eq "c"} {
                set ctype [expr {$side eq "n" ? "ndcontact" : "pdcontact"}]
                set c0 [expr {$d0 + 0.06}]; set c1 [expr {$d1 - 0.06}]
                # a supply contact stops 0.08 short of the channel side of its diffusion, so
                # its li keeps 0.17 from the gate-contact pads next to it
                if {$net eq "vss"} { set c1 [expr {$c1 - 0.08}] }
                if {$net eq "vdd"} { set c0 [expr {$c0 + 0.08}] }
                if {$c1 - $c0 < 0.17} { error "W=$W too narrow for a contact" }
                r $ctype [expr {$x - 0.085}] $c0 [expr {$x + 0.085}] $c1
                set l0 [expr {$c0 - 0.08}]; set l1 [expr {$c1 + 0.08}]
                if {$net eq "vss"} { set l0 $Y(tapc0) }
                if {$net eq "vdd"} { set l1 [expr {($Y(ntap0) + $Y(ntap1))/2 + 0.085}] }
                r locali [expr {$x - 0.085}] $l0 [expr {$x + 0.085}] $l1
                dict set term $side,$xr [expr {$side eq "n" ? $l1 : $l0}]
            } else {
                set hl [expr {$L/2.0}]
                r poly [expr {$x - $hl}] $g0 [expr {$x + $hl}] $g1
                set hp [pad $L]
                r poly [expr {$x - $hp}] [expr {$pc0 - 0.08}] [expr {$x + $hp}] [expr {$pc0 + 0.25}]
                r polycont [expr {$x - 0.085}] $pc0 [expr {$x + 0.085}] [expr {$pc0 + 0.17}]
                r locali [expr {$x - 0.085}] [expr {$pc0 - 0.08}] [expr {$x + 0.085}] [expr {$pc0 + 0.25}]
                dict set term $side,$xr [expr {$side eq "n" ? $pc0 + 0.25 : $pc0 - 0.08}]
            }
        }
    }
    # tracks, stubs, mcons and li bridges
    dict for {net terms} [dict get $pl nets] {
        set y [ty [dict get $pl track $net]]
        lassign [seg $pl $x0 $net] xa xb
        r metal1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
        foreach t $terms {
            lassign $t side xr
            set x [expr {$x0 + $xr}]
            set e [dict get $term $side,$xr]
            if {$side eq "n"} {
                r locali [expr {$x - 0.085}] [expr {min($e, $y - 0.085)}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            } else {
                r locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {max($e, $y + 0.085)}]
            }
        }
        lassign [mcons $pl $net] mx br
        foreach xr $mx {
            set x [expr {$x0 + $xr}]
            r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        foreach b $br {
            lassign $b xa xb
            r locali [expr {$x0 + $xa - 0.085}] [expr {$y - 0.085}] [expr {$x0 + $xb + 0.085}] [expr {$y + 0.085}]
        }
        if {$net in {vdd vss}} { tie_strap $pl $x0 $net $y }
    }
}

# tie_strap: join the track of a gate tied to a supply (a vdd gate in the nfet row, a vss
# gate in the pfet row) to its rail: the track is lengthened to a via1 0.35 right of its
# last terminal (clear of its mcons), a met2 strap runs over the channel and the other row
# to a via1 on the rail (the shapes of route_top's ties). Same-track neighbours are 0.54 or
# more away, the block ends 0.79 or more right of its last item.
proc ::lk::tie_strap {pl x0 net y} {
    variable Y
    lassign [dict get $pl iv $net] lo hi
    set x [expr {$x0 + $hi + 0.35}]
    if {$x + 0.14 > $x0 + [width $pl] - 0.15 + 1e-9} { error "no room for the $net tie strap" }
    foreach {n2 v2} [dict get $pl iv] {
        if {$n2 ne $net && [dict get $pl track $n2] == [dict get $pl track $net] &&
            [lindex $v2 0] > $hi && $x0 + [lindex $v2 0] - 0.2 < $x + 0.16 + 0.14 - 1e-9} {
            error "the $net tie strap runs into $n2"
        }
    }
    set yr [expr {$net eq "vss" ? $Y(rail)/2.0 : $Y(H) - $Y(rail)/2.0}]
    r metal1 [expr {$x0 + $hi}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    r metal2 [expr {$x - 0.14}] [expr {min($y, $yr) - 0.16}] [expr {$x + 0.14}] [expr {max($y, $yr) + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$yr - 0.13}] [expr {$x + 0.13}] [expr {$yr + 0.13}]
}

# label_block_ports: port labels of a flat leaf; ports = subckt port list in order
proc ::lk::label_block_ports {pl x0 ports} {
    variable Y
    set w [width $pl]
    set i 1
    foreach p $ports {
        if {$p eq "vss"} {
            lab vss metal1 $x0 0 [expr {$x0 + $w}] $Y(rail) $i
        } elseif {$p eq "vdd"} {
            lab vdd metal1 $x0 [expr {$Y(H) - $Y(rail)}] [expr {$x0 + $w}] $Y(H) $i
        } else {
            if {![dict exists $pl track $p]} { error "port $p has no terminal" }
            set y [ty [dict get $pl track $p]]
            lassign [seg $pl $x0 $p] xa xb
            lab $p metal1 $xa [expr {$y - 0.13}] [expr {$xa + 0.4}] [expr {$y + 0.13}] $i
        }
        incr i
    }
}

# ---- leaves made of blocks ---------------------------------------------------------------
# pin_slots: via1 slots of a net in a block at x0: on the parent's met2 grid (x = k*G + G/2,
# blocks start on multiples of G), within SLOTR of the net's terminals, inside the block,
# 0.215 or more from the net's mcons. Returns a list of {x y}.
proc ::lk::pin_slots {pl x0 net} {
    variable G
    lassign [dict get $pl iv $net] lo hi
    set y [ty [dict get $pl track $net]]
    set w [width $pl]
    lassign [mcons $pl $net] mx
    set out {}
    set k0 [expr {int(floor(($x0 + $lo - $::lk::SLOTR)/$G)) - 1}]
    set k1 [expr {int(ceil(($x0 + $hi + $::lk::SLOTR)/$G)) + 1}]
    for {set k $k0} {$k <= $k1} {incr k} {
        set x [expr {$k*$G + $G/2}]
        if {$x < $x0 + $lo - $::lk::SLOTR - 1e-9 || $x > $x0 + $hi + $::lk::SLOTR + 1e-9} continue
        if {$x < $x0 + 0.23 - 1e-9 || $x > $x0 + $w - 0.23 + 1e-9} continue
        set ok 1
        foreach m $mx { if {abs($x - ($x0 + $m)) < 0.215 - 1e-9} { set ok 0 } }
        if {$ok} { lappend out [list $x $y] }
    }
    return $out
}

# match_slots: give each net of a block its own slot (augmenting-path matching).
# cand: dict net -> list of {x y}; returns dict net -> {x y}
proc ::lk::match_slots {cand} {
    set owner [dict create]
    dict for {net slots} $cand {
        set seen {}
        if {![augment $net $cand owner seen]} { error "no free pin slot for $net" }
    }
    set res [dict create]
    dict for {k net} $owner {
        foreach s [dict get $cand $net] { if {[lindex $s 0] eq $k} { dict set res $net $s } }
    }
    return $res
}

# augment: one augmenting-path search of match_slots (owner: slot x -> net)
proc ::lk::augment {net cand ownerVar seenVar} {
    upvar 1 $ownerVar owner $seenVar seen
    foreach s [dict get $cand $net] {
        set k [lindex $s 0]
        if {$k in $seen} continue
        lappend seen $k
        if {![dict exists $owner $k] || [augment [dict get $owner $k] $cand owner seen]} {
            dict set owner $k $net
            return 1
        }
    }
    return 0
}

# route_top: join block tracks of the parent nets with via1/met2 stubs and met3 tracks.
# blocks: list of {pl x0 map} with map = local net -> parent net. ports: parent subckt
# ports in order (labels: met3 for signal ports, rails for supplies). pairs: {{p q} ...}
# nets routed as mirror pairs of equal wire length (see the row choice below; the lengths
# are left in ::lk::wirelen).
proc ::lk::route_top {blocks width ports {pairs {}}} {
    variable Y
    # parent nets to join: in two or more blocks, or a port
    set nblk [dict create]
    foreach b $blocks {
        dict for {loc par} [lindex $b 2] {
            if {[dict exists [lindex $b 0] track $loc]} { dict incr nblk $par }
        }
    }
    # pins of each such net: one per block holding it, slots matched per block; a block
    # net mapped to a supply (a subcell's signal pin tied to vdd/vss) gets a slot too: a
    # tie (via1, met2 stub to the rail, via1)
    set pins [dict create]
    set ties {}
    foreach b $blocks {
        lassign $b pl x0 map
        set cand [dict create]
        dict for {loc par} $map {
            if {![dict exists $pl track $loc]} continue
            if {$par ni {vdd vss} && [dict get $nblk $par] < 2 && $par ni $ports} continue
            # slots keep the met3 track (0.165 past the via) 0.15 inside the leaf's edges, so
            # abutted leaves keep met3 spacing
            set sl [lmap sx [pin_slots $pl $x0 $loc] {
                expr {[lindex $sx 0] < 0.315 - 1e-9 || [lindex $sx 0] > $width - 0.315 + 1e-9 ? [continue] : $sx}
            }]
            # a mirrored block prefers its slots from the right (the mirror of the unflipped choice)
            if {[dict exists $pl flip] && [dict get $pl flip]} { set sl [lreverse $sl] }
            dict set cand $loc [lmap s $sl {list [format %.3f [lindex $s 0]] [lindex $s 1]}]
        }
        dict for {loc slot} [match_slots $cand] {
            lassign $slot x y
            set par [dict get $map $loc]
            if {$par in {vdd vss}} {
                lappend ties [list $x $y $pl $x0 $loc $par]
            } else {
                dict lappend pins $par [list $x $y $pl $x0 $loc]
            }
        }
    }
    foreach tie $ties {
        lassign $tie x y pl x0 loc par
        set yr [expr {$par eq "vss" ? $Y(rail)/2.0 : $Y(H) - $Y(rail)/2.0}]
        lassign [seg $pl $x0 $loc] sa sb
        r metal1 [expr {min($x - 0.16, $sa)}] [expr {$y - 0.13}] [expr {max($x + 0.16, $sb)}] [expr {$y + 0.13}]
        r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        r metal2 [expr {$x - 0.14}] [expr {min($y, $yr) - 0.16}] [expr {$x + 0.14}] [expr {max($y, $yr) + 0.16}]
        r via1 [expr {$x - 0.13}] [expr {$yr - 0.13}] [expr {$x + 0.13}] [expr {$yr + 0.13}]
    }
    # nets needing met3: two or more pins, or a port
    set rows {}
    set y0 0.9; set pitch 0.63
    set nrow [expr {int(floor(($Y(H) - 0.9 - $y0)/$pitch)) + 1}]
    set need {}
    dict for {par ps} $pins {
        if {[llength $ps] >= 2 || $par in $ports} { lappend need $par }
    }
    # order by left end
    set iv [dict create]
    foreach par $need {
        set xs [lmap p [dict get $pins $par] {lindex $p 0}]
        set lo [expr {[tcl::mathfunc::min {*}$xs] - 0.165}]
        set hi [expr {[tcl::mathfunc::max {*}$xs] + 0.165}]
        if {$hi - $lo < 0.8} { set hi [expr {$lo + 0.8}] }
        if {$hi > $width - 0.15} { set lo [expr {$width - 0.15 - 0.8}]; set hi [expr {$width - 0.15}] }
        dict set iv $par [list $lo $hi]
    }
    set need [lsort -real -command [list ::lk::by_lo $iv] $need]
    # rows: left-edge in order of the left ends, each row a list of occupied intervals
    # (met3 spacing 0.3). A net of a mirrored pair (pairs: {p q} ...) is placed together with
    # its partner, both with the same total wire length (met3 + met2 stubs): of the row
    # pairs that fit, the one needing the least met3 lengthening of the shorter net (then
    # the same row for both, then the lowest rows); the lengthening is reserved at once
    set partner [dict create]
    foreach pq $pairs {
        lassign $pq p q
        if {$p in $need && $q in $need} { dict set partner $p $q; dict set partner $q $p }
    }
    set occ [dict create]
    for {set k 0} {$k < $nrow} {incr k} { dict set occ $k {} }
    set m3 [dict create]
    variable wirelen [dict create]
    foreach par $need {
        if {[dict exists $m3 $par]} continue
        if {[dict exists $partner $par]} {
            set q [dict get $partner $par]
            set best ""
            for {set k1 0} {$k1 < $nrow} {incr k1} {
                if {![row_ok $occ $k1 [dict get $iv $par] [dict get $pins $par] $y0 $pitch]} continue
                set occ1 [dict replace $occ $k1 [concat [dict get $occ $k1] [list [dict get $iv $par]]]]
                for {set k2 0} {$k2 < $nrow} {incr k2} {
                    if {![row_ok $occ1 $k2 [dict get $iv $q] [dict get $pins $q] $y0 $pitch]} continue
                    set r [pair_fit $occ $iv $pins $par $q $k1 $k2 $y0 $pitch $width]
                    if {$r eq ""} continue
                    lassign $r d ivp ivq
                    # parallel run next to other nets in the neighbour rows (coupling)
                    set occ2 [dict replace $occ1 $k2 [concat [dict get $occ1 $k2] [list $ivq]]]
                    set adj [expr {[adjacent $occ2 $k1 $ivp $nrow] + [adjacent $occ2 $k2 $ivq $nrow]}]
                    set key [list [format %.3f $d] [format %.2f $adj] [expr {$k1 != $k2}] [expr {max($k1, $k2)}]]
                    if {$best eq "" || [by_key $key $bkey] < 0} {
                        set best [list $k1 $k2 $r]; set bkey $key
                    }
                }
            }
            if {$best eq ""} { error "no met3 rows for the mirror pair $par $q" }
            lassign $best k1 k2 r
            lassign $r d ivp ivq
            dict set iv $par $ivp; dict set iv $q $ivq
            dict lappend occ $k1 $ivp; dict set m3 $par [expr {$y0 + $pitch*$k1}]
            dict lappend occ $k2 $ivq; dict set m3 $q   [expr {$y0 + $pitch*$k2}]
            dict set wirelen $par [wlen $iv $pins $m3 $par]
            dict set wirelen $q [wlen $iv $pins $m3 $q]
            continue
        }
        # first fit; in a leaf with mirror pairs, the row with the least parallel run next
        # to other nets (lowest first)
        set best ""
        for {set k 0} {$k < $nrow} {incr k} {
            if {![row_ok $occ $k [dict get $iv $par] [dict get $pins $par] $y0 $pitch]} continue
            set adj [expr {[llength $pairs] ? [adjacent $occ $k [dict get $iv $par] $nrow] : 0}]
            if {$best eq "" || $adj < $badj - 1e-9} { set best $k; set badj $adj }
            if {![llength $pairs]} break
        }
        if {$best eq ""} { error "no met3 row for $par" }
        dict lappend occ $best [dict get $iv $par]; dict set m3 $par [expr {$y0 + $pitch*$best}]
    }
    # draw
    dict for {par ps} $pins {
        foreach p $ps {
            lassign $p x y pl x0 loc
            # extend the block track over the slot
            lassign [seg $pl $x0 $loc] sa sb
            r metal1 [expr {min($x - 0.16, $sa)}] [expr {$y - 0.13}] [expr {max($x + 0.16, $sb)}] [expr {$y + 0.13}]
            r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            if {[dict exists $m3 $par]} {
                set ym [dict get $m3 $par]
                set ya [expr {min($y - 0.16, $ym - 0.185)}]
                set yb [expr {max($y + 0.16, $ym + 0.185)}]
                r metal2 [expr {$x - 0.14}] $ya [expr {$x + 0.14}] $yb
                r via2 [expr {$x - 0.14}] [expr {$ym - 0.14}] [expr {$x + 0.14}] [expr {$ym + 0.14}]
            } else {
                r metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
            }
        }
    }
    dict for {par ym} $m3 {
        lassign [dict get $iv $par] lo hi
        r metal3 $lo [expr {$ym - 0.165}] $hi [expr {$ym + 0.165}]
    }
    # port labels (placed by compose after the paint is flushed)
    set labels {}
    set i 1
    foreach p $ports {
        if {$p eq "vss"} {
            lappend labels [list vss metal1 0 0 $width $Y(rail) $i]
        } elseif {$p eq "vdd"} {
            lappend labels [list vdd metal1 0 [expr {$Y(H) - $Y(rail)}] $width $Y(H) $i]
        } elseif {[dict exists $m3 $p]} {
            set ym [dict get $m3 $p]; lassign [dict get $iv $p] lo hi
            lappend labels [list $p metal3 $lo [expr {$ym - 0.165}] [expr {$lo + 0.4}] [expr {$ym + 0.165}] $i]
        } else {
            error "port $p is not on met3"
        }
        incr i
    }
    # internal nets on met3 carry their schematic names too (plain labels, not ports), so
    # that the extraction names them as the netlist does (benches address x1.m, x1.s ...)
    foreach p [lsort [dict keys $m3]] {
        if {$p in $ports || $p in {vdd vss}} continue
        set ym [dict get $m3 $p]; lassign [dict get $iv $p] lo hi
        lappend labels [list $p metal3 $lo [expr {$ym - 0.165}] [expr {$lo + 0.4}] [expr {$ym + 0.165}] ""]
    }
    return $labels
}

# compose: a leaf made of blocks placed left to right, then joined on met2/met3.
# items: {dev SPEC} (devices of this leaf, drawn flat by the kit),
#        {cell CELL INST {port net ...} ?x?} (a gate leaf as a subcell, x: mirrored left to
#        right; its plan is read from ::gates::spec (or another script's spec, cellspec) so
#        its tracks are known) or {fill W} (rails and taps only).
# ports: the leaf's subckt ports in order. pairs: {{p q} ...} nets routed as mirror pairs
# with equal wire length (route_top); the lengths are left in ::lk::wirelen.
proc ::lk::compose {items ports {pairs {}}} {
    variable Y
    set x 0; set blocks {}
    foreach it $items {
        switch -- [lindex $it 0] {
            dev {
                set pl [plan [lindex $it 1]]
                draw_block $pl $x
                set map {}
                dict for {net terms} [dict get $pl nets] { dict set map $net $net }
                lappend blocks [list $pl $x $map]
            }
            cell {
                lassign $it - cell inst conns flip
                set pl [plan [cellspec $cell]]
                box [f $x]um 0um [f $x]um 0um
                getcell $cell
                identify $inst
                if {$flip eq "x"} {
                    # mirrored left to right in place (same bounding box)
                    box [f $x]um 0um [f [expr {$x + [width $pl]}]]um [f $Y(H)]um
                    set bb0 [box values]
                    sideways
                    # (Magic flips about x = 0: move it back over its slot)
                    move e [expr {[lindex $bb0 0] - [lindex [box values] 0]}]i
                    if {[box values] ne $bb0} { error "$inst: mirrored cell moved ($bb0 -> [box values])" }
                    set pl [mirror_plan $pl]
                } elseif {$flip ne ""} { error "$inst: unknown orientation '$flip'" }
                lappend blocks [list $pl $x $conns]
            }
            fill {
                # an empty stretch (rails, taps and n-well only), W a multiple of G
                set fw [lindex $it 1]
                if {abs($fw/$::lk::G - round($fw/$::lk::G)) > 1e-6} { error "fill $fw not on the $::lk::G grid" }
                rails_taps $x $fw
                set x [expr {$x + $fw}]
                continue
            }
            default { error "unknown item [lindex $it 0]" }
        }
        set x [expr {$x + [width $pl]}]
    }
    # rails over the whole leaf (the blocks' own rails lie under them)
    r metal1 0 0 $x $Y(rail)
    r metal1 0 [expr {$Y(H) - $Y(rail)}] $x $Y(H)
    set labels [route_top $blocks $x $ports $pairs]
    flush
    foreach l $labels { lab {*}$l }
    return $x
}

# cellspec: the kit spec of a leaf usable as a subcell (::gates::spec, or ::<ns>::spec of
# another layout script already sourced, e.g. ::dll::spec(dll_trim_inv))
proc ::lk::cellspec {cell} {
    if {[info exists ::gates::spec($cell)]} { return $::gates::spec($cell) }
    foreach ns [namespace children ::] {
        if {[info exists ${ns}::spec($cell)]} { return [set ${ns}::spec($cell)] }
    }
    error "no kit spec for cell $cell"
}

# mirror_plan: the plan of a block mirrored left to right about its own centre (x -> w - x);
# the parent flips the subcell with `sideways` in place. Key flip = 1.
proc ::lk::mirror_plan {pl} {
    set w [width $pl]
    foreach key {nitems pitems} {
        dict set pl $key [lmap it [dict get $pl $key] {lreplace $it 1 1 [expr {$w - [lindex $it 1]}]}]
    }
    foreach key {nisl pisl} {
        dict set pl $key [lmap is [dict get $pl $key] {
            lassign $is a b W; list [expr {$w - $b}] [expr {$w - $a}] $W
        }]
    }
    set nets [dict create]
    dict for {net terms} [dict get $pl nets] {
        dict set nets $net [lmap t $terms {lreplace $t 1 1 [expr {$w - [lindex $t 1]}]}]
    }
    dict set pl nets $nets
    set iv [dict create]
    dict for {net v} [dict get $pl iv] {
        lassign $v lo hi
        dict set iv $net [list [expr {$w - $hi}] [expr {$w - $lo}]]
    }
    dict set pl iv $iv
    dict set pl flip 1
    return $pl
}

# row_ok: whether met3 interval v of a net with pins fits row k (occ: row -> intervals):
# met3 spacing to the row's intervals, and no via2 within 0.32 of a via1 of the net's stubs
proc ::lk::row_ok {occ k v pins y0 pitch} {
    lassign $v lo hi
    foreach ov [dict get $occ $k] {
        if {$lo < [lindex $ov 1] + 0.3 && $hi > [lindex $ov 0] - 0.3} { return 0 }
    }
    set y [expr {$y0 + $pitch*$k}]
    foreach p $pins { if {abs([lindex $p 1] - $y) < 0.32} { return 0 } }
    return 1
}

# pair_fit: mirror pair p (row k1) and q (row k2) with equal wire length: the shorter net's
# met3 lengthened outward (away from its partner) or else inward, clear of the rows'
# other intervals. Returns {lengthening iv_p iv_q} or "" when it does not fit.
proc ::lk::pair_fit {occ iv pins p q k1 k2 y0 pitch width} {
    set ivp [dict get $iv $p]; set ivq [dict get $iv $q]
    set lp [expr {[lindex $ivp 1] - [lindex $ivp 0] + [stublen [dict get $pins $p] [expr {$y0 + $pitch*$k1}]]}]
    set lq [expr {[lindex $ivq 1] - [lindex $ivq 0] + [stublen [dict get $pins $q] [expr {$y0 + $pitch*$k2}]]}]
    set d [snap [expr {abs($lp - $lq)}]]
    if {$d <= 0.0025} { return [list 0.0 $ivp $ivq] }
    if {$lp < $lq} {
        set s $ivp; set o $ivq; set ks $k1; set ko $k2
    } else {
        set s $ivq; set o $ivp; set ks $k2; set ko $k1
    }
    set others [dict get $occ $ks]
    if {$ks == $ko} { lappend others $o }
    lassign $s lo hi
    set left [expr {$lo < [lindex $o 0]}]
    set tries [expr {$left ? [list [list [expr {$lo - $d}] $hi] [list $lo [expr {$hi + $d}]]]
                           : [list [list $lo [expr {$hi + $d}]] [list [expr {$lo - $d}] $hi]]}]
    foreach t $tries {
        lassign $t a b
        if {$a < 0.15 - 1e-9 || $b > $width - 0.15 + 1e-9} continue
        set free 1
        foreach ov $others {
            if {$a < [lindex $ov 1] + 0.3 && $b > [lindex $ov 0] - 0.3} { set free 0 }
        }
        if {$free} {
            return [expr {$lp < $lq ? [list $d $t $ivq] : [list $d $ivp $t]}]
        }
    }
    return ""
}

# adjacent: length of met3 interval v in row k running alongside intervals in rows k-1, k+1
proc ::lk::adjacent {occ k v nrow} {
    lassign $v lo hi
    set s 0.0
    foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {$j < 0 || $j >= $nrow} continue
        foreach ov [dict get $occ $j] {
            set s [expr {$s + max(0.0, min($hi, [lindex $ov 1]) - max($lo, [lindex $ov 0]))}]
        }
    }
    return $s
}

# stublen: total met2 stub length of a net's pins to met3 row y
proc ::lk::stublen {pins y} {
    set s 0.0
    foreach p $pins { set s [expr {$s + abs([lindex $p 1] - $y)}] }
    return $s
}

# wlen: a routed net's wire length (met3 track + met2 stubs, um)
proc ::lk::wlen {iv pins m3 net} {
    lassign [dict get $iv $net] lo hi
    return [expr {$hi - $lo + [stublen [dict get $pins $net] [dict get $m3 $net]]}]
}

# by_key: compare two lists of numbers element by element
proc ::lk::by_key {a b} {
    foreach x $a y $b {
        if {$x < $y - 1e-9} { return -1 }
        if {$x > $y + 1e-9} { return 1 }
    }
    return 0
}

# by_lo: sort nets by the left end of their met3 interval
proc ::lk::by_lo {iv a b} {
    set d [expr {[lindex [dict get $iv $a] 0] - [lindex [dict get $iv $b] 0]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}]
}

# new_cell: start an empty cell
proc ::lk::new_cell {name} {
    drc off
    load $name -silent
    # the search path may hold the committed layout of this very cell (a parent whose
    # subcells live in its own folder): clear whatever was read, paint, labels and uses
    box -100000i -100000i 100000i 100000i
    select area
    catch {delete}
    select clear
    box 0 0 0 0
}

# save_cell: save the edit cell as dir/name.mag; subcell paths in its use lines are made
# relative to dir (Magic reads them relative to the parent's folder)
proc ::lk::save_cell {dir name} {
    select clear
    box 0 0 0 0
    save [file join $dir $name]
    set p [file join $dir $name.mag]
    set f [open $p]; set lines [split [read $f] \n]; close $f
    set out {}
    foreach l $lines {
        if {[regexp {^use (\S+)\s+(\S+)} $l -> cell inst]} {
            set sub [lindex [glob -nocomplain [file join $dir .. * $cell.mag]] 0]
            if {$sub ne ""} {
                set l "use $cell $inst ../[file tail [file dirname $sub]]"
            }
        }
        lappend out $l
    }
    set f [open $p w]; puts -nonewline $f [join $out \n]; close $f
}
