# ring_pex.tcl: post script of tb_ring_pex (sourced by flow/sim.tcl): fails the run unless the
# ring was built from the current C extraction of ring_cell (flow/layout/pex_check.tcl);
# figures pex_caps and c_outp (fF of wiring on outp), and the ring's figures reduced from
# the deck's raw draw lines by ring_tau.tcl's procs, as for tb_ring_tau.
source [file join $::accu::root flow layout pex_check.tcl]
source [file join [file dirname [info script]] ring_tau.tcl]
# bench: the deck this script is the post script of (the check reads its include of the netlist)
set ::post::bench [file join [file dirname [info script]] tb_ring_pex.spice]
# figures: the extraction check first (its error names a missing or stale extraction), then the ring's
proc ::post::figures {log figs dir} {
    set pex [::pexcheck::check $::post::bench ring_cell c outp]
    dict merge [ring_figures $log $dir] $pex
}
