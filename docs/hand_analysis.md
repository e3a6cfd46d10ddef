# accu-tick hand analysis

This document fixes the specification (`spec/spec.tsv`). It is the one place a limit was
allowed to move; once this analysis fixed them the limits are frozen. Every row of the
requirements is decided here with its equation, the SKY130 numbers that go into it, and a verdict.

**Simulated or estimated.** Each number is tagged in the table at the end (the prose's figures
name their key there or their bench, and `flow/figures.tcl -check`, part of the tests, holds
each to it within the same 3 %; a figure of a run no job repeats is marked one-off with its
date, 2026-12-16 for all of them below): `sim` comes from a
characterisation deck that `make test` (CI) and `make all` rerun; `est` is a hand estimate
whose formula is given (most of them combine `sim` numbers). `flow/hand_analysis.tcl`
recomputes the table from the rerun figures and `make hand-check` (part of the tests) fails if
this document and the rerun differ by more than 3 %, or if the numbers allow a different k
than the flow builds.

| deck | what it characterises | corners |
|---|---|---|
| `blocks/ring_cell/tb_ring_tau.spice` | 8-cell differential ring with phase loads: 16 phase delays, spread, first lap, current | all 13 PVT corners of `flow/config.tcl` |
| `char/vcdl_mismatch/tb_vcdl_tune.spice` | VCDL cell: Vbias that locks 16 tau_c = tau, gain K | all 13 corners |
| `char/vcdl_mismatch/tb_vcdl_mm.spice` | k=16 line at three sizes: tuned Vbias, systematic DNL/INL, 20 fixed-seed mismatch draws | tt_mm, 27 C |
| `char/latch_offset/tb_latch_off.spice` | StrongARM sampling latch time offset at three sizes (bisection per draw) | tt_mm, 27 C |
| `char/mos_match/tb_mos_avt.spice` | A_VT of nfet/pfet at three gate areas | tt_mm, 27 C |

The DLL loop constants, current and area estimates live in `flow/config.tcl` (`::accu::dll`)
and `flow/hand_analysis.tcl`.

## 1. Coarse tau

**Cell.** `blocks/ring_cell/ring_cell.spice`: each half is an AOI22,
`outp = !(in1n.sn + in2n.s)`, `outn = !(in1p.sn + in2p.s)` (nfet W=3.5, pfet W=7, L=0.2), with
a weak cross-coupled inverter pair (W=0.84, L=0.2) between outp and outn. (In the first hand analysis the
cell had minimum-length devices, nfet W=1, pfet W=2, L=0.15, xcp W=0.42; the coarse stage's Monte Carlo
showed a phase-delay sigma of 2.7 % of tau, 0.43 fine LSB, from the short-channel A_VT (a
one-off run, 2026-12-16). The devices were made longer and wider, which brought it to
<!-- fig meas coarse_tau mc tau_sigma_lsb LSB -->0.17 fine LSB (tb_coarse_tau, mc, sch); the limits below did not move.) Differentially the cell is
non-inverting; the ring crosses its wires once from cell 7 to cell 0, so a half period is 8
cell delays and the 16 rising edges of o0p..o7p, o0n..o7n are 16 phases one tau apart:

    T_ring = 16 * tau,      tau = t_AOI22(C_load) ~ 0.69 * R_stack * (C_self + C_next + C_flop + C_sel)

Every cell, including cell 0, sees the same gate in the loop (no MUX). One thing the paper does
not say and the port needs: after launch cell 0's IN2 pair must return to the same levels as
the tie of cells 1..7 (both low), or the two halves of cell 0 have a different pull-up
strength and the p and n phases differ by 20 % (seen in the first run, a one-off run of
2026-12-16: 139 ps vs 114 ps).
The START converter must therefore drop START_p after S falls.

