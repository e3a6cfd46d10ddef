* tb_ring_rc: the 8-cell ring of tb_ring_tau built from the R+C extraction of the ring cell
* (Magic, flattened, extresist: wire and contact resistance besides tb_ring_pex's device
* ad/as/pd/ps and wiring caps; build/layout/ring_cell/ring_cell.rc.spice). Information beside
* the held C view (tb_ring_pex), not a gate: no assertion. Magic's extresist adds 220-250 ohm
* at each source/drain terminal, so its tau is an upper bound. Needs the extraction first:
*   tclsh flow/layout/magic_ext.tcl ring_cell   (make rc-report runs it, then this at its corners)
* then: tclsh flow/sim.tcl ring_rc <corner> short. Not part of `make sim`.
* A missing extraction stops ngspice (every figure missing -> FAIL); the post script ring_rc.tcl
* also fails the run unless the included netlist is the flow's current R+C extraction of
* ring_cell (made from the committed .mag with today's recipe, the very file that extraction
* wrote (its digest), flattened with resistors, the schematic's ports in order), and reports
* pex_caps, pex_res and c_outp (fF on outp's nodes).
* figures: tau tau_min tau_max tau_spread_lsb tau_first first_lap_excess_lsb first_lap_mean_lsb i_ring pex_caps pex_res c_outp
* post: ring_rc.tcl
.include ../../build/layout/ring_cell/ring_cell.rc.spice
* the flattened cell is ring_cell_flat, its ports in the schematic's order (ring_rc.tcl checks)
.subckt ring_cell in1p in1n in2p in2n s sn outp outn vdd vss
Xrc in1p in1n in2p in2n s sn outp outn vdd vss ring_cell_flat
.ends ring_cell
* the ring, its launch and the measurement: ring8_bench.spice (shared with tb_ring_tau, tb_ring_pex)
.include ring8_bench.spice
