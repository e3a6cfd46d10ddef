# accu-tick

A two-step time-to-digital converter (TDC) for a ToF lidar front end, ported from a published
55 nm design ("Design of a novel high precision TDC with two-step quantization", Pang et al.)
to SKY130 1.8 V devices, built by a Tcl flow. Signed off: the drawn Magic leaves' DRC and
LVS. Held by CI: the transistor-level (schematic) view, with its misses listed. Not signed
off: the extracted view (the main job measures it on the leaves; see Post-extraction view);
the core is not laid out yet. What is not met is listed in `spec/unmet.tsv` (see The unmet
list).

- **Coarse stage**: an 8-cell differential ring (no MUX in the loop; every cell the same
  two-input AOI22 structure with a cross-coupled inverter pair), 8 differential phase flops
  giving the 16 phase bits, an 11-bit lap counter and a half-lap parity bit:
  T1 = C*16*tau + N*tau.
- **Residue transfer**: XOR/AND select and a first-arrival pass block carry the unquantised
  residue to the fine stage.
- **Fine stage**: k = 16 capacitor-scaled voltage-controlled delay cells (MOS-gate load caps)
  and a latch array; Vbias from a DLL that locks 16*tau_c to one coarse tau.

## The two commands

```
make all     # main job: prerequisites, every bench over all PVT corners (full form), the
             # CI benches again on the extracted leaves (make sim-pex), spec check of both
             # views, hand-analysis numbers checked against docs/hand_analysis.md
make test    # the tests (what .ci/run calls): short benches on the extracted view and the
             # schematic's share (What CI runs), fixed-seed Monte Carlo, checker self-tests,
             # the spec table; last line 'N passed, N failed'
```

`make help` lists every target (one per flow step). Prerequisites are checked first
(`make prereq`): ngspice, Magic, Netgen, KLayout and Tcl 8.6 on PATH, and `$PDK_ROOT/sky130A`
(default `/opt/pdk`); a missing piece stops the run with one line naming it (a made-up kit
name such as `PDK=nokit` gives one line naming it; the tests check both that and a tool
missing from PATH). `.ci/run` first installs, with apt, any command of `.ci/deps.tsv` that a
fresh machine lacks (`.ci/deps.sh`, only when `command -v` misses it; nothing on a machine of
this kind, where every tool is present), then runs `make test` with an empty HOME of its own.
The kit's files are read where they lie (run folders get their `.spiceinit` in `build/`).

## What CI runs

`make test` runs `make sim-ci-list`'s benches, short form, both views side by side:
- the **extracted view** (`VIEW=pex`, the sign-off view, below): every bench of `make
  sim-pex` at tt_27, ss_125, ff_m40 and its Monte Carlo corner (`tb_coarse_t1`, a bench with
  no spec row, at tt_27 only, as on the schematic), the spec rows held there with the same
  checker as the schematic's;
- the **schematic view** where it earns its minutes (`SIM_SCH_CI` in the Makefile): the
  characterisation decks the hand analysis reads (`ring_tau`, `vcdl_tune` at the 13 main
  corners, `vcdl_mm`, `latch_off`, `mos_avt`: the hand analysis is a schematic-level
  design step, `make hand-check` holds `docs/hand_analysis.md` to them); the coarse stage's
  tau, flop window and range at the three corners and tau under mismatch (the figures the
  docs quote, and the inputs the faults' benches need); and the nominal tt_27 run of every
  bench a planted circuit fault reruns (`coarse_t1`, `dll_lock`, `fine_dnl`,
  `residue_sweep`, and `fine_enc`): the fault's clean twin on the same view, so a caught
  fault is the fault and not the bench. The schematic's other runs (whole conversions, the
  fine stage and DLL at ss_125, ff_m40 and MC, the whole-TDC density) belong to the main
  job, `make all`; CI's spec table prints them `MAIN`.
A bench run that fails is a FAIL unless `spec/unmet.tsv` lists it (a row `tb_<bench>` at its
corner and view): then it prints `UNMET` with its failure, counts as a listed miss, and a
requirements item that names the bench is not met. The planted circuit faults start once the
schematic's share is done, beside the extracted view's benches.