**Numbers.** In this primitive each phase carries two inverter loads (W=0.84/1.68, stand-ins
for the phase flop and the residue-select input). tau = <!-- fig hand tau_tt_27 -->117 ps at tt/27 C, <!-- fig hand tau_ss_125 -->137 ps at ss/125 C,
<!-- fig hand tau_ff_m40 -->99.7 ps at ff/-40 C; over all 1.8 V PVT corners <!-- fig hand tau_min_1v8 -->99.7..<!-- fig hand tau_max_1v8 -->137 ps; <!-- fig hand tau_ss_125_1v62 -->163 ps at ss/125 C/1.62 V and
<!-- fig hand tau_ff_m40_1v98 -->84.9 ps at ff/-40 C/1.98 V (`tau_*` rows, tb_ring_tau, sch). The 16 phases agree within
<!-- fig meas ring_tau tt_27 tau_spread_lsb LSB -->0.0021 fine LSB in the nominal ring (tb_ring_tau, tt_27, sch). The spec holds tau on the whole coarse
stage (`blocks/coarse/tb_coarse_tau`, real flop and buffer loads, sch): <!-- fig meas coarse_tau tt_27 tau ps -->106 / <!-- fig meas coarse_tau ss_125 tau ps -->126 /
<!-- fig meas coarse_tau ff_m40 tau ps -->90.4 ps at tt / ss-125 / ff-m40.

**Verdict: revise to 60..150 ps** (requirements: at most 250 ps). Reasons: (a) tau/k is the fine LSB,
so the upper limit holds the LSB at <= 9.4 ps (<!-- fig hand lsb_max -->8.59 ps at the slowest 1.8 V corner), within
2x of the paper's 4.8 ps; (b) the DLL has to reach tau/16 with the VCDL: the Vbias that locks
it stays in 1.0..1.2 V at every corner (sec. 4), which is only true while tau stays in this
band; (c) the 60 ps floor keeps the 11-bit counter at >= 2x the 1 us range (sec. 3). A tau of
250 ps would meet the requirements but give a 15.6 ps LSB, three times the paper's.
Added rows: fine LSB <= 9.4 ps; coarse phase spread (max-min of the 16 taus) <= 0.5 fine LSB,
because a coarse bin that differs from 16 tau_c shows directly as whole-TDC DNL (a longer bin
saturates the fine code, a shorter one leaves its top codes empty); first-lap excess
<= 0.5 LSB per phase, because it accumulates into INL over the first lap.

## 2. Fine divisions k, DNL and INL

**Cell.** `char/vcdl_mismatch/vcdl_prim.spice`: a current-starved stage that only starves the
edge that matters (START_RES rising, node x falling), the Vbias device on top of the input
switch so its drain sits on x and no charge is shared at the edge (the first version with the
switch on top showed an INL of 6 LSB from that charge sharing at the largest size, a
one-off run of 2026-12-16), then an
output inverter. Unit load: nfet gate W=0.42 L=0.3 on x (about 1.5 fF in inversion, and x
only swings 1.8 V -> 0.9 V, inside the flat part of the C-V curve). Delay of cell i:

    d_i = t_0 + i * tau_c,   tau_c = C_u * dV / I_bias(Vbias),   k * tau_c = tau (DLL)

Size s scales the bias device (W=4s, L=0.5s), the switch (W=4s) and the output inverter.

**Mismatch.** The kit's mismatch model is Pelgrom-like: A_VT = <!-- fig hand avt_n -->3.3 mV um (nfet) and
<!-- fig hand avt_p -->6.58 mV um (pfet) on 8x8 um devices; minimum-length nfets show twice that (<!-- fig hand avt_n_short -->7.86 mV um at
0.42/0.42; tb_mos_avt, mc). The neighbour delay difference d_{i+1} - d_i of a k=16 line tuned to
tau_c = <!-- fig meas vcdl_mm mc tauc_s4 ps -->7.28 ps has sigma <!-- fig hand sig_diff_s1 -->2.13 / <!-- fig hand sig_diff_s2 -->1.59 / <!-- fig hand sig_diff_s4 -->0.785 ps at s = 1 / 2 / 4 (tb_vcdl_mm, mc:
20 fixed-seed draws each); sigma of one cell's delay is <!-- fig hand sig_d0_s4 -->0.531 ps (cell 0) and <!-- fig hand sig_dk_s4 -->0.631 ps (cell 16) at s=4. The sampling latch
(StrongARM deciding the crossing of the cell's output and its node x, so no reference is
needed) has a time offset sigma of <!-- fig hand latch_sig_s1 -->1.34 / <!-- fig hand latch_sig_s2 -->0.333 / <!-- fig hand latch_sig_s4 -->0.148 ps at s = 1 / 2 / 4 (tb_latch_off, mc).

