# faults.tcl: the planted faults CI asserts are caught (tclsh flow/fault.tcl <name>).
# Each fault edits a copy of blocks/ and char/ in build/faults/<name>/src, never the sources.
#   edit   {file from to}          replace the literal text 'from' (must occur) by 'to'
#   derive {src dst {from to ...}} write dst as a copy of src with literal replacements
#   run    {bench corner ...}      benches rerun on the edited copy (the other figures are
#                                  the clean build's, copied in first)
#   expect {spec id corner}: that spec row must FAIL on a figure out of its limit; or
#          {bench name corner assert <figure>}: that bench must fail that '* assert:' line
#          in a run that ended well (a crash, an error, a missing input or figure is no catch:
#          flow/fault.tcl says 'could not run' and exits 2)

set ::faults [dict create]

dict set ::faults ring_xcp_sized_off {
    why    "ring cell 3's cross-coupled pair 4x too wide (W 0.84 -> 3.36)"
    derive {blocks/ring_cell/ring_cell.spice blocks/ring_cell/ring_cell_xcp.spice
            {".subckt ring_cell " ".subckt ring_cell_xcp " ".ends ring_cell" ".ends ring_cell_xcp"
             "W=0.84 L=0.2" "W=3.36 L=0.2"}}
    edit   {blocks/coarse/coarse_ring.spice
            "XR3 ph2 ph10 vss vss vss vddr ph3 ph11 vddr vss ring_cell"
            "XR3 ph2 ph10 vss vss vss vddr ph3 ph11 vddr vss ring_cell_xcp"}
    edit2  {blocks/coarse/coarse_inc.spice
            ".include ../ring_cell/ring_cell.spice"
            ".include ../ring_cell/ring_cell.spice\n.include ../ring_cell/ring_cell_xcp.spice"}
    run    {coarse_tau tt_27}
    expect {spec tau_spread tt_27}
}

dict set ::faults flop_clock_swapped {
    why    "phase flop 5 has its clock and data inputs swapped"
    edit   {blocks/coarse/coarse_ring.spice
            "XF5 ph5 ph13 stopc q5 q13 vdd vss phase_flop"
            "XF5 stopc ph13 ph5 q5 q13 vdd vss phase_flop"}
    run    {coarse_t1 tt_27}
    expect {bench coarse_t1 tt_27 assert t1_err_far}
}

dict set ::faults fine_cap_doubled {
    why    "fine cell 8 carries 16 unit caps instead of 8"
    edit   {blocks/fine_line/fine_line.spice
            "XK08 vss x8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=8"
            "XK08 vss x8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=16"}
    run    {fine_dnl tt_27}
    expect {spec fine_dnl tt_27}
}

dict set ::faults pd_inputs_swapped {
    why    "the DLL's phase-detector inputs swapped (a <-> b)"
    edit   {blocks/dll/dll.spice
            "XPD  pa pb slow fast both vdd vss dll_pd"
            "XPD  pb pa slow fast both vdd vss dll_pd"}
    run    {dll_lock tt_27}
    expect {bench dll_lock tt_27 assert locked}
}

dict set ::faults residue_qm1_dropped {
    why    "the residue select's Q_N-1 term dropped (its input tied low in res_sel: the falling boundary N+8 is selected too)"
    edit   {blocks/residue/residue.spice
            "XS xn qm1b armb sel vdd vss nor3"
            "XS xn vss armb sel vdd vss nor3"}
    run    {residue_sweep tt_27}
    expect {spec residue_err tt_27}
}
