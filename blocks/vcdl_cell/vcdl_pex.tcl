# vcdl_pex.tcl: post script of tb_vcdl_pex (sourced by flow/sim.tcl): fails the run unless the
# bench used the current C extraction of vcdl_cell (flow/layout/pex_check.tcl); figures
# pex_caps and c_x (fF of wiring on x).
source [file join $::accu::root flow layout pex_check.tcl]
# bench: the deck this script is the post script of (the check reads its include of the netlist)
set ::post::bench [file join [file dirname [info script]] tb_vcdl_pex.spice]
proc ::post::figures {log figs dir} { return [::pexcheck::check $::post::bench vcdl_cell c x] }
