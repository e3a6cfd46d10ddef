# CI time on 2 cores: where the minutes go

One-off measurement, 2026-12-17: `env -i PATH=... HOME=<empty> CI=true taskset -c 0,1 bash .ci/run`
on a clean clone of main at 6b63219 (this machine: 8 vCPUs of an Intel Xeon at 2.60 GHz, a
virtual machine; the two pinned cores otherwise idle for most of the run). Seconds per bench
run, from each run folder's file times (`build/sim/<bench>/<corner>/`: deck written to log
last written), one ngspice thread each, two runs at a time (`make -j2`). No job repeats this
table; rerun the command above and read the same file times to renew it.

The whole run took 74.2 min and ended `1649 passed, 0 failed`: benches 3646 s of wall time
(7244 s of bench runs on 2 cores), planted circuit faults 565 s, layout sign-off 56 s, the
post-extraction leaf benches 25 s, the gates, checks and planted bugs the rest. The suite
misses the 60 minutes it may take on 2 cores (`spec/unmet.tsv`, item `ci_time`); the benches
alone take 61 min. Cutting it (points placed where a figure is
decided, one transient serving several figures, fewer saved nodes) is open work
(item `ci_time`); the main job keeps the full forms.

| bench | corner | s |
|---|---|---|
| coarse_range | ff_m40 | 62 |
| coarse_range | ss_125 | 93 |
| coarse_range | tt_27 | 60 |
| coarse_t1 | ff_m40 | 286 |
| coarse_t1 | ss_125 | 243 |
| coarse_t1 | tt_27 | 254 |
| coarse_tau | ff_m40 | 51 |
| coarse_tau | mc | 279 |
| coarse_tau | ss_125 | 59 |
| coarse_tau | tt_27 | 61 |
| dll_lock | ff_m40 | 386 |
| dll_lock | mc | 304 |
| dll_lock | ss_125 | 206 |
| dll_lock | tt_27 | 195 |
| fine_dnl | ff_m40 | 20 |
| fine_dnl | mc | 163 |
| fine_dnl | ss_125 | 18 |
| fine_dnl | tt_27 | 20 |
| fine_enc | ff_m40 | 12 |
| fine_enc | ss_125 | 10 |
| fine_enc | tt_27 | 10 |
| flop_window | ff_m40 | 20 |
| flop_window | ss_125 | 24 |
| flop_window | tt_27 | 20 |
| latch_bank | mc | 234 |
| latch_off | mc | 95 |
| mos_avt | mc | 6 |
| residue_sweep | ff_m40 | 406 |
| residue_sweep | ss_125 | 399 |
| residue_sweep | tt_27 | 420 |
| ring_tau | ff_125 | 23 |
| ring_tau | ff_27 | 22 |
| ring_tau | ff_m40 | 22 |
| ring_tau | ff_m40_1v98 | 21 |
| ring_tau | fs_27 | 22 |
| ring_tau | sf_27 | 21 |
| ring_tau | ss_125 | 22 |
| ring_tau | ss_125_1v62 | 20 |
| ring_tau | ss_27 | 21 |
| ring_tau | ss_m40 | 20 |
| ring_tau | tt_125 | 19 |
| ring_tau | tt_27 | 19 |
| ring_tau | tt_m40 | 23 |
| tdc_conv | ff_m40 | 908 |
| tdc_conv | ss_125 | 694 |
| tdc_conv | tt_27 | 712 |
| vcdl_mm | mc | 137 |
| vcdl_tune | ff_125 | 8 |
| vcdl_tune | ff_27 | 7 |
| vcdl_tune | ff_m40 | 8 |
| vcdl_tune | ff_m40_1v98 | 8 |
| vcdl_tune | fs_27 | 8 |
| vcdl_tune | sf_27 | 9 |
| vcdl_tune | ss_125 | 7 |
| vcdl_tune | ss_125_1v62 | 9 |
| vcdl_tune | ss_27 | 7 |
| vcdl_tune | ss_m40 | 7 |
| vcdl_tune | tt_125 | 7 |
| vcdl_tune | tt_27 | 8 |
| vcdl_tune | tt_m40 | 9 |

Per bench, all its corners: tdc_conv 2314, residue_sweep 1225, dll_lock 1091, coarse_t1 783,
coarse_tau 450, ring_tau 275 (13 corners), latch_bank 234, fine_dnl 221, coarse_range 215,
vcdl_mm 137, vcdl_tune 102 (13 corners), latch_off 95, flop_window 64, fine_enc 32, mos_avt 6.
