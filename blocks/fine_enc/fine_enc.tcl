# fine_enc.tcl: post script of tb_fine_enc (sourced by flow/sim.tcl): every ENC line's
# pattern is rebuilt from (kind, m) as the deck built it, decoded by ::accu::fine_code and
# compared with the circuit's c3..c0 read at VDD/2.
source [file join $::accu::root flow lib decode.tcl]

# pattern: the thermometer the deck applied for (kind, m)
proc ::post::pattern {kind m} {
    set a {}
    for {set n 1} {$n <= 16} {incr n} {
        set bit [expr {$n <= $m}]
        if {$kind == 1 && $n == $m - 1} { set bit 0 }
        if {$kind == 2 && $n == $m + 2} { set bit 1 }
        lappend a $bit
    }
    return $a
}

# figures: number of patterns and of mismatches (the mismatches are listed in enc.tsv)
proc ::post::figures {log figs dir} {
    set vh [expr {[dict get $figs vdd_half_meas]}]
    set np 0; set ne 0
    set rep "# kind\tm\tthermometer\tcircuit\tmodel\n"
    foreach line [split $log \n] {
        if {![regexp {^"?ENC\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+?)"?$} [string trim $line] -> k m c3 c2 c1 c0]} continue
        set k [expr {round($k)}]; set m [expr {round($m)}]
        set got 0
        foreach c [list $c3 $c2 $c1 $c0] { set got [expr {2 * $got + ($c > $vh)}] }
        set a [pattern $k $m]
        set want [::accu::fine_code $a]
        incr np
        if {$got != $want} { incr ne }
        append rep "$k\t$m\t[join $a {}]\t$got\t$want\n"
    }
    if {$np == 0} { error "no ENC lines in the log" }
    ::accu::spit [file join $dir enc.tsv] $rep
    return [dict create enc_patterns $np enc_errors $ne]
}
