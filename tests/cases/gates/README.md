# tests/cases/gates: inputs of tests/gates.tcl

- `lvs_clean.txt`: netgen's report of the `inv` leaf as `flow/layout/check_leaf.tcl inv` wrote it
  (build/layout/inv/inv.lvs.txt): must PASS `::lay::parse_lvs`.
- `lvs_property.txt`: netgen on the same extracted `inv` against its subckt with the nfet drawn
  W=0.50 instead of 0.42 in the reference: one property error, must FAIL.
- `lvs_pin.txt`: netgen on the same extracted `inv` against its subckt with pin `a` renamed
  `ain`: netlists match, "Top level cell failed pin matching", must FAIL.
- `faults/circuit_*.patch`: fault patches for `flow/fault.tcl` (ACCU_FAULTS=this folder), each
  headed as a deliberate test bug with `# figure:` (the figure the test plants: inside, past,
  none) and `# outcome:`: a harmless edit that must be reported NOT caught, the same edit on a
  planted figure past its limit that must be reported caught, and a bench rerun without the
  figures it needs (it cannot run, its row has no figure) that must be reported could not run
  (exit 2). The bench faults' cases (a stand-in ngspice, stub benches, and patches that do not
  apply or edit outside blocks/ and char/) are in `tests/cases/ngspice_stub/faults/`
  (`tests/runner_tests.tcl`).

The reports are netgen's own output (netgen -batch lvs with the kit's setup, as `::lay::lvs`
runs it), not edited.