**DNL and INL.** A fine bin is bounded by two cells and two latches, so

    sigma_bin = sqrt(sigma_diff^2 + 2 sigma_latch^2)
    DNL_3s = DNL_sys + 3 sigma_bin / tau_c
    INL_3s = INL_sys + 3 sqrt(sigma_d0^2 + sigma_dk^2 + 2 sigma_latch^2) / tau_c

with DNL_sys/INL_sys the nominal line's own nonlinearity (<!-- fig hand dnl_sys_s4 -->0.07 / <!-- fig meas vcdl_mm mc inl_sys_s4 LSB -->0.23 LSB at s=4, tb_vcdl_mm). For k=32
the same line is built with half the unit cap (same currents, same delays), so sigma in ps is
unchanged and the LSB halves. Results: at s=4, k=16 gives 3-sigma DNL <!-- fig hand dnl3_k16_s4 -->0.40 LSB and INL
<!-- fig hand inl3_k16_s4 -->0.58 LSB; k=32 gives <!-- fig hand dnl3_k32_s4 -->0.74 LSB and <!-- fig hand inl3_k32_s4 -->0.93 LSB. At s=2, k=16 already reaches <!-- fig hand dnl3_k16_s2 -->0.89 LSB DNL.

**Verdict: k = 16, sizes s=4 for the VCDL cell and the latch.** k=32 reaches <!-- fig hand dnl3_k32_s4 -->0.74 LSB against the 0.8 LSB DNL
limit at 3 sigma, too close to it. The decision holds back 20 % of each limit (DNL <= 0.64,
INL <= 1.6) for what this estimate does not contain: layout parasitics that differ between
cells, the DLL residual (sec. 4), and the uncertainty of a sigma estimated from 20 draws.
k=32 would need sigma_diff <= <!-- fig hand k32_sig_diff_needed -->0.66 ps, about <!-- fig hand k32_area_factor -->1.42x the s=4 cell area on every device (pure
Pelgrom scaling from s=4; the three-size fit has a floor near <!-- fig hand pelgrom_b -->0.96 ps from the devices that do
not scale with s, the pull-up and the unit caps, so the whole cell has to grow, not only the
bias device). That is affordable in area and could be revisited in phase 2, but not at the
cost of this analysis's margin. Fine DNL stays < 0.8 LSB and INL < 2 LSB (confirmed);
k is fixed at 16 (`flow/config.tcl`, checked against this analysis by the tests).

## 3. Range

    range = 2^bits * 16 * tau_min

The fastest corner (ff/-40 C/1.98 V) has tau = <!-- fig hand tau_min -->84.9 ps, a lap of 1.36 ns; 1 us takes <!-- fig hand laps_1us -->736 laps,
so 10 bits would do with 39 % margin. **Verdict: confirm >= 1 us with an 11-bit lap counter**,
giving <!-- fig hand range_min -->2.78 us at the fastest corner: 2.8x margin for tau that layout makes faster only through
smaller loads, and room for the counter's own lap-boundary correction. The total
code is 11 + 4 + 4 = 19 bits.

## 4. DLL lock and residual

The loop compares a replica coarse cell (one tau) against a VCDL with k unit caps and charges
C_loop with a charge pump. Per reference cycle the delay error shrinks by

    e[n+1] = e[n] * (1 - g),   g = K * I_cp / C_loop

with K = d(16 tau_c)/dVbias = <!-- fig hand kvcdl -->337 ps/V at lock (tt, measured: tb_vcdl_tune, tt_27, sch). With the chosen
f_ref = 100 MHz (ring oscillator), I_cp = 50 uA and C_loop = 0.5 pF (a MOS-gate device of
about 60 um2) g = <!-- fig hand loop_g -->0.0337 per cycle. From a cold start with Vbias at VSS the VCDL is stalled, the
PFD holds UP and Vbias slews to about <!-- fig hand vb_lock_ss_125 -->1.14 V (ss/125 C) in C*V/I = <!-- fig hand t_slew ns -->11.4 ns; linear settling from one tau of
error to 0.1 LSB takes ln(160)/g cycles = <!-- fig hand t_settle -->1.51 us. **Verdict: confirm <= 5 us** (estimate
<!-- fig hand t_lock -->1.52 us). Vbias at lock stays in <!-- fig hand vb_lock_* V min -->1.04..<!-- fig hand vb_lock_* V max -->1.17 V over all 13 corners (tb_vcdl_tune), well inside a charge pump's
output range.

