# lk.tcl: accu-tick layout kit, the drawing procs behind the hand-placed Magic leaves.
# Sourced inside Magic (sky130A tech) by blocks/*/*_layout.tcl.
#
# Cell style (every leaf, so leaves tile by abutment):
#   * height H, vss rail met1 at the bottom (0..0.48), vdd rail met1 at the top (H-0.48..H);
#   * a p-tap strip under the vss rail and an n-tap strip (in the n-well) under the vdd rail,
#     contacted to the rails, in every leaf (LU / nwell.4 clean alone and tiled);
#   * nfets in a row above the vss rail (diffusions bottom-aligned at y_nb), pfets in a row
#     under the vdd rail (top-aligned at y_pt), the n-well from just below the pfets to H;
#   * a column grid of pitch G: every diffusion contact and every gate contact sits on a
#     column; each column holds at most one nfet item and one pfet item;
#   * between the rows a routing channel of NT horizontal met1 tracks; every non-supply
#     terminal goes by a vertical li stub to an mcon on its net's track (tracks chosen by a
#     constrained left-edge router: at a column the nfet-side net lies below the pfet-side
#     net); supply contacts go straight to the tap strip / rail in li.
#   * Leaves made of other leaves (fine_latch, phase_flop, cnt_flop) place blocks side by
#     side (their own devices drawn flat by the same kit, gate leaves as subcells) and join
#     the blocks' tracks with via1 + a vertical met2 stub + via2 to horizontal met3 tracks.
# A row is a list of islands and "+k" skips; an island is {W item item ...} where an item
# is a word (a contact on that net) or a pair {gate_net L} (a gate). Two gates in a row
# are a series stack without a contact between them (single-finger devices only: fingers
# of one device must share all their nodes, so multi-finger stacks get contacts).
namespace eval ::lk {
    variable G     0.46     ;# column pitch
    variable NT    11       ;# met1 tracks in the channel
    variable WNMAX 3.5      ;# widest nfet finger
    variable WPMAX 3.5      ;# widest pfet finger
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
    variable buf
    foreach layer {nwell ndiffusion pdiffusion psubstratepdiff nsubstratendiff poly locali
                   ndcontact pdcontact psubstratepcontact nsubstratencontact polycont
                   viali metal1 via1 metal2 via2 metal3} {
        if {![info exists buf($layer)]} continue
        foreach b $buf($layer) {
            lassign $b x1 y1 x2 y2
            box ${x1}um ${y1}um ${x2}um ${y2}um
            paint $layer
        }
    }
    if {[llength [array names buf]] > 0} {
        foreach l [array names buf] {
            if {$l ni {nwell ndiffusion pdiffusion psubstratepdiff nsubstratendiff poly locali
                   ndcontact pdcontact psubstratepcontact nsubstratencontact polycont
                   viali metal1 via1 metal2 via2 metal3}} { error "layer $l not in the paint order" }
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

# xc: x of column c of a block starting at x0
proc ::lk::xc {x0 c} { variable G; return [expr {$x0 + $G*($c + 1)}] }

# steps: columns needed between two row items (c = contact, {g L} = gate)
proc ::lk::steps {a b} {
    variable G
    set ha [expr {[llength $a] == 2 ? [lindex $a 1]/2.0 : 0.085}]
    set hb [expr {[llength $b] == 2 ? [lindex $b 1]/2.0 : 0.085}]
    if {[llength $a] == 2 && [llength $b] == 2} {
        # two gates in series: gate-contact pads (0.27 wide) 0.21 apart
        set pa [expr {max($ha, 0.135)}]; set pb [expr {max($hb, 0.135)}]
        return [expr {int(ceil(($pa + $pb + 0.21)/$G - 1e-6))}]
    }
    # contact to gate: licon 0.055 from the gate
    return [expr {max(1, int(ceil(($ha + $hb + 0.055)/$G - 1e-6)))}]
}

# place_row: the items of one row -> list of {kind col net W L island}, and the islands
proc ::lk::place_row {row side} {
    variable WNMAX; variable WPMAX
    set c 0; set items {}; set islands {}; set k 0
    foreach isl $row {
        if {[regexp {^\+(\d+)$} $isl -> n]} { incr c $n; continue }
        set W [lindex $isl 0]
        set wmax [expr {$side eq "n" ? $WNMAX : $WPMAX}]
        if {$W > $wmax + 1e-9} { error "finger W=$W above the row maximum $wmax" }
        set prev ""; set first $c
        foreach it [lrange $isl 1 end] {
            if {$prev ne ""} { incr c [steps $prev $it] }
            if {[llength $it] == 2} {
                lappend items [list g $c [lindex $it 0] $W [lindex $it 1] $k]
            } else {
                lappend items [list c $c $it $W 0 $k]
            }
            set prev $it
        }
        if {[llength [lindex $isl 1]] == 2 || [llength [lindex $isl end]] == 2} {
            error "island must start and end with a contact: $isl"
        }
        lappend islands [list $first $c $W]
        incr k
        incr c 2
    }
    return [list $items $islands [expr {$c - 2}]]
}

# plan: columns, islands and tracks of a block; spec is a dict {n ROW p ROW}
# (supply nets are vss/vdd). Returns a dict used by draw_block and by parents.
proc ::lk::plan {spec} {
    variable NT
    lassign [place_row [dict get $spec n] n] nit nisl nlast
    lassign [place_row [dict get $spec p] p] pit pisl plast
    set ncol [expr {max($nlast, $plast) + 1}]
    # column occupancy
    array set colN {}; array set colP {}
    foreach it $nit { set colN([lindex $it 1]) $it }
    foreach it $pit { set colP([lindex $it 1]) $it }
    if {[llength [array names colN]] != [llength $nit] || [llength [array names colP]] != [llength $pit]} {
        error "two items on one column"
    }
    # nets and their terminals
    set nets [dict create]
    foreach it $nit {
        lassign $it kind col net
        if {$net eq "vss"} { if {$kind ne "c"} { error "gate on vss" }; continue }
        if {$net eq "vdd"} { error "vdd contact in the nfet row" }
        dict lappend nets $net [list n $col $kind]
    }
    foreach it $pit {
        lassign $it kind col net
        if {$net eq "vdd"} { if {$kind ne "c"} { error "gate on vdd" }; continue }
        if {$net eq "vss"} { error "vss contact in the pfet row" }
        dict lappend nets $net [list p $col $kind]
    }
    # vertical constraints: below($b) = nets that must lie under net b
    set below [dict create]
    dict for {net terms} $nets { dict set below $net {} }
    foreach col [array names colN] {
        if {![info exists colP($col)]} continue
        set a [lindex $colN($col) 2]; set b [lindex $colP($col) 2]
        if {$a in {vss vdd} || $b in {vss vdd} || $a eq $b} continue
        dict lappend below $b $a
    }
    # intervals
    set iv [dict create]
    dict for {net terms} $nets {
        set cols [lmap t $terms {lindex $t 1}]
        dict set iv $net [list [tcl::mathfunc::min {*}$cols] [tcl::mathfunc::max {*}$cols]]
    }
    # constrained left-edge, bottom track first
    set todo [lsort -command [list ::lk::by_left $iv] [dict keys $nets]]
    set track [dict create]
    set t 0
    while {[llength $todo]} {
        if {$t >= $NT} { error "channel needs more than $NT tracks (left: $todo)" }
        set end -100; set placed {}
        foreach net $todo {
            lassign [dict get $iv $net] lo hi
            if {$lo < $end + 2} continue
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
    return [dict create nitems $nit pitems $pit nisl $nisl pisl $pisl ncol $ncol \
                nets $nets iv $iv track $track]
}

# by_left: sort nets by the left end of their interval
proc ::lk::by_left {iv a b} {
    set d [expr {[lindex [dict get $iv $a] 0] - [lindex [dict get $iv $b] 0]}]
    if {$d != 0} { return $d }
    return [string compare $a $b]
}

# width: block width for a plan
proc ::lk::width {pl} { variable G; return [expr {$G*([dict get $pl ncol] + 1)}] }

# ty: y of track t
proc ::lk::ty {t} { variable Y; return [expr {$Y(t0) + 0.42*$t}] }

# seg: x extent of net's track in a block at x0 (with the pin extension, see pins)
proc ::lk::seg {pl x0 net} {
    lassign [dict get $pl iv $net] lo hi
    return [list [expr {[xc $x0 $lo] - 0.39}] [expr {[xc $x0 $hi] + 0.39}]]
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
        set x [xc $x0 $c]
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
            lassign $isl c0 c1 W
            set xa [expr {[xc $x0 $c0] - 0.145}]; set xb [expr {[xc $x0 $c1] + 0.145}]
            if {$side eq "n"} {
                r ndiffusion $xa $Y(nb) $xb [expr {$Y(nb) + $W}]
            } else {
                r pdiffusion $xa [expr {$Y(pt) - $W}] $xb $Y(pt)
            }
        }
    }
    # terminals: top (n) / bottom (p) of each item's li, for the stubs
    set term [dict create]
    foreach {side key} {n nitems p pitems} {
        foreach it [dict get $pl $key] {
            lassign $it kind c net W L
            set x [xc $x0 $c]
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
                r $ctype [expr {$x - 0.085}] [expr {$d0 + 0.06}] [expr {$x + 0.085}] [expr {$d1 - 0.06}]
                set l0 [expr {$d0 - 0.02}]; set l1 [expr {$d1 + 0.02}]
                if {$net eq "vss"} { set l0 $Y(tapc0) }
                if {$net eq "vdd"} { set l1 [expr {($Y(ntap0) + $Y(ntap1))/2 + 0.085}] }
                r locali [expr {$x - 0.085}] $l0 [expr {$x + 0.085}] $l1
                dict set term $side,$c [expr {$side eq "n" ? $l1 : $l0}]
            } else {
                set hl [expr {$L/2.0}]
                r poly [expr {$x - $hl}] $g0 [expr {$x + $hl}] $g1
                set hp [expr {max($hl, 0.135)}]
                r poly [expr {$x - $hp}] [expr {$pc0 - 0.08}] [expr {$x + $hp}] [expr {$pc0 + 0.25}]
                r polycont [expr {$x - 0.085}] $pc0 [expr {$x + 0.085}] [expr {$pc0 + 0.17}]
                r locali [expr {$x - 0.085}] [expr {$pc0 - 0.08}] [expr {$x + 0.085}] [expr {$pc0 + 0.25}]
                dict set term $side,$c [expr {$side eq "n" ? $pc0 + 0.25 : $pc0 - 0.08}]
            }
        }
    }
    # tracks and stubs
    dict for {net terms} [dict get $pl nets] {
        set y [ty [dict get $pl track $net]]
        lassign [seg $pl $x0 $net] xa xb
        r metal1 $xa [expr {$y - 0.13}] $xb [expr {$y + 0.13}]
        foreach t $terms {
            lassign $t side c
            set x [xc $x0 $c]
            set e [dict get $term $side,$c]
            if {$side eq "n"} {
                r locali [expr {$x - 0.085}] [expr {min($e, $y - 0.085)}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            } else {
                r locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {max($e, $y + 0.085)}]
            }
            r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }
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
# pin_slots: via1 slots of a net in a block: x half a column left or right of a column of
# its track (never on an mcon), y of the track. Returns a list of {x y}.
proc ::lk::pin_slots {pl x0 net} {
    variable G
    lassign [dict get $pl iv $net] lo hi
    set y [ty [dict get $pl track $net]]
    set out {}
    for {set c $lo} {$c <= $hi + 1} {incr c} { lappend out [list [expr {[xc $x0 $c] - $G/2}] $y] }
    return $out
}

# match_slots: give each net of a block its own slot (augmenting-path matching).
# cand: dict net -> list of slots; returns dict net -> slot
proc ::lk::match_slots {cand} {
    set owner [dict create]
    dict for {net slots} $cand {
        if {![augment $net $cand owner {}]} { error "no free pin slot for $net" }
    }
    set res [dict create]
    dict for {k net} $owner {
        foreach s [dict get $cand $net] { if {[lindex $s 0] eq $k} { dict set res $net $s } }
    }
    return $res
}

# augment: one augmenting-path step of match_slots
proc ::lk::augment {net cand ownerVar seen} {
    upvar 1 $ownerVar owner
    foreach s [dict get $cand $net] {
        set k [lindex $s 0]
        if {$k in $seen} continue
        lappend seen $k
        if {![dict exists $owner $k]} { dict set owner $k $net; return 1 }
        set other [dict get $owner $k]
        # let the other net look for another slot (owner is shared through upvar)
        if {[augment_up $other $cand owner $seen]} { dict set owner $k $net; return 1 }
    }
    return 0
}
proc ::lk::augment_up {net cand ownerVar seen} {
    upvar 1 $ownerVar owner
    return [augment $net $cand owner $seen]
}

# route_top: join block tracks of the parent nets with via1/met2 stubs and met3 tracks.
# blocks: list of {pl x0 map} with map = local net -> parent net. ports: parent subckt
# ports in order (labels: met3 for signal ports, rails for supplies).
proc ::lk::route_top {blocks width ports} {
    variable Y
    # pins of each parent net: one per block holding it, slots matched per block
    set pins [dict create]
    foreach b $blocks {
        lassign $b pl x0 map
        set cand [dict create]; set slotxy [dict create]
        dict for {loc par} $map {
            if {$par in {vdd vss} || ![dict exists $pl track $loc]} continue
            set sl [pin_slots $pl $x0 $loc]
            dict set cand $loc [lmap s $sl {list [format %.3f [lindex $s 0]] [lindex $s 1]}]
        }
        dict for {loc slot} [match_slots $cand] {
            lassign $slot x y
            dict lappend pins [dict get $map $loc] [list $x $y $pl $x0 $loc]
        }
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
        dict set iv $par [list $lo $hi]
    }
    set need [lsort -real -command [list ::lk::by_lo $iv] $need]
    array set rowend {}
    set m3 [dict create]
    foreach par $need {
        lassign [dict get $iv $par] lo hi
        set done 0
        for {set k 0} {$k < $nrow && !$done} {incr k} {
            set y [expr {$y0 + $pitch*$k}]
            if {[info exists rowend($k)] && $lo < $rowend($k) + 0.3} continue
            # keep via2 off via1 of the same stub
            set clash 0
            foreach p [dict get $pins $par] { if {abs([lindex $p 1] - $y) < 0.32} { set clash 1 } }
            if {$clash} continue
            set rowend($k) $hi; dict set m3 $par $y; set done 1
        }
        if {!$done} { error "no met3 row for $par" }
    }
    # draw
    dict for {par ps} $pins {
        foreach p $ps {
            lassign $p x y pl x0 loc
            # extend the block track over the slot
            r metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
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
    return $labels
}

# compose: a leaf made of blocks placed left to right, then joined on met2/met3.
# items: {dev SPEC} (devices of this leaf, drawn flat by the kit) or
#        {cell CELL INST {port net ...}} (a gate leaf as a subcell; its plan is read from
#        ::gates::spec so its tracks are known). ports: the leaf's subckt ports in order.
proc ::lk::compose {items ports} {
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
                lassign $it - cell inst conns
                set pl [plan $::gates::spec($cell)]
                box [f $x]um 0um [f $x]um 0um
                getcell $cell
                identify $inst
                lappend blocks [list $pl $x $conns]
            }
            default { error "unknown item [lindex $it 0]" }
        }
        set x [expr {$x + [width $pl]}]
    }
    # rails over the whole leaf (the blocks' own rails lie under them)
    r metal1 0 0 $x $Y(rail)
    r metal1 0 [expr {$Y(H) - $Y(rail)}] $x $Y(H)
    set labels [route_top $blocks $x $ports]
    flush
    foreach l $labels { lab {*}$l }
    return $x
}

# by_dist / by_lo: sort helpers
proc ::lk::by_dist {mid a b} { return [expr {abs($a - $mid) - abs($b - $mid)}] }
proc ::lk::by_lo {iv a b} {
    set d [expr {[lindex [dict get $iv $a] 0] - [lindex [dict get $iv $b] 0]}]
    return [expr {$d < 0 ? -1 : ($d > 0 ? 1 : 0)}]
}

# new_cell: start an empty cell
proc ::lk::new_cell {name} {
    drc off
    load $name -silent
    select top cell
    catch {delete}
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