## The unmet list

`spec/unmet.tsv` is the one list of what is not met: every spec row x corner x view that
misses its limit or is not measured by CI, and every item of the requirements
(`tests/fixtures/requirements_items.tsv`: each table row, cell, bench, fault and view the requirements
name) that is not built yet. `make test` prints all of it, headed `unmet: N rows`, just
before its summary line (`make unmet` prints it alone). It is checked, not typed: the spec
checker's verdicts are PASS, FAIL, UNMET (listed, and true to the list) or MAIN (a schematic
run CI leaves to the main job, see What CI runs), and CI fails on
- a figure that misses, or has no figure, and is not listed;
- a listed figure that now passes (`stale row: remove it`), except a `not built` row of a
  view CI does not run at all (CI runs both the schematic and the extracted view);
- a bench run that fails and is not listed (row `tb_<bench>`), and a listed run that passes;
- a listed `best` more than 1 % from the run's figure, or a `best` where the run has none;
- a list row that names no spec row x corner x view and no requirements item;
- a requirements item that neither passes (its implementations: spec rows, tests of this run,
  files) nor is listed, and a listed item that passes.
Kinds: `misses`, `not built`, `out of reach` (analysis and three recorded attempts); the
`attempts` column points at the design attempts' entries in `docs/attempts.md`;
`make release` only checks, and fails while any row is not `out of reach` with three
attempts.

## Checks that fail when they should

Every gate has generated cases just past and just inside its limit, and a check that cannot
run fails (a missing tool, file or figure, an empty or garbled input, a crash): it is never a
pass, a zero or a skip.
- `tests/gates.tcl`: every spec row's limit on each side; for every row of several corners,
  one corner just past with the others inside (that corner FAILs, the others PASS), and one
  view of two; every bench assertion, and each of a bench's several assertions failing alone;
  DRC counts of both decks (a cut, empty or garbled KLayout report FAILs); LVS property and
  pin failures; the hand-analysis drift; the fault harness.
- `tests/limits.tcl`: every spec row's limit equals the one `docs/hand_analysis.md` states
  (its limits table, each value also in its section's words); an eased or tightened copy of
  every row FAILs. `tests/spec_tests.tcl` holds the specification's rows to the requirements' table.
- `tests/reductions.tcl`, `tests/bench_posts.tcl`: every worst, least or greatest value that
  is judged or reported (DNL/INL per draw and over draws, residual, whole-TDC density, residue
  error, conversion error, T1 errors, phase spread, first lap, tau min/max, DLL dither and lock
  time, latch offsets, the hand analysis's extremes, the unmet list's tolerance) on unequal
  inputs in both orders; one bad Monte Carlo draw among good ones FAILs its row. The
  reductions live in the benches' Tcl post scripts, not in ngspice control blocks.
- `tests/windows.tcl`: the benches' read windows on synthetic inputs (tb_coarse_range's counts;
  the bisection benches' reads, `flow/lib/bisect.tcl`: tb_latch_bank, tb_flop_window,
  tb_latch_off; tb_fine_dnl's bias read; tb_dll_lock's averaging window): an event just
  inside its window passes, one just past fails naming the read and its event; a missing or
  malformed input fails.
- `tests/runner_tests.tcl`: `flow/sim.tcl` with a stand-in ngspice (`tests/cases/ngspice_stub/`):
  a segmentation fault (exit 139), a non-zero exit, no output, a log cut short and an error
  line each fail the bench with the reason; the fault harness's three verdicts on stub benches.
- `tests/items.tcl`: the requirements' items held on what runs (a bench's figure, a test, a spec
  row), never on a comment; `tests/spec_match.tcl`: the spec checker's cases matched on id,
  corner, view, verdict and reason.
