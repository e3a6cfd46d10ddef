# tests/cases/gates: inputs of tests/gates.tcl

- `lvs_clean.txt`: netgen's report of the `inv` leaf as `flow/layout/check_leaf.tcl inv` wrote it
  (build/layout/inv/inv.lvs.txt): must PASS `::lay::parse_lvs`.
- `lvs_property.txt`: netgen on the same extracted `inv` against its subckt with the nfet drawn
  W=0.50 instead of 0.42 in the reference: one property error, must FAIL.
- `lvs_pin.txt`: netgen on the same extracted `inv` against its subckt with pin `a` renamed
  `ain`: netlists match, "Top level cell failed pin matching", must FAIL.
- `lvs_property_edge.txt`: netgen on the same extracted `inv` against `blocks/gates/gates.spice`
  planted by `tests/faults/lvs_size_nfet_w_past.patch` (nfet W=0.424230, delta 1.0021 % against
  the kit's 1 %): property errors alone, must FAIL (`tests/layout_lvs.tcl` makes it again).
- `lvs_nomatch.txt`: netgen on `tests/cases/layout_lvs/nomatch_lay.spice` against
  `nomatch_ref.spice` (cell `blk`; an nfet at the top level of one and inside subcell `cella` of
  the other): `cella` does not match and is flattened, then `blk` matches uniquely and the final
  line says so; "do not match" alone, must FAIL.
- `lvs_symmetry.txt`: netgen on `tests/cases/layout_lvs/sym_lay.spice` against `sym_ref.spice`
  (cell `ring`: one ring of six nfets against two of three): a match with symmetries, "locally
  but not globally", then "do not match": those two terms, must FAIL.
- `lvs_nounique.txt`: EDITED, not netgen's output: `lvs_clean.txt` with the cell's
  `Netlists match uniquely.` replaced by netgen's wording for a match with symmetries
  (`Netlists match with 2 symmetries.`, as in `lvs_symmetry.txt`). Netgen's `lvs` follows such a
  match with "do not match" (`lvs_symmetry.txt`), so no report of its own holds the no-unique-match
  term alone; this one does. Must FAIL.
- `lvs_cut.txt`: `lvs_clean.txt` cut just before its `Final result:` line (a report cut short):
  the missing final line alone, must FAIL.
- The port-order term (`::lay::lvs_verdict`) is checked with `lvs_clean.txt`, which is also
  netgen's report, word for word, of the extracted `inv` against `inv` with ports a and y swapped
  (pins are matched by name), and the netlists of `tests/cases/layout_lvs/` (`inv.lvs.spice`, the
  extracted `inv`; `inv_ports_swapped.spice`).
- `faults/circuit_*.patch`: fault patches for `flow/fault.tcl` (ACCU_FAULTS=this folder), each
  headed as a deliberate test bug with `# figure:` (the figure the test plants: inside, past,
  none) and `# outcome:`: a harmless edit that must be reported NOT caught, the same edit on a
  planted figure past its limit that must be reported caught, and a bench rerun without the
  figures it needs (it cannot run, its row has no figure) that must be reported could not run
  (exit 2). The bench faults' cases (a stand-in ngspice, stub benches, and patches that do not
  apply or edit outside blocks/ and char/) are in `tests/cases/ngspice_stub/faults/`
  (`tests/runner_tests.tcl`).

The reports are netgen's own output (netgen -batch lvs with the kit's setup, as `::lay::lvs`
runs it), not edited, except `lvs_nounique.txt` (one line edited) and `lvs_cut.txt` (cut).
- `klayout_empty.lyrdb.xml`, `klayout_two.lyrdb.xml`: report databases KLayout itself wrote with
  the kit's deck (`sky130A_mr.drc`), of a clean leaf and of a leaf with two met1 spacing (m1.2)
  items; `::lay::klayout_count` must read 0 and 2 items. Kept with an `.xml` ending: a `.lyrdb`
  is a built view, which the repository does not hold.