Residual: the charge pump's up/down current mismatch (2 %, to be met by matched long
devices) over a 60 ps PFD reset pulse gives a static offset t_on * dI/I = 1.2 ps = <!-- fig hand residual_cp -->0.165 LSB;
the per-cycle ripple is <!-- fig hand ripple -->0.0056 LSB. **Added row: DLL residual <= 0.25 LSB.** The paper
reports 3 ps at a 4.8 ps LSB (0.6 LSB). Not in this estimate: the mismatch between the replica
coarse cell in the DLL and the ring's cells, and between the DLL's loaded cell and the line's;
the DLL's Monte Carlo measures both.

**As built (the limits above did not move).** Transistor-level simulation overturned
three assumptions of this estimate, and the DLL was redesigned (`blocks/dll/`):
- *Kickback.* A VCDL cell's bias device pulls about 0.12 pC out of its gate at every edge; on
  a shared high-impedance Vbias that is a 0.5 V swing (one-off runs of 2026-12-16, as the
  other figures of this list). Every cell (two in the DLL, sixteen in
  the line) therefore gets its own bias slice (`vcdl_slice`: pfet mirror, nfet diode, 0.3 pF
  MOS decap) hanging from one mirror gate, so the dip is the same for every cell and the DLL
  calibrates it; the reference runs at about 16 MHz so that each slice recovers (tau about
  5 ns) before the next DLL edge, as the line's slices do between conversions.
- *Charge pump offset.* With a picosecond phase error the pump's charge per cycle is tens of
  aC, less than its switches inject (0.6 fC measured): a linear PFD/pump locked 37 ps off. The
  loop is bang-bang instead: an arbiter decides which path came first, and fixed charge packets
  (coarse until the first crossing, then medium, then fine, about 1 mV) move vctrl; unequal up
  and down packets only change the duty, not the lock point.
- *Replica.* A single-edge chain of ring cells gave a tau that depends on which half rises
  (4 % at ss/125 C); the reference is now a replica of the whole coarse ring, launched by each
  reference edge, phases 3 and 4 of its first lap. The arbiter sees the 1-cap and 17-cap
  cells' output edges with different slopes, 3 ps apart from the crossing the line's latches
  use; a longer nfet in the a-side input inverter trims that out.
The figures are measured by CI, not quoted here: lock time (tb_dll_lock, cold start with
vctrl at VSS, three corners and one fixed-seed mismatch draw of the whole loop), tau_c,
the residual |16 tau_c - tau| and the line's DNL/INL at the DLL's settled vctrl
(tb_fine_dnl); see `build/report/spec_check.tsv`. The residual is held at the nominal
corners, as fixed here: under mismatch the replica's single phase pair, the arbiter and
the two path cells are not averaged, and their spread is held by the fine and whole-TDC
DNL/INL rows at mc. The DLL's bias slices and the line's draw far more than the <!-- fig hand i_dll -->0.026 mA of
the estimate in sec. 5 (tb_dll_lock i_dll, tb_fine_dnl i_line); the supply-current row
holds the whole core.

## 5. Supply current

    I = sum over blocks of C * V * f (+ static)

The ring with its phase loads is simulated: <!-- fig hand i_ring -->0.955 mA at the worst CI corner (ff/-40 C) with the
transistor-level ring cell (tb_ring_tau, sch; 0.38 mA with the first, minimum-size cell, a one-off run
of 2026-12-16).
Estimates: ripple counter 2 x 20 fF x 1.8 V x f_lap = <!-- fig hand i_counter -->0.053 mA; DLL (ring oscillator 5 x 10 fF,
loaded cell 60 fF, replica 20 fF at 100 MHz, charge pump 5 % duty) <!-- fig hand i_dll -->0.026 mA; the fine line and
latches switch once per conversion, 1.5 pC, <!-- fig hand i_fine -->0.0015 mA at 1 MS/s; bias allowance <!-- fig hand i_static -->0.05 mA. Total
about <!-- fig hand i_total -->1.09 mA. **Verdict: confirm <= 3 mA**; added row: ring current <= 1 mA (set by this analysis
from the 0.38 mA ring; the transistor-level ring uses <!-- fig hand i_ring -->0.955 mA of it at ff/-40 C).

