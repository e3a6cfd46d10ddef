* tb_vcdl_rc: tau_c per unit load cap of the R+C extraction of vcdl_cell (Magic, flattened,
* extresist: wire and contact resistance besides tb_vcdl_pex's device ad/as/pd/ps and wiring
* caps; build/layout/vcdl_cell/vcdl_cell.rc.spice) against the schematic cell, at a fixed
* Vbias = 1.2 V (the deck's body: vcdl_tauc_bench.spice, shared with tb_vcdl_pex). Information
* beside the held C view, not a gate. Needs the extraction first:
*   tclsh flow/layout/magic_ext.tcl vcdl_cell   (make rc-report runs it, then this at its corners)
* then: tclsh flow/sim.tcl vcdl_rc <corner> short. Not part of `make sim`.
* A missing extraction stops ngspice (every figure missing -> FAIL); the post script
* vcdl_rc.tcl also fails the run unless the included netlist is the flow's current R+C
* extraction of vcdl_cell (made from the committed .mag with today's recipe, the very file that
* extraction wrote (its digest), flattened with resistors, the schematic's ports in order).
* figures: tauc_sch tauc_ext tauc_ratio d1_sch d1_ext pex_caps pex_res c_x
* post: vcdl_rc.tcl
.subckt vcdl_ext in out x vbias vdd vss
.include ../../build/layout/vcdl_cell/vcdl_cell.rc.spice
X1 in out x vbias vdd vss vcdl_cell_flat
.ends vcdl_ext
.include vcdl_tauc_bench.spice
