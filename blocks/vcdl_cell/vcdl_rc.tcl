# vcdl_rc.tcl: post script of tb_vcdl_rc (sourced by flow/sim.tcl): fails the run unless the
# bench used the current R+C extraction of vcdl_cell (flow/layout/pex_check.tcl, kind rc);
# figures pex_caps, pex_res and c_x (fF on x's nodes).
source [file join $::accu::root flow layout pex_check.tcl]
# bench: the deck this script is the post script of (the check reads its include of the netlist)
set ::post::bench [file join [file dirname [info script]] tb_vcdl_rc.spice]
proc ::post::figures {log figs dir} { return [::pexcheck::check $::post::bench vcdl_cell rc x] }