- `tests/layout_lvs.tcl`, `tests/drc_tests.tcl`: LVS at its edges (ports swapped in a `.subckt`
  line, W and L of an nfet and a pfet just past and just inside the kit's tolerance) and the
  KLayout batch's attribution of markers to the leaf that holds them (`flow/layout/README.md`).
- `flow/figures.tcl -check` (on the run), `tests/figures.tcl` (its own cases): every figure
  of this README and `docs/` tagged with the HTML comment `fig SOURCE` just before its number
  (a bench's figure at a corner, the hand analysis's numbers table, the unmet list's best;
  syntax in `flow/lib/figures.tcl`) within 3 % of its source, just past fails, a missing
  source fails; a figure of a run no job repeats carries that run's date; the spec's reason
  estimates agree with the hand analysis's table; the results table below equals the run's.
- `tests/pex_digest.tcl`: a leaf's extraction is current only when its recorded digest (the
  `.mag` texts and the extraction recipe) matches; file times play no part. A post-extraction
  bench's netlist must be the one its bench includes, of its kind (C or flattened R+C) and
  the very file that extraction wrote (its recorded sha256).
- `tests/mutants.tcl`: the planted bugs of `tests/cases/mutants/` (a worst-of made best-of, a
  limit eased, an exit status discarded, a check reverted: one patch each, its first lines
  saying it is a deliberate test bug). Each is applied to a copy in `build/tests/mutants/`
  and the run its header names must fail with the FAIL line it names; a patch that no longer
  applies, or whose run passes, FAILs. Its own cases (`tests/cases/mutants_self/`) check
  that a harmless patch is reported not caught.

## Where things are

| path | what |
|---|---|
| `spec/spec.tsv` | the spec table (the specification): every row of the requirements in their words (`requirements_limit`) beside the specification's limit (`project_limit`), the reason, the bench and the corners |
| `spec/unmet.tsv` | the unmet list (above); `flow/lib/unmet.tcl` holds a run to it, `flow/unmet.tcl` prints it (`make unmet`, `make release`) |
| `spec/views.tsv` | the views a spec row is held on (sch, pex, layout) and what each view's netlists must carry |
| `docs/hand_analysis.md` | the hand analysis that fixed the limits, with its limits table and its numbers table |
| `docs/rc_extraction.md` | the R+C extraction of the ring cell and the VCDL cell beside C and the schematic at tt_27 and ss_125 (`make rc-report`; information, C is the held view), with each run's CPU seconds |
| `docs/attempts.md` | the design attempts on unmet rows (what was tried, commit, figure, why not kept); the unmet list's `attempts` column points at them (`tests/items.tcl`) |
| `blocks/<block>/` | one folder per block: netlist (`<block>.spice`), benches (`tb_*.spice`), later layout (`.mag`); index in `blocks/README.md` |
| `char/<primitive>/` | characterisation decks behind the hand analysis (sizing primitives, Monte Carlo) |
| `flow/config.tcl` | the one place for corners, kit paths, k, counter width, picked sizes, DLL constants |
| `flow/sim.tcl` | ngspice runner: bench x corner x form -> `build/meas/<bench>/<corner>.tsv` |
| `flow/spec_check.tcl` | holds every figure against the spec -> `build/report/spec_check.tsv` |
| `flow/hand_analysis.tcl` | recomputes the hand-analysis numbers from the measured figures |
| `flow/lib/decode.tcl` | the coarse readout's digital decode (thermometer -> N, lap count -> C) |
| `flow/lib/bisect.tcl` | the read checks of the benches that bisect on a latch's decision (read past clock + clock-to-q + margin, bracket ends, reads in transition) |
| `flow/tdc_density.tcl` | whole-TDC code density (DNL/INL) fed by the measured phase delays, residue error and fine thresholds |
| `flow/fault.tcl`, `tests/faults/circuit_*.patch` | planted circuit faults, each a patch (its header: a deliberate test bug, what it does, what must catch it, the benches rerun, the expected failure) applied to a copy of `blocks/` and `char/` in `build/faults/`: caught (exit 0) only by the failure each names (a spec row out of its limit, or a named bench assertion); NOT caught (1) or could not run (2, a patch that does not apply, a crash, a missing input or figure) fail the suite; no switch of the product turns one on |
| `tests/cases/mutants/`, `tests/mutants.tcl` | planted bugs in the checks themselves, each a patch applied to a copy; each must be caught |
| `tests/run_tests.tcl` | the test suite; `tests/cases/` inputs the project wrote, `tests/fixtures/` published figures and the requirements' table and items |
| `tests/gates.tcl`, `tests/spec_tests.tcl`, `tests/limits.tcl` | every gate just past and just inside its limit; the specification against the requirements and the hand analysis, corners against their names, views against their extraction, the set-up |
| `tests/reductions.tcl`, `tests/bench_posts.tcl`, `tests/runner_tests.tcl`, `tests/items.tcl` | reductions in both orders, the benches' post scripts, the runner on a stand-in ngspice, the requirements' items (above) |

