# ring_cell_layout.tcl: hand placement of the coarse-ring delay cell (ring_cell.spice),
# drawn with the layout kit (flow/layout/lk.tcl); writes ring_cell.mag next to this file.
# nfet row (single fingers, W=3.5 L=0.2): per half one island
#   out | in1 (series) sn | vss | s (series) in2 | out   (NP1-NP2 and NP4-NP3 stacks)
# then the cross-coupled pair KN1/KN2 (W=0.84) sharing vss. The skips put each n-half
# under its own p-half and KN under KP (and keep the channel's vertical constraints acyclic:
# 6 tracks).
# pfet row (W=7 as 2 fingers of 3.5): per half one island with the shared node pp/pn on
# every other contact: PP1 x2 (in1), PP2 x2 (sn) to vdd, PP3 x2 (in2), PP4 x2 (s) to out;
# then KP1/KP2 (W=0.84) sharing vdd. The p-half sits over the n-half of the same side.
namespace eval ::ring_cell {
    variable spec {
        pins 0
        n {
            {3.5 vss {sn 0.2} {in1n 0.2} outp {in2n 0.2} {s 0.2} vss}
            +3
            {0.84 outn {outp 0.2} vss {outn 0.2} outp}
            {3.5 vss {sn 0.2} {in1p 0.2} outn {in2p 0.2} {s 0.2} vss}
        }
        p {
            {3.5 vdd {in1n 0.2} pp {s 0.2} outp {s 0.2} pp {sn 0.2} vdd {sn 0.2} pp
                 {in2n 0.2} outp {in2n 0.2} pp {in1n 0.2} vdd}
            {0.84 outn {outp 0.2} vdd {outn 0.2} outp}
            {3.5 vdd {in1p 0.2} pn {s 0.2} outn {s 0.2} pn {sn 0.2} vdd {sn 0.2} pn
                 {in2p 0.2} outn {in2p 0.2} pn {in1p 0.2} vdd}
        }
    }
    variable ports {in1p in1n in2p in2n s sn outp outn vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "ring_cell"} {
    ::lk::new_cell ring_cell
    set pl [::lk::plan $::ring_cell::spec]
    ::lk::draw_block $pl 0
    ::lk::flush
    ::lk::label_block_ports $pl 0 $::ring_cell::ports
    ::lk::save_cell [file dirname [info script]] ring_cell
}
