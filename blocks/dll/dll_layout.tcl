# dll_layout.tcl: hand placement of the DLL's leaves, drawn with the layout kit
# (flow/layout/lk.tcl); writes blocks/dll/<leaf>.mag. Flat leaves (rows of diffusion
# islands, see lk.tcl): vcdl_slice and dll_bias (blocks/dll/dll_bias.spice), dll_ro_inv
# (dll_ro.spice), dll_dly (dll_cp.spice). dll_pd (dll_pd.spice) is a row of gate leaves
# (blocks/gates/*.mag as subcells) joined on met2/met3 by the kit.
# Long-channel devices are single rows of fingers no wider than the row maximum (3.5 um);
# fingers of a device share every node, so netgen merges them (W adds, L kept).
namespace eval ::dll {
    variable spec
    variable ports
    # vcdl_slice: XP pfet 8/2 (4 x 2.0, gate pr) and XM pfet 0.5/2 (gate vbp), both vdd -> vb;
    # XN nfet diode 1/2 (vb), XC nfet MOS cap 6/6 (gate vb, 2 x 3.0, source/drain vss)
    set spec(vcdl_slice) {
        n { {1 vb {vb 2} vss} {3 vss {vb 6} vss {vb 6} vss} }
        p { {2 vb {pr 2} vdd {pr 2} vb {pr 2} vdd {pr 2} vb} {0.5 vb {vbp 2} vdd} }
    }
    set ports(vcdl_slice) {pr vbp vb vdd vss}
    # dll_bias: two identical V-to-I branches drawn as a matched pair, A = XVI/XPR (pr, the
    # DLL's) and B = XVF/XPF (prf, the fine line's). Same finger sizes (nfets 2 x 2.0 L=1,
    # pfet diodes 4 x 2.0 L=2), every finger in the same direction (vertical gates), 1-D
    # common centroid in both rows with the same number of island-edge fingers per device and
    # as many drain-left as drain-right fingers per device:
    #   nfets  |A B|  |B A|      (islands: pr A vss B prf, prf B vss A pr)
    #   pfets  |A B B A| |B A A B|  (pr A vdd B prf B vdd A pr, prf B vdd A pr A vdd B prf)
    # The leaf mirrored left to right with A and B swapped is itself (pfets; the nfets are
    # mirror-symmetric as they stand): both branches see the same surroundings. The shift
    # puts the pfet row 0.95 from both cell edges and centres the nfet row under it (axis of
    # symmetry x = 10.35 of a 20.70 cell).
    set spec(dll_bias) {
        shift {7.16 0.6}
        n { {2 pr {vctrl 1} vss {vctrl 1} prf} {2 prf {vctrl 1} vss {vctrl 1} pr} }
        p { {2 pr {pr 2} vdd {prf 2} prf {prf 2} vdd {pr 2} pr}
            {2 prf {prf 2} vdd {pr 2} pr {pr 2} vdd {prf 2} prf} }
    }
    set ports(dll_bias) {vctrl pr prf vdd vss}
    # dll_ro_inv: XN 0.42/1.5, XP 1.26/1.5, load XC nfet 4/2 (2 x 2.0, gate y) on vss
    set spec(dll_ro_inv) {
        n { {0.42 y {a 1.5} vss} {2 vss {y 2} vss {y 2} vss} }
        p { {1.26 y {a 1.5} vdd} }
    }
    set ports(dll_ro_inv) {a y vdd vss}
    # dll_dly: XN 0.42/1, XP 1.26/1, load XC nfet 2/1 (gate y) on vss
    set spec(dll_dly) {
        n { {0.42 y {a 1} vss} {2 vss {y 1} vss} }
        p { {1.26 y {a 1} vdd} }
    }
    set ports(dll_dly) {a y vdd vss}
    # dll_trim_inv (dll_pd.spice): the arbiter's a-side input inverter, the trim position:
    # nfet 0.42/0.15 (no trim), pfet 0.84/0.15; same width and pin tracks as the inv leaf
    # (the a and b halves of dll_pd route alike)
    set spec(dll_trim_inv) {
        n { {0.42 y {a 0.15} vss} }
        p { {0.84 y {a 0.15} vdd} }
    }
    set ports(dll_trim_inv) {a y vdd vss}
    # dll_pd: the a half (input buffer XA1 XA2, arbiter nand2 XM1, output inverter XS) left
    # to right, the 'both' gate in the middle (an empty stretch as wide as XN2, XN1 on the
    # axis of symmetry, XN2), then the b half as the mirror image of the a half
    # (XF XM2 XB2 XB1, each subcell flipped left to right). The nets of the two halves are
    # routed as mirror pairs with equal wire length (::lk::route_top pairs; XN1's own a/b
    # pins are not mirror images, so the shorter of ab/bb gets its met3 lengthened)
    variable pd_cells {
        {cell dll_trim_inv XA1 {a a y an}}
        {cell inv   XA2 {a an y ab}}
        {cell nand2 XM1 {a ab b o2 y o1}}
        {cell inv   XS  {a o1 y slow}}
        {fill 1.84}
        {cell nand2 XN1 {a ab b bb y nb}}
        {cell inv   XN2 {a nb y both}}
        {cell inv   XF  {a o2 y fast} x}
        {cell nand2 XM2 {a bb b o1 y o2} x}
        {cell inv   XB2 {a bn y bb} x}
        {cell inv   XB1 {a b y bn} x}
    }
    variable pd_pairs {{a b} {an bn} {ab bb} {o1 o2} {slow fast}}
    set ports(dll_pd) {a b slow fast both vdd vss}
}

# ::dll::draw: draw flat leaf $name and save it into dir
proc ::dll::draw {name dir} {
    variable spec; variable ports
    ::lk::new_cell $name
    set pl [::lk::plan $spec($name)]
    ::lk::draw_block $pl 0
    ::lk::flush
    ::lk::label_block_ports $pl 0 $ports($name)
    ::lk::save_cell $dir $name
}

if {[info exists ::leaf]} {
    set here [file dirname [info script]]
    if {[info exists ::dll::spec($::leaf)]} {
        ::dll::draw $::leaf $here
    } elseif {$::leaf eq "dll_pd"} {
        source [file join $here .. gates gates_layout.tcl]
        addpath [file normalize [file join $here .. gates]]
        addpath [file normalize $here]
        ::lk::new_cell dll_pd
        ::lk::compose $::dll::pd_cells $::dll::ports(dll_pd) $::dll::pd_pairs
        dict for {net len} $::lk::wirelen { puts [format "WIRELEN %-5s %.3f um" $net $len] }
        ::lk::save_cell $here dll_pd
    }
}