Corners (`flow/config.tcl`): CI holds figures at tt/27 C, ss/125 C and ff/-40 C, all 1.8 V,
plus a fixed-seed Monte Carlo (`mc`, tt_mm); the coarse ring and the VCDL tuning are also run
at tt/ff/ss x -40/27/125 C, sf, fs, ss/125 C/1.62 V and ff/-40 C/1.98 V and reported.

A bench is a deck `tb_<bench>.spice` whose header lists its figures (`* figures: ...`) and
the figures it needs from other benches (`* needs: ring_tau.tau`). It prints
`MEAS <name> <value>` lines in SI units; the runner fails it on a non-zero ngspice exit (139
is named a segmentation fault), a crash or error line, an empty log, a log cut short (the
wrapper deck's last `.control` block prints `ACCU_END`), a failed `meas`, a value that is
not a finite number, or a listed figure that never appears. A run has no time limit: its
deck's counts (tstop, points, draws) bound it. The spec checker gives
PASS, FAIL or UNMET (a row on the unmet list, above): a row whose bench is not written yet,
or whose bench produced no figure, FAILs unless it is listed. A bench may also carry a post script (`* post: x.tcl`, e.g. the T1 decode) and
functional assertions (`* assert: t1_err_far <= 0`) that fail the bench; these are checks of
correct operation, not spec limits.

## Post-extraction view

`make sim-pex` (part of `make all`) runs the CI set of benches (three corners and the MC)
again with `ACCU_VIEW=pex`: `flow/layout/pex_src.tcl` first extracts any leaf whose C
netlist is missing or not made from its `.mag` content and today's recipe (the digest recorded beside it), then builds `build/pex/src/`, a copy of
`blocks/` in which every drawn leaf's subckt is its Magic C extraction (device ad/as/pd/ps and
wiring caps; a leaf's subcells keep the extracted copies Magic wrote with it, renamed
`<leaf>__<cell>`). The benches run on it unchanged and write `build/meas_pex/`. Internal nets
of the composite leaves carry their netlist names as labels, so benches that address them
(`x2.xa0.m` in `tb_coarse_range`) find them in the extraction too. Cells that are not drawn
yet (the DLL's pump and loop cap, the wiring between leaves) stay as written: this is the
leaf-level view; the tiled, extracted core is not built yet. The R+C extraction (flattened,
`extresist`) is reported beside C for the ring cell and the VCDL cell only, as information
(`make rc-report`, `docs/rc_extraction.md`); it is not run by CI (its four runs took 421.5
CPU s in the one-off run of 2026-12-17 that doc reports) and holds no limit.

Every spec row lists both views (`sch,pex`), and CI holds the extracted view as the
sign-off view: `make test` runs the CI benches on `build/pex/src` at tt_27, ss_125, ff_m40 and
the MC corner (What CI runs), and its spec table holds every pex row with the same checker as
the schematic's. Each pex row that misses, or that gets no figure because its bench or a bench
it needs fails, is on the unmet list as `misses` with the figure CI measured as its `best`
(`-` where there is none), and each failed bench run as a row `tb_<bench>` with its failure;
the figures below are those rows' `best`, as CI measures them (short form). Misses with a
figure: coarse tau <!-- fig unmet coarse_tau ss_125 pex -->161 ps at ss/125 C (limit 150 ps); the first lap, held per phase, <!-- fig unmet first_lap ff_m40 pex -->1.46 (ff_m40) to
<!-- fig unmet first_lap ss_125 pex -->2.52 LSB (ss_125); the fine DNL over the MC <!-- fig unmet fine_dnl mc pex -->1.00 LSB (limit 0.8). No figure: the DLL does not meet its lock criterion at ss/125 C, so
the fine stage and the whole conversion there have none; the residue block does not re-arm
after a conversion in `tb_residue_sweep` (conversion 1 starts with START_RES and STOP_RES
still high), so the residue error and the whole-TDC density have none; `tb_tdc_conv`'s
conversions do not start alike (its launch assertion fails), so the whole-conversion error
and current have none; the extracted lap counter does not reach a count of 4 in
`tb_coarse_t1`'s first pass. Tau, its spread, the ring current, the range and the fine
stage's DNL, INL and LSB meet their limits at the corners where they have figures.

Every bench that reads at a fixed instant now takes the instant from the circuit: the trains
of conversions (`tb_residue_sweep`, `tb_tdc_conv`) measure in their calibration conversion
when START_RES and STOP_RES rise after STOP (and, in `tb_tdc_conv`, how long the fine
latches take after STOP_RES), read each conversion that long after its STOP plus one tau
plus a 0.3 ns margin, and fail naming the conversion and the event when an edge had not
risen 0.1 ns before the read or a read bit moved across it (`flow/lib/train.tcl`);
`tb_coarse_t1` reads each point its counter's measured three-stage ripple plus 0.3 ns after
the decision; `tb_coarse_range` reads each count after the last bit crossing that follows its
edge. The trains' read window after STOP (figure `t_read`) is <!-- fig meas residue_sweep tt_27 t_read ns -->2.03 ns on the schematic at tt_27
(tb_residue_sweep), and was 5.50 ns on the extracted leaves (tb_tdc_conv at tt_27, figure
`t_read` of the run's `figures.tsv`: that run fails its launch assertion, so its figures are
not kept; one-off run of 2026-12-17): the fixed read at 3.3 ns came before the extracted
residue block had fired, where it fires at all.

## Status

| part | state |
|---|---|
| hand analysis, spec table, runner, checker | done: limits fixed by `docs/hand_analysis.md` and held to it (`tests/limits.tcl`) |
| coarse stage at transistor level | done, one miss: tau, spread, ring current, range, T1 transfer at the three corners and MC; the first lap held per phase misses at ss/125 C (<!-- fig meas coarse_tau ss_125 first_lap_excess_lsb LSB -->0.67 LSB against 0.5, tb_coarse_tau, ss_125, sch: phase 0 of lap 1 is short, `spec/unmet.tsv`) |
| fine stage and DLL | done: VCDL line with per-cell bias slices, StrongARM latches, fine encoder, DLL (replica coarse ring, arbiter, charge packets, loop cap); lock from a cold start, fine LSB, k measured (round(tau/tau_c)), residual, DNL/INL at the three corners and MC |
| residue transfer, whole conversion | done: residue block and whole core at transistor level; residue sweep (CI's short form; the 1 ps form in the main job), whole conversions including two at the range top (lap 2047), whole-TDC code density, the core's current |
| Magic leaves | signed off at leaf level: 32 hand-drawn leaves pass both DRC decks and LVS with sizes, pins and port order; planted layout faults (size, short, open, met1 spacing just under the rule, poly spacing, an off-grid vertex, an off-angle shape, a missing tap) caught by the deck that must see each, and the spacing exactly at the rule and the vertex on the grid pass; LVS held at the kit's 1 % W/L tolerance (just past fails, just inside passes) and on each term of its verdict; post-extraction view of the leaves built (`make sim-pex`), not signed off (see Post-extraction view) |
| checks | every gate with cases just past its limit, reductions in both orders, runs that fail say so, planted bugs (`tests/cases/mutants/`) each caught (see Checks that fail when they should) |
| core layout | not built: the leaves are not tiled into the core yet, so there is no area figure (`spec/unmet.tsv`: `view_core`, `area`) |
| extracted view | held by CI (What CI runs, Post-extraction view): every pex row measured at tt_27, ss_125, ff_m40 and MC on the extracted leaves; its misses and failed runs are on `spec/unmet.tsv` with CI's figures; not signed off while they stand |
| CI time | misses: with the extracted view held, `taskset -c 0,1 bash .ci/run` on a clean clone of 5eb5177 took 101.7 min on 2 cores (one-off run 2026-12-17; seconds per bench, corner and view in `docs/ci_profile.md`), over its 60 minutes (item `ci_time` of `spec/unmet.tsv`); the extracted benches alone took 95 min of it |
| open | extracted view in CI, mismatch statistics, cross-checks, design fixes, tiled layout, datasheet, current budget, phase 2: each unmet item is on `spec/unmet.tsv` |

## What changed from the original and why

| item | paper (SMIC 55 nm) | accu-tick (SKY130) | why |
|---|---|---|---|
| process, supply | 55 nm, 1.2 V | sky130A 1.8 V core devices (nfet_01v8/pfet_01v8) | the open kit on this machine; the requirements' table is at 1.8 V |
| coarse tau | 154.2 ps | <!-- fig meas coarse_tau tt_27 tau ps -->106 ps at tt_27, <!-- fig meas coarse_tau tt_27,ss_125,ff_m40 tau ps min -->90.4..<!-- fig meas coarse_tau tt_27,ss_125,ff_m40 tau ps max -->126 ps over the three CI corners (tb_coarse_tau, sch) | the cell and its phase loads set it; held to 60..150 ps so tau/16 stays <= 9.4 ps |
| fine divisions k | 32 | 16 | SKY130 mismatch: at the chosen cell size k=32 gives a 3-sigma DNL of <!-- fig hand dnl3_k32_s4 -->0.74 LSB against the 0.8 LSB limit (hand analysis sec. 2, its numbers table: tb_vcdl_mm, tb_latch_off, mc) |
| fine LSB | 4.8 ps | <!-- fig meas fine_dnl tt_27 tauc_mean ps -->6.59 ps at tt_27 (tb_fine_dnl tauc_mean at the DLL's lock, sch) | tau/16 |
| ring cell | two-input cell, fig. 6 (drawing not in the text) | AOI22 per half (W 3.5/7, L 0.2) + weak cross-coupled pair; cell 0's IN2 pair returns low after launch | identical cells while circulating (otherwise p and n phases differ by 20 %); L=0.2 and wide devices because SKY130 mismatch made minimum devices' phase sigma 0.43 LSB (both one-off runs, 2026-12-16) |
| START converter | fig. 5, two matched paths | two matched nand/inverter paths (an always-on tgate matches an inverter), S handed over at stage 9, IN2 released at stage 13 | a 67 ps skew between the halves made the first lap ring by +-10 ps (one-off run 2026-12-16) |
| phase flops | 16 D flops | 8 StrongARM sense-amp flops, each sampling a phase against its complement (16 bits) | a TSPC flop took rising and falling phases 56 ps apart: bubbles (one-off run 2026-12-16) |
| lap counter | counter on the ring output | 11-bit static ripple counter on PHI0 & /STOP, plus a parity bit on PHI8 | the parity settles the count when STOP races PHI0 at the lap edge (decode in `flow/lib/decode.tcl`) |
| VCDL cell | fig. 9 (drawing not in the text) | current-starved falling stage, bias device above the input switch, only the used edge starved | no charge sharing at the edge (that cost 6 LSB INL at large size, one-off run 2026-12-16) |
| VCDL internal node | not given | the node between bias device and switch is precharged to VDD at rest | left floating it crept up in subthreshold for as long as the cell rested: a cell fired 31 ns after its last edge (the DLL) ran 18 ps (16 steps) faster than one fired from rest (the line; one-off run 2026-12-16) |
| VCDL bias | one Vbias from the DLL | each cell brings a bias slice (mirror, diode, 0.3 pF MOS decap) from the DLL's mirror gate; the line's 16 slices share one node | a bias device pulls 0.12 pC per edge: on a shared high-impedance Vbias that is a 0.5 V swing; with a slice per cell every cell sees the same dip and the DLL calibrates it; one slice per line cell gave 3.4 ps delay sigma, so the line's slices are paralleled (one-off runs, 2026-12-16) |
| DLL | ring oscillator, PD, charge pump (figs. 12-13) | 16 MHz reference; replica of the whole coarse ring launched by each edge (phases 3, 4 of its first lap); arbiter (mutex) on the cells' second output stage (the edges the line's latches see), its trim position at zero; charge packets coarse / medium / fine into 5 pF; two bias gate lines from vctrl (the DLL's, the line's); cold start with vctrl at VSS | a linear PFD/pump locked 37 ps off (switch charge 0.6 fC against tens of aC per ps of error); a single-edge chain of ring cells gave a polarity-dependent tau (4 % at ss); on the cells' raw outputs a 3 ps trim had to cancel the 1-cap and 17-cap cells' edge-slope difference; with one gate line a conversion's kick reached the DLL's slices (10 ps on the next DLL edge at ss/125 C); these figures are of one-off runs, 2026-12-16 |
| fine encoder | thermometer to binary | a transition needs two ones to end (t_n = a_(n-1) a_n /a_(n+1)), one-hot ORed to 4 bits | a neighbour swap at the run's end (the bubble mismatch makes) gives no second transition |
| fine line drivers | not given | START_RES/STOP_RES through x16 then x64 inverters | a slow shared START_RES edge tripled the cells' delay mismatch |
| load caps | MOS caps | nfet gate W=0.42 L=0.3 units on a node that swings 1.8 -> 0.9 V | stays in the flat (inversion) part of the C-V curve |
| sampling latch | latch array | StrongARM deciding the crossing of two inv_x4 stages after the cell output (ob, od) | no reference voltage, <!-- fig hand latch_sig_s4 -->0.148 ps time-offset sigma at the chosen size (tb_latch_off, mc, hand analysis latch_sig_s4); on the cell's output and its starved internal node (tried first) the latch clock kicked that node and the line's gain read 1.19 in whole conversions (one-off run 2026-12-16) |
| line alignment | not given | STOP_RES clocks the latches through a reference VCDL cell with 14 unit caps | its delay tracks the cells' t0 and tau_c over the corners; 14 puts latch 1's threshold at the residue block's zero at tt |
| conversion interval | not given | at least 20 ns between conversions | each START_RES edge kicks the line's bias slices, which take it back in about 10 ns: 8 ns apart the latch clock ran 13 ps early, 20 ns apart within 2 ps (one-off runs, 2026-12-16) |
| residue transfer | fig. 8 | per phase a 5-stage delay line and a select on the bits held at ARM; symmetric first-arrival tree and NAND latch; STOP through the same line, a replica branch and latch; every phase buffer carries the same counter gate nor2(pb, STOP) | a phase buffer whose dummy gate had a vss input ran 2-4 ps apart from pb0/pb8 near STOP (the gate's Miller load changes when STOP rises; one-off run 2026-12-16) |
| counter | not given | 11 bits | <!-- fig meas coarse_range tt_27,ss_125,ff_m40 range us min -->2.96 us at ff_m40, the fastest CI corner (tb_coarse_range, sch): about 3x the 1 us range |
| lap decode at the range top | not given | the readout counts laps modulo 2^11 | in the last lap (2047) a PHI0 edge that races STOP and slips through wraps the count to 0; modulo arithmetic and the parity bit still give L = 2047 |
| range | 1.26 us | <!-- fig meas coarse_range tt_27,ss_125,ff_m40 range us min -->2.96 us, least of the three CI corners (tb_coarse_range, sch); <!-- fig hand range_min -->2.78 us estimated at ff/-40 C/1.98 V (hand analysis range_min) | 11-bit counter |

Use condition: conversions at least 20 ns apart (the fine line's bias slices take a
conversion's kick back in about 10 ns, one-off run 2026-12-16; `tb_tdc_conv` runs its conversions 20 ns apart).

## Results against the published designs

The ported design's table 1 ("Design of a novel high precision TDC with two-step
quantization", sec. 6: its references [17]..[20] and the design itself, simulated; `*`
measured after tape-out) and its sec. 6 figures, the 180 nm peer ("Design of a TDC chip based
on 0.18 um SMIC technology", sec. 4, measured on silicon), and this design's figures on the
extracted view (leaf-level extraction, the sign-off view). The table is not typed: `make
results` (`flow/figures.tcl`) prints it from `tests/fixtures/paper_table1.tsv`,
`paper_results.tsv`, `peer_0p18.tsv` and the run's `build/meas_pex` into
`build/report/results.md`, and `make test` fails when the table below is not the one its own
run gives (words equal, figures within 3 %). Each of our figures names its bench, corner and
view (CI runs the short form); a worst figure names the corner that gave it and the corners
it is taken over, and is not taken where a corner gave no figure (that cell names the
corners). Rows no job measures say `not measured`; process, architecture, bits and supply are
design choices, not measurements. The tiled core is not built yet: these are the
leaf-extracted figures.

<!-- results:begin -->
| parameter | unit | [17] | [18] | [19] | [20] | ported design, 55 nm | 180 nm peer | accu-tick, tt_27 (extracted view) | accu-tick, worst corner (extracted view) |
|---|---|---|---|---|---|---|---|---|---|
| process | nm | 350 | 40 | 130 | 180 | 55 | 180 | 130 (design, sky130A) | - |
| architecture | - | delay-line | pipeline | vernier | two-step | two-step | - | two-step (design) | - |
| bits | - | 23 | 11 | 11 | 16 | 18 | - | 19 (design) | - |
| supply | V | 3.3 | 2.5 | 1.2 | 1.8 | 1.2 | 1.8 | 1.8 (design) | - |
| resolution | ps | 8.88 | 2.4 | 6.98 | 2 | 4.8 | 17 | 8.45 (fine_dnl, tt_27, pex) | no figure at ss_125 (fine_dnl, pex): no worst of tt_27/ss_125/ff_m40/mc |
| range | us | 74 | 0.0049 | 0.014 | 0.13 | 1.26 | 210 | 4.47 (coarse_range, tt_27, pex) | 3.8 (coarse_range, ff_m40, pex; least of tt_27/ss_125/ff_m40) |
| DNL | LSB | - | 0.7 | 0.8* | 1.5* | 0.6 | -0.4..0.5 | no figure (tdc_density, tt_27, pex) | no figure at tt_27/ss_125/ff_m40/mc (tdc_density, pex): no worst of tt_27/ss_125/ff_m40/mc |
| INL | LSB | - | 2 | 1.5* | 4.2* | 1.8 | -1..0.4 | no figure (tdc_density, tt_27, pex) | no figure at tt_27/ss_125/ff_m40/mc (tdc_density, pex): no worst of tt_27/ss_125/ff_m40/mc |
| coarse tau | ps | - | - | - | - | 154.2 | - | 136 (coarse_tau, tt_27, pex) | 161 (coarse_tau, ss_125, pex; greatest of tt_27/ss_125/ff_m40) |
| fine divisions k | - | - | - | - | - | 32 | - | 16 (fine_dnl, tt_27, pex) | - |
| DLL lock | us | - | - | - | - | 2 | - | 0.903 (dll_lock, tt_27, pex) | no figure at ss_125 (dll_lock, pex): no worst of tt_27/ss_125/ff_m40/mc |
| DLL phase error at lock | ps (ours: LSB) | - | - | - | - | 3 | - | 0.136 (fine_dnl, tt_27, pex) | no figure at ss_125 (fine_dnl, pex): no worst of tt_27/ss_125/ff_m40 |
| precision (rms) | ps | - | - | - | - | - | 8.5 | not measured | not measured |
| dead time | ns | - | - | - | - | - | 11.77 | not measured | not measured |
| supply current | mA | - | - | - | - | - | - | no figure (tdc_conv, tt_27, pex) | no figure at tt_27/ss_125/ff_m40 (tdc_conv, pex): no worst of tt_27/ss_125/ff_m40 |
| area | mm2 | - | - | - | - | - | 1.8225 | not measured | not measured |
<!-- results:end -->
