* tb_vcdl_pex: the fine-stage delay step per unit load cap (tau_c) of the EXTRACTED vcdl_cell
* (Magic, ext2spice cthresh 0: device ad/as/pd/ps and wiring caps of vcdl_cell.mag) against the
* schematic cell, at a fixed Vbias = 1.2 V (the deck's body, the drive, the unit caps and the
* measurement: vcdl_tauc_bench.spice, shared with tb_vcdl_rc).
* Needs the extraction first: tclsh flow/layout/magic_ext.tcl vcdl_cell (or make pex-vcdl_cell),
* then: tclsh flow/sim.tcl vcdl_pex <corner> short. Not part of `make sim`; the test suite runs it
* at tt_27 on the extraction its layout tests leave (tests/run_tests.tcl).
* A missing extraction stops ngspice (every figure missing -> FAIL); the post script
* vcdl_pex.tcl also fails the run when the included netlist is not the flow's current C
* extraction of vcdl_cell (its digest: made from the committed .mag with today's recipe).
* figures: tauc_sch tauc_ext tauc_ratio d1_sch d1_ext pex_caps c_x
* post: vcdl_pex.tcl
.subckt vcdl_ext in out x vbias vdd vss
.include ../../build/layout/vcdl_cell/vcdl_cell.c.spice
X1 in out x vbias vdd vss vcdl_cell
.ends vcdl_ext
.include vcdl_tauc_bench.spice
