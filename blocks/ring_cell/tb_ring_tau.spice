* tb_ring_tau: coarse tau of the 8-cell differential ring (hand analysis sec. 1).
* The ring is launched by START through cell 0's IN2 pair, then circulates on IN1.
* Each phase carries a fixed load of two inverters (stand-ins for the phase flop and
* the residue select input) on their own supply, so i(VDD) is the ring's current.
* Phases in edge order: PHI0..7 = o0p..o7p, PHI8..15 = o0n..o7n.
* The deck prints raw numbers only (the steady and lap-1 phase delays, the supply current:
* draw_* lines, described in ring_tau.tcl); the post script reduces them: mean tau, its
* least and greatest phase delay, spread (max-min, LSB = tau/k), the first lap's mean
* delay (tau_first), worst per-phase |excess| and signed mean excess, the ring current.
* post: ring_tau.tcl
* figures: tau tau_min tau_max tau_spread_lsb tau_first first_lap_excess_lsb first_lap_mean_lsb i_ring
.include ring_cell.spice
* the ring, its launch and the measurement: ring8_bench.spice (shared with tb_ring_pex, tb_ring_rc)
.include ring8_bench.spice
