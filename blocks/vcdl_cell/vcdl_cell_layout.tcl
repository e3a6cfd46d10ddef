# vcdl_cell_layout.tcl: hand placement of the fine-stage delay cell (vcdl_cell.spice), drawn
# with the layout kit (flow/layout/lk.tcl); writes vcdl_cell.mag next to this file.
# nfet row: XBN (W=4 as 2 x 2.0) out|x|vss|x|out, then the starved stack as 5 fingers of
#   3.2: XN2 (vbias, L=2, drain on x) and XN1 (in, L=0.15) sharing the contacted node t:
#   x|vbias|t|in|vss|in|t|vbias|x|vbias|t|in|vss|in|t|vbias|x|vbias|t|in|vss
# pfet row: XBP (W=8 as 4 x 2.0) out|x|vdd|x|out|x|vdd|x|out, then XP1 (W=3) x|in|vdd, then
#   XP2 (W=1, precharges the stack node t at rest) t|in|vdd.
namespace eval ::vcdl_cell {
    variable spec {
        pins 0
        n {
            {2 out {x 0.15} vss {x 0.15} out}
            {3.2 x {vbias 2} t {in 0.15} vss {in 0.15} t {vbias 2} x {vbias 2} t {in 0.15} vss
                 {in 0.15} t {vbias 2} x {vbias 2} t {in 0.15} vss}
        }
        p {
            {2 out {x 0.15} vdd {x 0.15} out {x 0.15} vdd {x 0.15} out}
            {3 x {in 0.15} vdd}
            {1 t {in 0.15} vdd}
        }
    }
    variable ports {in out x vbias vdd vss}
}

if {[info exists ::leaf] && $::leaf eq "vcdl_cell"} {
    ::lk::new_cell vcdl_cell
    set pl [::lk::plan $::vcdl_cell::spec]
    ::lk::draw_block $pl 0
    ::lk::flush
    ::lk::label_block_ports $pl 0 $::vcdl_cell::ports
    ::lk::save_cell [file dirname [info script]] vcdl_cell
}
