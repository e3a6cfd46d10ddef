# Design attempts on unmet rows

Each design attempt made on a row of the unmet list (`spec/unmet.tsv`) that misses its limit:
what was tried, the commit if there is one, the figure it gave, and why it was not kept. A
row's `attempts` column reads `N: docs/attempts.md#<heading>`: N attempts, numbered below under
that heading (`0: -` for a row with none). `tests/items.tcl` holds the list to this file: every
nonzero entry must point at a heading here whose section numbers exactly N attempts.

Figures are those of `make sim-pex` (the CI benches on the extracted leaves, `build/meas_pex/`)
unless an entry says otherwise. An attempt that was tried on a scratch copy and never committed
is "not landed, no commit"; its own figures were not kept unless given here.

## Extracted ring tau at ss_125

Row: `coarse_tau`, corner `ss_125`, view `pex`; limit 60..150 ps (the specification,
`docs/hand_analysis.md` sec. 1). The extracted ring gives 161 ps against 150 ps (the list's
`best`); the schematic view and the extracted ring at tt_27 and ff_m40 meet the limit.

Before these attempts, and kept: the compact redraw of `ring_cell` (commit 379472a: extracted
tau 163.9 -> 137.5 ps at tt_27), and the channel lengths of the cell's devices made layout
script variables (commit 9027262, the committed cell regenerates unchanged), which is how the
lengths below were drawn. The four attempts shorten the channel length L of the ring cell's
main devices from 0.2 um on the extracted leaves:

1. ring L 0.18: not landed, no commit. Its tau figure was not kept. Not kept: the DLL lock,
   the fine DNL and the current broke on the extracted leaves.
2. ring L 0.17: not landed, no commit. Its tau figure was not kept. Not kept: as attempt 1
   (DLL lock, fine DNL and current).
3. ring L 0.16: not landed, no commit. Its tau figure was not kept. Not kept: as attempt 1
   (DLL lock, fine DNL and current).
4. ring L 0.15: not landed, no commit. Its tau figure was not kept. Not kept: as attempt 1
   (DLL lock, fine DNL and current).

The four were recorded together on the unmet list by commit 0e6dd1c ("attempts recorded for
the extracted ring (4)"); the row stays at L 0.2 and 161 ps.

## Extracted fine DNL over the MC

Row: `fine_dnl`, corner `mc`, view `pex`; limit < 0.8 LSB (the requirements' and the
specification's). The extracted fine line gave 1.25 LSB (1.245 from `make sim-pex` on a clean
clone, 2026-12-17; 1.252 before, from extractions that were not all the code's) over the
fixed-seed Monte Carlo against 0.8 LSB; since `tb_latch_bank` reads each latch only once it
has resolved (its read window from the circuit), CI measures 1.00 LSB (the list's `best`),
still a miss; the schematic view and the extracted line at tt_27 and
ff_m40 meet it (ss_125 gives no figure). Over the MC each draw's thresholds carry the latches'
time offsets (`tb_latch_bank` feeds `tb_fine_dnl`); both attempts aimed at the extracted
latches' offset sigma:

1. latch pair L 0.15 -> 0.2 (the cross-coupled pair of `fine_latch`): not landed, no commit.
   It did not move the extracted offset sigma, so the fine DNL over the MC stayed where it
   was; not kept (no gain).
2. a longer precharge of the latch: not landed, no commit. It did not move the extracted
   offset sigma either; not kept (no gain).

Both were recorded on the unmet list by commit 0e6dd1c ("attempts recorded for ... fine DNL
(2)"); the row stays at 1.245 LSB.

## Extracted residue transfer at tt_27

Row: `residue_err`, corner `tt_27`, view `pex`; limit <= 0.5 LSB (the specification,
`docs/hand_analysis.md` sec. 7). On the extracted leaves `tb_residue_sweep` gives no figure at
any corner: its train's reads of STOP_RES fail (`&ttr: no such variable`). The extracted
residue block alone fires START_RES 3.1-3.8 ns after the STOP clock, where the bench reads at
STOP + 3.3 ns, so the read window was the first suspect.

1. the read at STOP + the calibration conversion's later residue edge (START_RES or STOP_RES,
   measured) + 1 tau + 0.5 ns, the calibration run 8 ns past STOP, the train's spacing
   following the read: not landed (commit bb58f41 on a work branch that was not kept).
   Extracted tt_27: the calibration gave START_RES 3.81 ns and STOP_RES 3.57 ns after STOP,
   the window became 4.45 ns, and the train still gave no figure: STOP_RES never rises again
   after the calibration conversion, so the block does not re-arm between conversions (its
   reset path or the 1.7 ns rest), which a longer read cannot mend. Schematic tt_27 moved:
   gain 0.998 -> 0.984, err_max 0.207 -> 0.276 LSB (within 0.5), each point's output by
   0.2-1.5 ps, so the schematic residue transfer depends on the spacing of the conversions.
   ss_125 and ff_m40 were not run. Not kept: it does not give the extracted figure and moves
   the schematic ones unverified at two corners.
