# CI time on 2 cores: where the minutes go

One-off measurement, 2026-12-17: `env -i PATH=... HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`
on a clean clone of commit 5eb5177 (the first commit whose CI holds the extracted view; this
machine: 8 vCPUs, the other six busy with other runs for most of the time). It took
**101.7 min** (6104 s) and ended `1750 passed, 47 failed`: that commit's unmet list did not yet
hold the extracted view's misses, so its 47 FAILs were the extracted view's rows, failed
bench runs and requirements items not yet listed, the results table (it then read schematic
figures that run no longer made) and a prose tag later commits filled; the five faults were
caught and the layout sign-off passed. Phases: the
schematic's share of the benches done at 2064 s, the extracted view's at 5718 s (95 min); the
five planted circuit faults ran beside the extracted benches (3655 s from their start); the
layout sign-off, the gates and the planted bugs took the last 6 min. The suite misses the 60
minutes it may take on 2 cores (`spec/unmet.tsv`, item `ci_time`).

Later commits of the same work cut more (not measured on 2 cores): the bisection benches move
their sources by alter instead of re-parsing the netlist per step (tb_latch_bank 204.6 ->
100.9 CPU s schematic, tb_latch_off 112.8 -> 26.1, tb_vcdl_mm 120.4 -> 82.6, tb_flop_window
30.8 -> 17.6 at tt_27), and tb_coarse_tau runs KLU with a `.save` of what it reads (74.8 ->
41.3 CPU s at tt_27, MC 306.4 -> 180.6), each with figures equal to before; those are single
runs on a loaded machine, about 20 to 40 % apart between identical runs.

Where the time goes: the extracted view costs about twice the schematic for the same bench
(residue sweep 2817 s over three corners against 795 s at tt_27 on the schematic; whole
conversions 3125 s at tt_27 and ff_m40). What was tried and not kept, because the figure
moved: releasing the residue sweep's conversions 2.1 ns after STOP instead of 3.4 ns (the
schematic's gain 0.998 -> 0.985 at tt_27: the conversions are not independent at that
spacing), a larger maximum time step on tb_coarse_tau (10 -> 25 ps: tau 0.4 ps off), KLU on
tb_dll_lock (the reference oscillator starts later: t_lock 0.577 -> 0.684 us), on
tb_coarse_range (the preset count broke), on tb_fine_dnl (another operating point of the
latches) and on tb_coarse_t1 (gmin stepping at its operating points). The idle time between
the whole conversions costs almost nothing (4 conversions 20 ns apart: 361 s, 6 ns apart:
353 s, schematic tt_27): what costs is the time the ring runs.

Seconds per run, from each run folder's file times (`build/sim*/<bench>/<corner>/`: deck
written to log last written) of that run. Up to four bench runs (a make per view, two runs
each) and the five faults shared the two cores, so a run's seconds are its wall time under
that sharing (their sum, 17264 s, is about 1.5 times the 11436 s the two cores had in the
bench phase); they rank the benches, they are not CPU seconds. No job repeats this table;
rerun the command above and read the same file times to renew it.

