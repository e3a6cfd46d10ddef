# config.tcl: the one place for the kit, the corners and the bench lists of accu-tick.
# Sourced by every flow script; plain Tcl, no side effects beyond setting variables.

set ::accu::root   [file normalize [file join [file dirname [info script]] ..]]
set ::accu::build  [file join $::accu::root build]
if {[info exists ::env(ACCU_BUILD)]} { set ::accu::build [file normalize $::env(ACCU_BUILD)] }
# the view the benches run on: sch (the written netlists) or pex (build/pex/src: blocks/ with
# every drawn leaf replaced by its C extraction, flow/layout/pex_src.tcl); figures of a view
# other than sch go to build/meas_<view>/ and runs to build/sim_<view>/
set ::accu::view   [expr {[info exists ::env(ACCU_VIEW)] && $::env(ACCU_VIEW) ne "" ? $::env(ACCU_VIEW) : "sch"}]
if {$::accu::view ni {sch pex}} { error "ACCU_VIEW must be sch or pex, not '$::accu::view'" }
# where blocks/ and char/ are read from (a fault run points this at an edited copy)
set ::accu::src    [expr {$::accu::view eq "pex" ? [file join $::accu::build pex src] : $::accu::root}]
if {[info exists ::env(ACCU_SRC)]} { set ::accu::src [file normalize $::env(ACCU_SRC)] }
set ::accu::pdk    [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
set ::accu::pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ::accu::models [file join $::accu::pdk_root $::accu::pdk libs.tech combined sky130.lib.spice]
set ::accu::spinit [file join $::accu::pdk_root $::accu::pdk libs.tech ngspice spinit]

# corner name -> model section, temperature (C), supply (V)
set ::accu::corners {
    tt_27       {lib tt    temp 27  vdd 1.80}
    ss_125      {lib ss    temp 125 vdd 1.80}
    ff_m40      {lib ff    temp -40 vdd 1.80}
    tt_m40      {lib tt    temp -40 vdd 1.80}
    tt_125      {lib tt    temp 125 vdd 1.80}
    ss_m40      {lib ss    temp -40 vdd 1.80}
    ss_27       {lib ss    temp 27  vdd 1.80}
    ff_27       {lib ff    temp 27  vdd 1.80}
    ff_125      {lib ff    temp 125 vdd 1.80}
    sf_27       {lib sf    temp 27  vdd 1.80}
    fs_27       {lib fs    temp 27  vdd 1.80}
    ss_125_1v62 {lib ss    temp 125 vdd 1.62}
    ff_m40_1v98 {lib ff    temp -40 vdd 1.98}
    mc          {lib tt_mm temp 27  vdd 1.80 nominal tt_27}
}

# corners CI holds every figure at (the requirements' table is at 1.8 V)
set ::accu::ci_corners   {tt_27 ss_125 ff_m40}
# corners the main job sweeps and reports (PVT beyond the spec's 1.8 V rows)
set ::accu::main_corners {tt_27 ss_125 ff_m40 tt_m40 tt_125 ss_m40 ss_27 ff_27 ff_125 sf_27 fs_27 ss_125_1v62 ff_m40_1v98}

# Monte Carlo: fixed seed base and run counts (short form for CI, full form for the main job)
set ::accu::mc_seed 1
set ::accu::mc_runs {short 20 full 60}

# the fixed design parameters the hand analysis decided (docs/hand_analysis.md)
set ::accu::param {
    k            16
    counter_bits 11
    ring_cells   8
}

# sizes the hand analysis picked from the characterisation decks (docs/hand_analysis.md)
set ::accu::pick {
    vcdl_s  4
    latch_s 4
}

# DLL loop choices of the hand analysis (sec. 4); the devices are in blocks/dll
set ::accu::dll {
    f_ref   100e6
    i_cp    50e-6
    c_loop  0.5e-12
    t_on    60e-12
    cp_mismatch 0.02
}
