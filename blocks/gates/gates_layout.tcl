# gates_layout.tcl: hand placement of the core's static gates (blocks/gates/gates.spice).
# Each gate is one block of the layout kit (flow/layout/lk.tcl): the rows below are the
# diffusion islands left to right, contacts as net names, gates as {net L}.
# Sourced by flow/layout/gen.tcl (which sets ::leaf and draws it) and by the leaves that
# use gates as subcells (they read ::gates::spec for the pin positions).
namespace eval ::gates {
    variable spec
    variable ports
    # inv: n 0.42 / p 0.84
    set spec(inv) {
        n { {0.42 y {a 0.15} vss} }
        p { {0.84 y {a 0.15} vdd} }
    }
    set ports(inv) {a y vdd vss}
    # inv_x4: n 1.68 / p 3.36, one finger each
    set spec(inv_x4) {
        n { {1.68 y {a 0.15} vss} }
        p { {3.36 y {a 0.15} vdd} }
    }
    set ports(inv_x4) {a y vdd vss}
    # inv_x16: n 2 x 3.36 / p 4 x 3.36
    set spec(inv_x16) {
        n { {3.36 y {a 0.15} vss {a 0.15} y} }
        p { {3.36 y {a 0.15} vdd {a 0.15} y {a 0.15} vdd {a 0.15} y} }
    }
    set ports(inv_x16) {a y vdd vss}
    # inv_x64: n 8 x 3.36 / p 16 x 3.36 (fingers alternate y / supply, same order in both rows)
    set n {3.36 y}; set p {3.36 y}
    for {set i 0} {$i < 4} {incr i} { lappend n {a 0.15} vss {a 0.15} y }
    for {set i 0} {$i < 8} {incr i} { lappend p {a 0.15} vdd {a 0.15} y }
    set spec(inv_x64) [list n [list $n] p [list $p]]
    set ports(inv_x64) {a y vdd vss}
    # nand2: series n stack y-a-(na)-b-vss, parallel p
    set spec(nand2) {
        n { {0.84 y {a 0.15} {b 0.15} vss} }
        p { {0.84 vdd {a 0.15} y {b 0.15} vdd} }
    }
    set ports(nand2) {a b y vdd vss}
    # nor2: parallel n, series p stack vdd-a-(pa)-b-y
    set spec(nor2) {
        n { {0.42 vss {a 0.15} y {b 0.15} vss} }
        p { {1.68 vdd {a 0.15} {b 0.15} y} }
    }
    set ports(nor2) {a b y vdd vss}
    # nor3: parallel n (a, b | c around a shared vss), series p stack
    # vdd-a-(pa)-b-(pb)-c-y, one 2.52 finger each
    set spec(nor3) {
        n { {0.42 vss {a 0.15} y {b 0.15} vss {c 0.15} y} }
        p { {2.52 vdd {a 0.15} {b 0.15} {c 0.15} y} }
    }
    set ports(nor3) {a b c y vdd vss}
    # nor4: parallel n (y shared by a|b and c|d), series p stack vdd-a-b-c-d-y, 3.36 each
    set spec(nor4) {
        n { {0.42 vss {a 0.15} y {b 0.15} vss {c 0.15} y {d 0.15} vss} }
        p { {3.36 vdd {a 0.15} {b 0.15} {c 0.15} {d 0.15} y} }
    }
    set ports(nor4) {a b c d y vdd vss}
    # tgate: n gate en, p gate enb, both between a and y
    set spec(tgate) {
        n { {0.42 a {en 0.15} y} }
        p { {0.84 a {enb 0.15} y} }
    }
    set ports(tgate) {a y en enb vdd vss}
    # residue block gates (blocks/residue): the symmetric nand2s/nor2s of the first-arrival
    # tree (two series stacks in parallel, each input at the top of one and the bottom of
    # the other), the select's aoi22 and the delay lines' long-channel inverter
    # nand2s: one n island y-a-(n1)-b-vss-a-(n2)-b-y, parallel p
    set spec(nand2s) {
        n { {0.42 y {a 0.15} n1 {b 0.15} vss {a 0.15} n2 {b 0.15} y} }
        p { {0.84 y {a 0.15} vdd {b 0.15} y} }
    }
    set ports(nand2s) {a b y vdd vss}
    # nor2s: parallel n, one p island vdd-a-(p1)-b-y-a-(p2)-b-vdd
    set spec(nor2s) {
        n { {0.42 y {a 0.15} vss {b 0.15} y} }
        p { {0.84 vdd {a 0.15} p1 {b 0.15} y {a 0.15} p2 {b 0.15} vdd} }
    }
    set ports(nor2s) {a b y vdd vss}
    # aoi22: n stacks y-a1-(na)-a2-vss-b2-(nb)-b1-y; p: a1 | a2 from vdd to pm, b1 | b2 from pm to y
    set spec(aoi22) {
        n { {0.84 y {a1 0.15} na {a2 0.15} vss {b2 0.15} nb {b1 0.15} y} }
        p { {1.68 pm {a1 0.15} vdd {a2 0.15} pm {b1 0.15} y {b2 0.15} pm} }
    }
    set ports(aoi22) {a1 a2 b1 b2 y vdd vss}
    # inv_d: n 0.42 / p 0.84, L = 0.55
    set spec(inv_d) {
        n { {0.42 y {a 0.55} vss} }
        p { {0.84 y {a 0.55} vdd} }
    }
    set ports(inv_d) {a y vdd vss}
}

# ::gates::draw: draw gate $name as its own leaf and save it into dir
proc ::gates::draw {name dir} {
    variable spec; variable ports
    ::lk::new_cell $name
    set pl [::lk::plan $spec($name)]
    ::lk::draw_block $pl 0
    ::lk::flush
    ::lk::label_block_ports $pl 0 $ports($name)
    ::lk::save_cell $dir $name
}

if {[info exists ::leaf] && [info exists ::gates::spec($::leaf)]} {
    ::gates::draw $::leaf [file dirname [info script]]
}