| bench | corner | view | s |
|---|---|---|---|
| coarse_range | ff_m40 | sch | 119 |
| coarse_range | ss_125 | sch | 172 |
| coarse_range | tt_27 | sch | 105 |
| coarse_t1 | tt_27 | sch | 432 |
| coarse_tau | ff_m40 | sch | 123 |
| coarse_tau | mc | sch | 513 |
| coarse_tau | ss_125 | sch | 118 |
| coarse_tau | tt_27 | sch | 115 |
| dll_lock | tt_27 | sch | 355 |
| fine_dnl | tt_27 | sch | 13 |
| fine_enc | tt_27 | sch | 18 |
| flop_window | ff_m40 | sch | 45 |
| flop_window | ss_125 | sch | 52 |
| flop_window | tt_27 | sch | 52 |
| latch_off | mc | sch | 158 |
| mos_avt | mc | sch | 14 |
| residue_sweep | tt_27 | sch | 795 |
| ring_pex | tt_27 | sch | 31 |
| ring_tau | ff_125 | sch | 34 |
| ring_tau | ff_27 | sch | 42 |
| ring_tau | ff_m40 | sch | 48 |
| ring_tau | ff_m40_1v98 | sch | 35 |
| ring_tau | fs_27 | sch | 39 |
| ring_tau | sf_27 | sch | 35 |
| ring_tau | ss_125 | sch | 39 |
| ring_tau | ss_125_1v62 | sch | 39 |
| ring_tau | ss_27 | sch | 42 |
| ring_tau | ss_m40 | sch | 42 |
| ring_tau | tt_125 | sch | 41 |
| ring_tau | tt_27 | sch | 41 |
| ring_tau | tt_m40 | sch | 47 |
| vcdl_mm | mc | sch | 208 |
| vcdl_pex | tt_27 | sch | 8 |
| vcdl_tune | ff_125 | sch | 13 |
| vcdl_tune | ff_27 | sch | 13 |
| vcdl_tune | ff_m40 | sch | 13 |
| vcdl_tune | ff_m40_1v98 | sch | 14 |
| vcdl_tune | fs_27 | sch | 13 |
| vcdl_tune | sf_27 | sch | 13 |
| vcdl_tune | ss_125 | sch | 13 |
| vcdl_tune | ss_125_1v62 | sch | 14 |
| vcdl_tune | ss_27 | sch | 13 |
| vcdl_tune | ss_m40 | sch | 17 |
| vcdl_tune | tt_125 | sch | 14 |
| vcdl_tune | tt_27 | sch | 11 |
| vcdl_tune | tt_m40 | sch | 14 |
| coarse_range | ff_m40 | pex | 187 |
| coarse_range | ss_125 | pex | 249 |
| coarse_range | tt_27 | pex | 244 |
| coarse_t1 | tt_27 | pex | 572 |
| coarse_tau | ff_m40 | pex | 126 |
| coarse_tau | mc | pex | 650 |
| coarse_tau | ss_125 | pex | 124 |
| coarse_tau | tt_27 | pex | 130 |
| dll_lock | ff_m40 | pex | 347 |
| dll_lock | mc | pex | 431 |
| dll_lock | ss_125 | pex | 513 |
| dll_lock | tt_27 | pex | 418 |
| fine_dnl | ff_m40 | pex | 24 |
| fine_dnl | mc | pex | 338 |
| fine_dnl | tt_27 | pex | 26 |
| fine_enc | ff_m40 | pex | 27 |
| fine_enc | ss_125 | pex | 14 |
| fine_enc | tt_27 | pex | 17 |
| flop_window | ff_m40 | pex | 51 |
| flop_window | ss_125 | pex | 56 |
| flop_window | tt_27 | pex | 56 |
| latch_bank | mc | pex | 457 |
| residue_sweep | ff_m40 | pex | 682 |
| residue_sweep | ss_125 | pex | 879 |
| residue_sweep | tt_27 | pex | 1256 |
| tdc_conv | ff_m40 | pex | 1679 |
| tdc_conv | tt_27 | pex | 1446 |
| fine_dnl (fault fine_cap_doubled) | tt_27 | sch | 78 |
| coarse_t1 (fault flop_clock_swapped) | tt_27 | sch | 602 |
| dll_lock (fault pd_inputs_swapped) | tt_27 | sch | 306 |
| residue_sweep (fault residue_qm1_dropped) | tt_27 | sch | 1048 |
| coarse_tau (fault ring_xcp_sized_off) | tt_27 | sch | 86 |

Per bench and view, all its corners (s): tdc_conv pex 3125; residue_sweep pex 2817; dll_lock pex 1709; residue_sweep (fault residue_qm1_dropped) sch 1048; coarse_tau pex 1030; coarse_tau sch 869; residue_sweep sch 795; coarse_range pex 680; coarse_t1 (fault flop_clock_swapped) sch 602; coarse_t1 pex 572; ring_tau sch 524; latch_bank pex 457; coarse_t1 sch 432; coarse_range sch 396; fine_dnl pex 388; dll_lock sch 355; dll_lock (fault pd_inputs_swapped) sch 306; vcdl_mm sch 208; vcdl_tune sch 175; flop_window pex 163; latch_off sch 158; flop_window sch 149; coarse_tau (fault ring_xcp_sized_off) sch 86; fine_dnl (fault fine_cap_doubled) sch 78; fine_enc pex 58; ring_pex sch 31; fine_enc sch 18; mos_avt sch 14; fine_dnl sch 13; vcdl_pex sch 8.