## 6. Area

Active area per block from device sizes (with own wells and contacts): ring cells 9 x 100,
phase flops 16 x 60, counter bits 11 x 70, residue select 16 x 100, VCDL cells 17 x 90, unit
caps 136 x 1.5, latches 16 x 40, thermometer decoder 500, DLL 1500, control 300 um2: <!-- fig hand area_active -->8900 um2;
x2.5 for routing and the power grid gives <!-- fig hand area_core -->0.0223 mm2. **Verdict: confirm <= 0.15 mm2**
(estimate <!-- fig hand area_core -->0.022 mm2, to be measured from the laid-out core's bounding box).

## 7. Added rows

Beyond the requirements the table holds: fine LSB, coarse phase spread, first-lap excess, ring
current (sec. 1, 5), DLL residual (sec. 4), residue-transfer error <= 0.5 LSB (the select and
pass path must carry the residue within half a fine LSB, or it eats the DNL budget of sec. 2),
and whole-TDC DNL < 0.8 LSB and INL < 2 LSB by code density ("High-precision time-interval
measurement techniques and methods", sec. 4.5, eq. 10-11; the converter is held to the fine
stage's limits). The whole-conversion error (worst, about the best offset) is held to <= 2.5
LSB: no new budget, the whole-TDC INL limit of 2 LSB plus half an LSB, the quantisation of a
single conversion. Note on eq. 11 of that review (sec. 4.5): as printed it divides the running
DNL sum by M, which gives INL in units of full scale; this project uses the usual INL_J =
sum_{i<=J} DNL_i in LSB.

## Limits

<!-- limits:begin -->
| id | limit | unit | section |
|---|---|---|---|
| coarse_tau | 60..150 | ps | 1 |
| fine_lsb | <= 9.4 | ps | 1 |
| tau_spread | <= 0.5 | LSB | 1 |
| first_lap | <= 0.5 | LSB | 1 |
| fine_k | == 16 | - | 2 |
| fine_dnl | < 0.8 | LSB | 2 |
| fine_inl | < 2 | LSB | 2 |
| range | >= 1 | us | 3 |
| dll_lock | <= 5 | us | 4 |
| dll_residual | <= 0.25 | LSB | 4 |
| i_conv | <= 3 | mA | 5 |
| i_ring | <= 1 | mA | 5 |
| area | <= 0.15 | mm2 | 6 |
| residue_err | <= 0.5 | LSB | 7 |
| tdc_dnl | < 0.8 | LSB | 7 |
| tdc_inl | < 2 | LSB | 7 |
| conv_err | <= 2.5 | LSB | 7 |
<!-- limits:end -->

## Numbers

Recomputed by `make hand` into `build/report/hand_numbers.md`; `make hand-check` compares.

<!-- numbers:begin -->
| key | value | unit | kind | what |
|---|---|---|---|---|
| tau_tt_27 | 117 | ps | sim | coarse tau, ring_tau @ tt_27 |
| tau_ss_125 | 137 | ps | sim | coarse tau, ring_tau @ ss_125 |
| tau_ff_m40 | 99.7 | ps | sim | coarse tau, ring_tau @ ff_m40 |
| tau_tt_m40 | 110 | ps | sim | coarse tau, ring_tau @ tt_m40 |
| tau_tt_125 | 126 | ps | sim | coarse tau, ring_tau @ tt_125 |
| tau_ss_m40 | 120 | ps | sim | coarse tau, ring_tau @ ss_m40 |
| tau_ss_27 | 127 | ps | sim | coarse tau, ring_tau @ ss_27 |
| tau_ff_27 | 107 | ps | sim | coarse tau, ring_tau @ ff_27 |
| tau_ff_125 | 116 | ps | sim | coarse tau, ring_tau @ ff_125 |
| tau_sf_27 | 121 | ps | sim | coarse tau, ring_tau @ sf_27 |
| tau_fs_27 | 114 | ps | sim | coarse tau, ring_tau @ fs_27 |
| tau_ss_125_1v62 | 163 | ps | sim | coarse tau, ring_tau @ ss_125_1v62 |
| tau_ff_m40_1v98 | 84.9 | ps | sim | coarse tau, ring_tau @ ff_m40_1v98 |
| tau_max_1v8 | 137 | ps | sim | slowest 1.8 V corner's tau |
| tau_min_1v8 | 99.7 | ps | sim | fastest 1.8 V corner's tau |
| tau_min | 84.9 | ps | sim | fastest corner's tau, supply corners included |
| lsb_tt | 7.29 | ps | sim | fine LSB at tt = tau/k |
| lsb_max | 8.59 | ps | sim | fine LSB at the slowest 1.8 V corner |
| avt_n | 3.3 | mV*um | sim | nfet A_VT, 8/8 um device |
| avt_p | 6.58 | mV*um | sim | pfet A_VT, 8/8 um device |
| avt_n_short | 7.86 | mV*um | sim | nfet A_VT at 0.42/0.42 um (short-channel excess) |
| latch_sig_s1 | 1.34 | ps | sim | latch time offset sigma, size s=1 |
| latch_sig_s2 | 0.333 | ps | sim | latch time offset sigma, size s=2 |
| latch_sig_s4 | 0.148 | ps | sim | latch time offset sigma, size s=4 |
| sig_d0_s1 | 0.824 | ps | sim | sigma of cell-0 delay, s=1 |
| sig_dk_s1 | 1.85 | ps | sim | sigma of cell-16 delay, s=1 |
| sig_diff_s1 | 2.13 | ps | sim | sigma of neighbour delay difference, s=1 |
| dnl_sys_s1 | 0.0793 | LSB | sim | systematic DNL of the nominal line, s=1 |
| dnl3_k16_s1 | 0.961 | LSB | est | 3-sigma DNL, k=16: sys + 3*sqrt(sd^2+2 sl^2)/tau_c |
| dnl3_k32_s1 | 1.84 | LSB | est | 3-sigma DNL, k=32 (unit cap halved, same currents) |
| inl3_k16_s1 | 1.01 | LSB | est | 3-sigma INL, k=16: sys + 3*sqrt(s0^2+sk^2+2 sl^2)/tau_c |
| inl3_k32_s1 | 1.85 | LSB | est | 3-sigma INL, k=32 |
| sig_d0_s2 | 0.949 | ps | sim | sigma of cell-0 delay, s=2 |
| sig_dk_s2 | 1.29 | ps | sim | sigma of cell-16 delay, s=2 |
| sig_diff_s2 | 1.59 | ps | sim | sigma of neighbour delay difference, s=2 |
| dnl_sys_s2 | 0.226 | LSB | sim | systematic DNL of the nominal line, s=2 |
| dnl3_k16_s2 | 0.887 | LSB | est | 3-sigma DNL, k=16: sys + 3*sqrt(sd^2+2 sl^2)/tau_c |
| dnl3_k32_s2 | 1.55 | LSB | est | 3-sigma DNL, k=32 (unit cap halved, same currents) |
| inl3_k16_s2 | 1.04 | LSB | est | 3-sigma INL, k=16: sys + 3*sqrt(s0^2+sk^2+2 sl^2)/tau_c |
| inl3_k32_s2 | 1.7 | LSB | est | 3-sigma INL, k=32 |
| sig_d0_s4 | 0.531 | ps | sim | sigma of cell-0 delay, s=4 |
| sig_dk_s4 | 0.631 | ps | sim | sigma of cell-16 delay, s=4 |
| sig_diff_s4 | 0.785 | ps | sim | sigma of neighbour delay difference, s=4 |
| dnl_sys_s4 | 0.0699 | LSB | sim | systematic DNL of the nominal line, s=4 |
| dnl3_k16_s4 | 0.404 | LSB | est | 3-sigma DNL, k=16: sys + 3*sqrt(sd^2+2 sl^2)/tau_c |
| dnl3_k32_s4 | 0.739 | LSB | est | 3-sigma DNL, k=32 (unit cap halved, same currents) |
| inl3_k16_s4 | 0.582 | LSB | est | 3-sigma INL, k=16: sys + 3*sqrt(s0^2+sk^2+2 sl^2)/tau_c |
| inl3_k32_s4 | 0.933 | LSB | est | 3-sigma INL, k=32 |
| pelgrom_a | 2.74 | ps*um | sim | fit: sigma_diff = sqrt(a^2/A + b^2), a |
| pelgrom_b | 0.959 | ps | sim | fit: floor b (devices not scaled with s: pull-up, unit caps) |
| k_decided | 16 | - | est | k the numbers allow at s=4 (3-sigma DNL <= 0.64, INL <= 1.60) |
| k32_sig_diff_needed | 0.66 | ps | est | sigma_diff k=32 would need |
| k32_area_factor | 1.42 | x | est | whole-cell area factor over s=4 k=32 would need (pure Pelgrom from s=4) |
| laps_1us | 736 | laps | sim | laps in 1 us at the fastest corner |
| bits_min | 10 | bits | est | counter bits for 1 us |
| range_min | 2.78 | us | est | range with 11 bits at the fastest corner |
| vb_lock_tt_27 | 1.11 | V | sim | Vbias at lock, vcdl_tune @ tt_27 |
| vb_lock_ss_125 | 1.14 | V | sim | Vbias at lock, vcdl_tune @ ss_125 |
| vb_lock_ff_m40 | 1.07 | V | sim | Vbias at lock, vcdl_tune @ ff_m40 |
| vb_lock_tt_m40 | 1.07 | V | sim | Vbias at lock, vcdl_tune @ tt_m40 |
| vb_lock_tt_125 | 1.16 | V | sim | Vbias at lock, vcdl_tune @ tt_125 |
| vb_lock_ss_m40 | 1.07 | V | sim | Vbias at lock, vcdl_tune @ ss_m40 |
| vb_lock_ss_27 | 1.1 | V | sim | Vbias at lock, vcdl_tune @ ss_27 |
| vb_lock_ff_27 | 1.12 | V | sim | Vbias at lock, vcdl_tune @ ff_27 |
| vb_lock_ff_125 | 1.17 | V | sim | Vbias at lock, vcdl_tune @ ff_125 |
| vb_lock_sf_27 | 1.08 | V | sim | Vbias at lock, vcdl_tune @ sf_27 |
| vb_lock_fs_27 | 1.13 | V | sim | Vbias at lock, vcdl_tune @ fs_27 |
| vb_lock_ss_125_1v62 | 1.04 | V | sim | Vbias at lock, vcdl_tune @ ss_125_1v62 |
| vb_lock_ff_m40_1v98 | 1.13 | V | sim | Vbias at lock, vcdl_tune @ ff_m40_1v98 |
| kvcdl | 337 | ps/V | sim | VCDL gain d(16 tau_c)/dVbias at tt |
| loop_g | 0.0337 | 1/cycle | est | loop gain per reference cycle K*Icp/C |
| t_slew | 0.0114 | us | est | slew from Vbias=VSS to lock: C*Vb/Icp (UP held on) |
| t_settle | 1.51 | us | est | linear settling from one tau to 0.1 LSB: ln(10k)/g cycles |
| t_lock | 1.52 | us | est | DLL lock estimate |
| residual_cp | 0.165 | LSB | est | static phase offset t_on*dI/I of the charge pump |
| ripple | 0.00555 | LSB | est | per-cycle Vbias ripple seen as delay |
| i_ring | 0.955 | mA | sim | ring + phase loads, worst of the CI corners |
| i_counter | 0.053 | mA | est | ripple counter: 2 x 20 fF x V x f_lap (fastest) |
| i_dll | 0.0259 | mA | est | DLL: RO 5x10 fF, loaded cell 60 fF, replica 20 fF at f_ref, CP 5 % duty |
| i_fine | 0.00147 | mA | est | fine line + latches: charge per conversion at 1 MS/s |
| i_static | 0.05 | mA | est | bias and mirror current allowance |
| i_total | 1.09 | mA | est | supply current while converting |
| area_active | 8.9e+03 | um2 | est | sum of device areas with their own wells and contacts |
| area_core | 0.0223 | mm2 | est | x2.5 routing and power-grid factor |
<!-- numbers:end -->
