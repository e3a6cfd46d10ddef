# decode.tcl: the coarse stage's digital decode (reference model of the readout logic).
# The core delivers the 16 phase-flop bits q0..q15, the 11-bit lap count a (laps begun,
# the launch included) and the half-lap parity bit b0; this turns them into C and N with
#   T1 = C*16*tau + N*tau.
namespace eval ::accu {}

# thermo_pos: N from the 16 phase bits (list q0..q15). The ring always holds a circular
# block of eight 1s whose last 1 is phase N; the best-matching block is taken, so one
# metastable or bubbled bit moves N by at most one.
proc ::accu::thermo_pos {q} {
    set best -1; set bestn 0
    for {set n 0} {$n < 16} {incr n} {
        set score 0
        for {set j 0} {$j < 16} {incr j} {
            # block of ones is n-7 .. n (circular)
            set inblock [expr {(($n - $j + 16) % 16) < 8}]
            if {[lindex $q $j] == $inblock} { incr score }
        }
        if {$score > $best} { set best $score; set bestn $n }
    }
    return $bestn
}

# lap_decode: {C N} from the phase bits, the lap count a and the parity bit b0.
# Away from the lap edge (N = 4..11) the count a is settled: laps begun L = a. Near it
# (N = 12..15 or 0..3) the PHI0 edge and STOP raced at the counter gate, and a may be one
# high (an edge after STOP slipped through, N >= 12) or one low (an edge before STOP was
# lost, N <= 3). b0 counts PHI8 edges, which are 8 tau away from STOP there: it has L
# edges when N >= 8 and L-1 when N < 8, so its parity settles L.
# The count is counter_bits wide (flow/config.tcl) and the readout counts modulo 2^bits: in
# the range's last lap an edge that slipped through wraps a to 0, and L comes out right.
proc ::accu::lap_decode {q a b0} {
    set n [thermo_pos $q]
    set l $a
    if {$n >= 12 || $n <= 3} {
        set nb [expr {$n >= 8 ? $l : $l - 1}]
        if {($nb & 1) != $b0} { set l [expr {$n >= 8 ? $l - 1 : $l + 1}] }
    }
    set l [expr {$l % (1 << [dict get $::accu::param counter_bits])}]
    return [list [expr {$l - 1}] $n]
}

# fine_code: the fine code A from the latch thermometer (list a1..a16), the rule of
# blocks/fine_enc/fine_enc.spice: transitions t_n = a_(n-1) & a_n & !a_(n+1) (a_0 = 1,
# a_17 = 0), A = bitwise OR of (n - 1) over the transitions (one for a clean code or a
# single bubble), 0 when there is none.
proc ::accu::fine_code {a} {
    set k [llength $a]
    set ext [concat 1 $a 0]
    set code 0
    for {set n 1} {$n <= $k} {incr n} {
        if {[lindex $ext [expr {$n - 1}]] && [lindex $ext $n] && ![lindex $ext [expr {$n + 1}]]} {
            set code [expr {$code | ($n - 1)}]
        }
    }
    return $code
}
