# pex_check.tcl: the check behind the post scripts of the post-extraction benches
# (blocks/ring_cell/ring_pex.tcl, ring_rc.tcl, blocks/vcdl_cell/vcdl_pex.tcl, vcdl_rc.tcl),
# sourced by flow/sim.tcl's post-script hook. A bench that includes
# build/layout/<leaf>/<leaf>.<kind>.spice (kind c: the C extraction, rc: the flattened R+C
# extraction) must fail loudly unless that netlist is the flow's current extraction of the
# leaf of that kind:
#   * the bench file includes exactly one netlist under build/layout/, <leaf>.<kind>.spice, and
#     its relative include is the flow's build folder (ACCU_BUILD may move it);
#   * it was made from the committed layout with today's recipe: the digest recorded beside
#     it (<leaf>.digest, flow/layout/digest.tcl) equals the digest of the leaf's and its
#     subcells' committed .mag text and of ::lay::ext_text; a missing, garbled or different
#     digest fails (file times decide nothing: a stale extraction would measure an old cell:
#     rerun `tclsh flow/layout/magic_ext.tcl <leaf>` or `make pex-<leaf>`);
#   * it is the very file that extraction wrote: its sha256 is the one the digest records for
#     its kind (an R+C netlist left from an earlier extraction after an --lvs-only one, or a
#     netlist copied or edited afterwards, fails);
#   * it is a Magic extraction of the right kind: the ext2spice header of <leaf>.ext (c) or
#     <leaf>_flat.ext (rc, flattened), device ad/as, at least one parasitic capacitor (the C
#     netlist, not the LVS one or the schematic) and, for rc, at least one resistor;
#   * its subckt (<leaf>, or <leaf>_flat for rc) has the schematic's ports in order.
# Returns the figures pex_caps (parasitic capacitors), c_<net> (fF on the net: for rc, on all
# of its nodes <net>.nN, <net>.tN) and, for rc, pex_res (resistors).

if {[info commands ::lay::current_why] eq ""} { source [file join $::accu::root flow layout common.tcl] }
namespace eval ::pexcheck {}

# ports: the port list of subckt name in a SPICE file
proc ::pexcheck::ports {file name} {
    set s [lsearch -index 0 -inline [::accu::subckts [::accu::slurp $file]] [string tolower $name]]
    if {$s eq ""} { error "no subckt $name in $file" }
    return [lindex $s 1]
}

# extraction_includes: the paths (as written) of the bench file tb's .include lines that name a
# netlist under build/layout/
proc ::pexcheck::extraction_includes {tb} {
    set out {}
    foreach line [split [::accu::slurp $tb] \n] {
        if {[regexp -nocase {^\.inc(?:lude)?\s+"?([^\s"]+)"?} [string trim $line] -> f] && [string match */build/layout/* /$f]} {
            lappend out $f
        }
    }
    return $out
}

# check: see above; tb = the bench file (its folder holds the leaf's schematic <leaf>.spice),
# kind = c or rc, net = the net to sum caps on
proc ::pexcheck::check {tb leaf kind net} {
    if {$kind ni {c rc}} { error "extraction kind '$kind' is neither c nor rc" }
    set cell [expr {$kind eq "rc" ? "${leaf}_flat" : $leaf}]
    set what [expr {$kind eq "rc" ? "R+C" : "C"}]
    set tbdir [file dirname $tb]
    set want [file normalize [file join $::accu::build layout $leaf $leaf.$kind.spice]]
    if {[catch {extraction_includes $tb} incs]} { error "cannot read the bench $tb: $incs" }
    if {[llength $incs] != 1} {
        error "[file tail $tb] includes [llength $incs] netlists under build/layout/ ([join $incs {, }]), one expected: the $what extraction $want"
    }
    set used [file normalize [file join $tbdir [lindex $incs 0]]]
    if {[file tail $used] ne [file tail $want]} {
        error "[file tail $tb] includes [lindex $incs 0], not the $what extraction of $leaf ([file tail $want])"
    }
    if {$used ne $want} {
        error "the bench includes $used but the flow's extraction is $want (ACCU_BUILD moved the build folder)"
    }
    if {![file exists $want] || [file size $want] == 0} {
        error "no extracted $leaf $want: run `make pex-$leaf` (or tclsh flow/layout/magic_ext.tcl $leaf)"
    }
    set why [::lay::current_why $leaf [file dirname $want]]
    if {$why ne ""} { error "stale extraction $want: $why; rerun `make pex-$leaf`" }
    set why [::lay::netlist_why $leaf [file dirname $want] $kind]
    if {$why ne ""} { error "not the current $what extraction $want: $why; rerun `make pex-$leaf`" }
    set t [::accu::slurp $want]
    if {![regexp -line "^\\* NGSPICE file created from [string map {. \\.} $cell]\\.ext\\M" $t]} {
        error "$want is not a Magic [expr {$kind eq "rc" ? "flattened R+C " : ""}]extraction of $leaf (no header 'NGSPICE file created from $cell.ext')"
    }
    if {![regexp -line {^X\S+ .*\mad=} $t]} { error "$want has no device areas (ad/as): not the extracted cell" }
    set lay [ports $want $cell]
    set ref [ports [file join $tbdir $leaf.spice] $leaf]
    if {$lay ne $ref} { error "extracted $leaf ports ($lay) differ from the schematic's ($ref)" }
    set n 0; set c 0.0; set nr 0
    foreach line [split $t \n] {
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f?\s*$} $line -> a b v]} {
            incr n
            if {[on_net $a $net $kind] || [on_net $b $net $kind]} { set c [expr {$c + $v}] }
        } elseif {[regexp {^R\S*\s+\S+\s+\S+\s+\S+} $line]} {
            incr nr
        }
    }
    if {$n == 0} { error "$want has no parasitic capacitors: extract with cthresh 0 (the C netlist)" }
    if {$kind eq "rc" && $nr == 0} { error "$want has no resistors: not an R+C (extresist) netlist" }
    set out [dict create pex_caps $n c_$net [format %.4f $c]]
    if {$kind eq "rc"} { dict set out pex_res $nr }
    return $out
}

# on_net: is node a node of net (kind c: the node itself; rc: also the net's extresist nodes
# net.nN and net.tN)
proc ::pexcheck::on_net {node net kind} {
    expr {$node eq $net || ($kind eq "rc" && [regexp "^[string map {. \\.} $net]\\.\[nt\]\\d+\$" $node])}
}
