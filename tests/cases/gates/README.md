# tests/cases/gates: inputs of tests/gates.tcl

- `lvs_clean.txt`: netgen's report of the `inv` leaf as `flow/layout/check_leaf.tcl inv` wrote it
  (build/layout/inv/inv.lvs.txt): must PASS `::lay::parse_lvs`.
- `lvs_property.txt`: netgen on the same extracted `inv` against its subckt with the nfet drawn
  W=0.50 instead of 0.42 in the reference: one property error, must FAIL.
- `lvs_pin.txt`: netgen on the same extracted `inv` against its subckt with pin `a` renamed
  `ain`: netlists match, "Top level cell failed pin matching", must FAIL.
- `faults_harmless.tcl`: a fault table for `flow/fault.tcl` (ACCU_FAULTS): a harmless edit
  that must be reported NOT caught, the same edit on a planted figure past its limit that
  must be reported caught, and a bench rerun without the figures it needs (it cannot run, its
  row has no figure) that must be reported could not run (exit 2). The bench faults' cases
  (a stand-in ngspice, stub benches) are in `tests/cases/ngspice_stub/` (`tests/runner_tests.tcl`).

The reports are netgen's own output (netgen -batch lvs with the kit's setup, as `::lay::lvs`
runs it), not edited.
