# ring_pex.tcl: post script of tb_ring_pex (sourced by flow/sim.tcl): fails the run unless the
# ring was built from the current C extraction of ring_cell (flow/layout/pex_check.tcl);
# figures pex_caps and c_outp (fF of wiring on outp).
source [file join $::accu::root flow layout pex_check.tcl]
proc ::post::figures {log figs dir} { return [::pexcheck::check ring_cell ring_cell outp] }
