# fine_enc_layout.tcl: the fine-code encoder (fine_enc.spice) as one row of gate leaves
# (blocks/gates/{inv,nor3,nor4,nand2}.mag as subcells) joined on met2/met3 by the layout kit
# (flow/layout/lk.tcl); writes fine_enc.mag next to this file.
# Order (keeps the met3 rows few): the thermometer bits in order, each complement next to
# its transition gate (XI01 XT01 XI02 XT02 ...: a_n, /a_n and t_n stay local), the first-level
# nor4 of bits 0..2 over t1..t8 right after XT08, then XI09 XT09 .. XI16 XT16, the nor4 over
# t9..t12, the nor4 over t10..t16 of bits 0..3, and the four output nand2.
# XT01's a and XT16's c are tied to vss (kit: supply ties).
namespace eval ::fine_enc {
    variable cells {}
    proc n2 {n} { return [format %02d $n] }
    proc tcell {n} {
        set a [expr {$n == 1 ? "vss" : "an[expr {$n - 1}]"}]
        set c [expr {$n == 16 ? "vss" : "a[expr {$n + 1}]"}]
        return [list cell nor3 XT[n2 $n] [list a $a b an$n c $c y t$n]]
    }
    proc icell {n} { return [list cell inv XI[n2 $n] [list a a$n y an$n]] }
    for {set n 1} {$n <= 8} {incr n} { lappend cells [icell $n] [tcell $n] }
    lappend cells \
        {cell nor4 XB0A {a t2 b t4 c t6 d t8 y o0a}} \
        {cell nor4 XB1A {a t3 b t4 c t7 d t8 y o1a}} \
        {cell nor4 XB2A {a t5 b t6 c t7 d t8 y o2a}}
    for {set n 9} {$n <= 16} {incr n} { lappend cells [icell $n] [tcell $n] }
    lappend cells \
        {cell nor4 XB3A {a t9 b t10 c t11 d t12 y o3a}} \
        {cell nor4 XB0B {a t10 b t12 c t14 d t16 y o0b}} \
        {cell nor4 XB1B {a t11 b t12 c t15 d t16 y o1b}} \
        {cell nor4 XB2B {a t13 b t14 c t15 d t16 y o2b}} \
        {cell nor4 XB3B {a t13 b t14 c t15 d t16 y o3b}} \
        {cell nand2 XB0C {a o0a b o0b y c0}} \
        {cell nand2 XB1C {a o1a b o1b y c1}} \
        {cell nand2 XB2C {a o2a b o2b y c2}} \
        {cell nand2 XB3C {a o3a b o3b y c3}}
    variable ports {a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 c0 c1 c2 c3 vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "fine_enc"} {
    set here [file dirname [info script]]
    source [file join $here .. gates gates_layout.tcl]
    addpath [file normalize [file join $here .. gates]]
    ::lk::new_cell fine_enc
    ::lk::compose $::fine_enc::cells $::fine_enc::ports
    ::lk::save_cell $here fine_enc
}
