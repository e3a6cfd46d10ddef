* tb_ring_pex: the 8-cell differential ring of tb_ring_tau built from the EXTRACTED ring cell
* (Magic, ext2spice cthresh 0: device ad/as/pd/ps and wiring caps of blocks/ring_cell/ring_cell.mag),
* same launch, same stand-in phase loads, same tau measurement. Post-layout check of the
* coarse-tau spec (60..150 ps). Needs the extraction first:
*   tclsh flow/layout/magic_ext.tcl ring_cell   (or make pex-ring_cell, which also runs this at tt_27)
* then: tclsh flow/sim.tcl ring_pex <corner> short. Not part of `make sim`; the test suite runs it
* at tt_27 on the extraction its layout tests leave (tests/run_tests.tcl).
* A missing extraction stops ngspice (include not found: every figure missing -> FAIL); the post
* script ring_pex.tcl also fails the run when the included netlist is not the flow's current C
* extraction of ring_cell (wrong build folder, not made from the committed .mag with today's
* recipe (its digest), LVS/schematic netlist, port order), and reports pex_caps / c_outp (fF of wiring on outp). The deck prints raw numbers
* only (draw_* lines); ring_pex.tcl reduces them with ring_tau.tcl's procs, as for tb_ring_tau.
* figures: tau tau_min tau_max tau_spread_lsb tau_first first_lap_excess_lsb first_lap_mean_lsb i_ring pex_caps c_outp
* post: ring_pex.tcl
* assert: tau >= 60e-12
* assert: tau <= 150e-12
.include ../../build/layout/ring_cell/ring_cell.c.spice
* the ring, its launch and the measurement: ring8_bench.spice (shared with tb_ring_tau, tb_ring_rc)
.include ring8_bench.spice
