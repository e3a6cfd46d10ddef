# R+C extraction of the ring cell and the VCDL cell, beside C

Information, not a gate: the held view of the extracted leaves is C (Magic `ext2spice cthresh 0`:
device ad/as/pd/ps and wiring caps; tb_ring_pex and tb_vcdl_pex at tt_27 in CI). The R+C view
is Magic's flattened `extresist` netlist (`build/layout/<leaf>/<leaf>.rc.spice`, recipe
`::lay::ext_text`), which adds wire and contact resistance; Magic's extresist puts 220-250 ohm at
each source/drain terminal, so its figures are an upper bound. No limit is held on them.

## How the figures were made

`taskset -c 2-7 make rc-report` (flow/layout.mk: `tclsh flow/layout/magic_ext.tcl` of
ring_cell and vcdl_cell, then `tclsh flow/layout/rc_report.tcl tt_27 ss_125`), a one-off run on
2026-12-17 on commit 4ff6247, short form, one ngspice thread per run, three runs at a time. It
writes `build/report/rc_extraction.md`: rerun the command to renew the table. The benches:

| bench | view | what |
|---|---|---|
| tb_ring_tau | schematic | the 8-cell ring with its phase loads (`blocks/ring_cell/ring8_bench.spice`) of `ring_cell.spice` |
| tb_ring_pex | C | the same ring of `ring_cell.c.spice`; asserts 60 ps <= tau <= 150 ps |
| tb_ring_rc | R+C | the same ring of `ring_cell.rc.spice` (subckt `ring_cell_flat`); no assertion |
| tb_vcdl_pex | schematic and C | tau_c per unit cap at Vbias = 1.2 V, schematic cell and `vcdl_cell.c.spice` in one deck (`vcdl_tauc_bench.spice`) |
| tb_vcdl_rc | schematic and R+C | the same with `vcdl_cell.rc.spice` (subckt `vcdl_cell_flat`); no assertion |

tau is the mean of the ring's 16 phase delays over the steady laps, the ring current the
ring's average supply current over them, tau_c = (delay with 17 unit caps - delay with 1) / 16.
The tagged figures are of benches CI runs itself (tb_ring_tau at both corners in `make sim`,
tb_ring_pex and tb_vcdl_pex at tt_27): `flow/figures.tcl -check` holds them to CI's run. The
untagged ones (the C runs at ss_125 and every R+C run) are of that run alone.

## Figures

| figure | corner | schematic | C | R+C | R+C vs C |
|---|---|---|---|---|---|
| ring tau (ps) | tt_27 | <!-- fig meas ring_tau tt_27 tau ps -->116.6 (tb_ring_tau) | <!-- fig meas ring_pex tt_27 tau ps -->137.5 (tb_ring_pex) | 176.1 (tb_ring_rc) | +28.1 % |
| ring tau (ps) | ss_125 | <!-- fig meas ring_tau ss_125 tau ps -->137.4 (tb_ring_tau) | 162.5 (tb_ring_pex; its assertion tau <= 150 ps FAILS) | 200.9 (tb_ring_rc) | +23.6 % |
| ring current (mA) | tt_27 | <!-- fig meas ring_tau tt_27 i_ring mA -->0.8475 (tb_ring_tau) | <!-- fig meas ring_pex tt_27 i_ring mA -->0.843 (tb_ring_pex) | 0.6994 (tb_ring_rc) | -17.0 % |
| ring current (mA) | ss_125 | <!-- fig meas ring_tau ss_125 i_ring mA -->0.7688 (tb_ring_tau) | 0.7666 (tb_ring_pex; its run FAILS its tau assertion) | 0.6565 (tb_ring_rc) | -14.4 % |
| VCDL tau_c per unit cap (ps) | tt_27 | <!-- fig meas vcdl_pex tt_27 tauc_sch ps -->5.454 (tb_vcdl_pex) | <!-- fig meas vcdl_pex tt_27 tauc_ext ps -->4.909 (tb_vcdl_pex) | 4.53 (tb_vcdl_rc) | -7.7 % |
| VCDL tau_c per unit cap (ps) | ss_125 | 6.736 (tb_vcdl_pex) | 6.717 (tb_vcdl_pex) | 6.034 (tb_vcdl_rc) | -10.2 % |

Seen in the same run, and not looked into further:
- The R+C ring is slower at both corners (176.1 / 200.9 ps) and draws less current (it runs at
  a lower frequency). Its first-lap excess (tb_ring_rc: 1.05 LSB at tt_27, 1.15 LSB at ss_125;
  tb_ring_pex: 0.37 / 0.46 LSB) is past the 0.5 LSB the spec holds the coarse stage's first lap
  to (row first_lap, on tb_coarse_tau); its 16 phases still agree (spread 0.06 / 0.05 LSB).
- The R+C netlists carry more capacitance on the same nets than the C ones: 5.30 fF on the ring
  cell's outp nodes against 2.90 fF, 16.0 fF on the VCDL's x nodes against 8.5 fF (the benches'
  c_outp and c_x figures), so part of the R+C slow-down may be capacitance rather than
  resistance; the two were not separated.
- tau_c per unit cap falls in R+C while the delay with one unit cap rises (d1: 174 / 290 / 402
  ps schematic / C / R+C at tt_27, tb_vcdl_pex and tb_vcdl_rc). A likely reading, not checked:
  the bench's unit caps hang on the port x, behind the extracted wire resistance from the nodes
  that switch, which shields part of them.

## Runs and CPU time

| bench | corner | verdict | CPU s |
|---|---|---|---|
| tb_ring_tau | tt_27 / ss_125 | PASS / PASS | 22.5 / 22.4 |
| tb_ring_pex | tt_27 / ss_125 | PASS / FAIL (assertion tau <= 150 ps; figures kept in its run folder) | 33.6 / 29.2 |
| tb_ring_rc | tt_27 / ss_125 | PASS / PASS | 201.4 / 198.5 |
| tb_vcdl_pex | tt_27 / ss_125 | PASS / PASS | 8.4 / 8.2 |
| tb_vcdl_rc | tt_27 / ss_125 | PASS / PASS | 11.2 / 10.4 |

CPU seconds are user + system of `flow/sim.tcl` and its ngspice (the shell's `times`). The four
R+C runs took 421.5 CPU s together (the schematic and C runs 124.4 s), past the 60 s a CI
addition may cost, so CI does not run them; `make rc-report` does (3 min 29 s of wall time for
the whole target, three runs at a time).
