* tb_tdc_conv: whole two-step conversions at transistor level (coarse stage, residue
* transfer, fine line with its latches), the fine line biased by the DLL's bias chain at
* the vctrl the closed loop settled to in tb_dll_lock at this corner (the DLL itself runs
* apart and its current comes from that bench).
* One transient runs a train of conversions, as tb_residue_sweep does: conversion 0 (STOP
* late) gives the phase edges of laps 1-2 and the core's supply current while the ring
* runs (vdd + vddr); conversion k places the flops' decision x_k tau after the launch edge
* (a calibration conversion first measures the launch and STOP-to-decision delays) and
* prints the raw readout: phase bits (held at ARM), lap count, parity, fine
* thermometer, the decision instant and START_RES / STOP_RES. tdc_conv.tcl decodes
* code = (16 C + N) 16 + A (C, N: flow/lib/decode.tcl lap_decode; A: fine_code, the fine
* encoder's rule) and holds it against the ideal (t_dec - launch edge) / (tau/16).
* Points (short form): across one tau in lap 1 (six), 4 ps either side of a phase edge, and
* 3 and 20 ps either side of the lap edge (the counter races STOP there), two conversions
* at the top of the range (below) and one 0.2 tau before the lap-3 edge (48 tau: the edges of
* later laps sit apart from lap 1's); the full form adds the middle of every phase of laps
* 1-2 and a conversion of about 40 ns.
* Top of the range: a whole 2047-lap conversion is a 3 us transient (hours of ngspice), so
* the range-top conversions skip laps instead. In lap 1, 2 to 4 tau after the launch edge
* (the counter reads 1, PHI0 high, PHI8 not yet risen), the bench forces every latch node of
* the 11 counter flops to the state of count PSET = 2045 (cnt_force, an ideal element of
* the bench) and lets go: the counter then counts on as if 2044 laps had passed (2044 is
* even, so the parity bit stays right). The STOPs fall in lap 3, i.e. lap 2047, the last
* the counter holds: mid-lap (39.5 tau) and in its last phase, 0.5 tau before the 2048th
* PHI0 edge, where the counter races STOP and may wrap to 0 (the decode counts modulo 2^11).
* A decision after that edge is past the range: the count wraps and reads C = -1 (seen at
* 0.03 and 0.2 tau before it, where the conversion reads the next lap: see the 47.8 point).
* Their ideal code carries the skipped 2044 * 256 LSB.
* The read window comes from the circuit, as in tb_residue_sweep: the calibration conversion
* measures when START_RES and STOP_RES rise after its STOP and how long the fine latches
* take from STOP_RES to the first thermometer bit; every conversion is read that long after
* its own STOP plus one tau plus a 0.3 ns margin; START and STOP fall 3.4 ns after STOP, or
* 0.1 ns after the read if that is later. Each conversion shows (FIRED,
* MOVING lines) that the residue edges were re-armed at START and rose 0.1 ns before the
* read, and that no read bit (phase, lap count, parity, fine thermometer) crossed VDD/2 in the 0.1 ns
* before the read or the 0.05 ns after it; the post script fails naming the event otherwise.
* Conversions start 20 ns apart: every START_RES edge kicks the fine line's bias slices
* (the cells' bias devices turning on and off), and the slices take that back in about
* 10 ns. Measured on the line alone at tt: 3 ns apart the cells and the latch clock ran up
* to 50 ps early and the line's gain was 1.9; 8 ns apart the latch clock 13 ps early;
* 20 ns apart within 2 ps of a line fired from rest. 20 ns is the converter's minimum
* conversion interval (README, datasheet).
* Current: i_conv = the core's current while the ring runs + the DLL's (tb_dll_lock) + the
* charge one conversion's end takes (residue, line, latches) spread over 1 us.
* needs: coarse_tau.tau flop_window.t_rise dll_lock.vctrl_lock dll_lock.i_dll
* post: tdc_conv.tcl
* figures: conv_err_lsb launch_dev_ps npts i_core_run q_end i_conv c_top t_read
* assert: npts >= 15
* the range-top conversions decode the counter's last lap (2^11 - 2 = 2046)
* assert: c_top == 2046
* The launch edges of the train repeat within 0.8 ps here (0.1 ps in tb_residue_sweep, whose
* conversions are 5 ns apart on 10 ps steps); each conversion's ideal is taken from its own
* launch edge, so the check below only asks that the conversions start alike (0.15 LSB).
* assert: launch_dev_ps <= 1
.include tdc_inc.spice
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
* the DLL's bias chain at its locked vctrl (pump parked: it only lends its reference mirror)
IB vdd ibias 10u
VC vctrl 0 {dll_lock_vctrl_lock}
XCP 0 0 0 vdd ibias vbp vctrl vdd 0 dll_cp
XB vctrl pr prf vdd 0 dll_bias
VST start 0 PWL(0 0 1n 0)
VSP stop  0 PWL(0 0 1n 0)
* timestep: at most 100 ps where nothing moves, LTE held tight (trtol 1) where it does; KLU
* solver (on the fine line alone: the same edges as with 10 ps steps within 0.5 ps, three
* times faster).
.options trtol=1 klu
* the range-top preset: forcing elements on the counter flops' latch nodes (bench only)
.param pset=2045
.csparam pset={pset}
.subckt cnt_force m mb mf s sf q qb ctl b=0 ck=1
* one counter flop held at bit b while ctl is high (10 ohm switches to the levels, open at
* ctl = 0): the slave holds q = b (s = sf = qb = /b); the master follows d = qb while its
* clock ck is low and holds m = b while it is high
VM  lm  0 {vdd * (1 - abs(ck - b))}
VMB lmb 0 {vdd * abs(ck - b)}
VQ  lq  0 {vdd * b}
VQB lqb 0 {vdd * (1 - b)}
S1 m  lm  ctl 0 swforce
S2 mb lmb ctl 0 swforce
S3 mf lm  ctl 0 swforce
S4 s  lqb ctl 0 swforce
S5 sf lqb ctl 0 swforce
S6 q  lq  ctl 0 swforce
S7 qb lqb ctl 0 swforce
.ends cnt_force
.model swforce sw vt=0.5 vh=0 ron=10 roff=1e12
* bit i of PSET, and each flop's clock level in the window: bit 0's is PHI0 (high), bit i's
* is bit i-1's qb
.param pb0={pset - 2*floor(pset/2)} pb1={floor(pset/2) - 2*floor(pset/4)}
.param pb2={floor(pset/4) - 2*floor(pset/8)} pb3={floor(pset/8) - 2*floor(pset/16)}
.param pb4={floor(pset/16) - 2*floor(pset/32)} pb5={floor(pset/32) - 2*floor(pset/64)}
.param pb6={floor(pset/64) - 2*floor(pset/128)} pb7={floor(pset/128) - 2*floor(pset/256)}
.param pb8={floor(pset/256) - 2*floor(pset/512)} pb9={floor(pset/512) - 2*floor(pset/1024)}
.param pb10={floor(pset/1024) - 2*floor(pset/2048)}
VPC pctl 0 PWL(0 0 1n 0)
XP0  xt.xc.xcnt.xa0.m  xt.xc.xcnt.xa0.mb  xt.xc.xcnt.xa0.mf  xt.xc.xcnt.xa0.s  xt.xc.xcnt.xa0.sf  a0  xt.xc.xcnt.ab0  pctl cnt_force b={pb0}  ck=1
XP1  xt.xc.xcnt.xa1.m  xt.xc.xcnt.xa1.mb  xt.xc.xcnt.xa1.mf  xt.xc.xcnt.xa1.s  xt.xc.xcnt.xa1.sf  a1  xt.xc.xcnt.ab1  pctl cnt_force b={pb1}  ck={1-pb0}
XP2  xt.xc.xcnt.xa2.m  xt.xc.xcnt.xa2.mb  xt.xc.xcnt.xa2.mf  xt.xc.xcnt.xa2.s  xt.xc.xcnt.xa2.sf  a2  xt.xc.xcnt.ab2  pctl cnt_force b={pb2}  ck={1-pb1}
XP3  xt.xc.xcnt.xa3.m  xt.xc.xcnt.xa3.mb  xt.xc.xcnt.xa3.mf  xt.xc.xcnt.xa3.s  xt.xc.xcnt.xa3.sf  a3  xt.xc.xcnt.ab3  pctl cnt_force b={pb3}  ck={1-pb2}
XP4  xt.xc.xcnt.xa4.m  xt.xc.xcnt.xa4.mb  xt.xc.xcnt.xa4.mf  xt.xc.xcnt.xa4.s  xt.xc.xcnt.xa4.sf  a4  xt.xc.xcnt.ab4  pctl cnt_force b={pb4}  ck={1-pb3}
XP5  xt.xc.xcnt.xa5.m  xt.xc.xcnt.xa5.mb  xt.xc.xcnt.xa5.mf  xt.xc.xcnt.xa5.s  xt.xc.xcnt.xa5.sf  a5  xt.xc.xcnt.ab5  pctl cnt_force b={pb5}  ck={1-pb4}
XP6  xt.xc.xcnt.xa6.m  xt.xc.xcnt.xa6.mb  xt.xc.xcnt.xa6.mf  xt.xc.xcnt.xa6.s  xt.xc.xcnt.xa6.sf  a6  xt.xc.xcnt.ab6  pctl cnt_force b={pb6}  ck={1-pb5}
XP7  xt.xc.xcnt.xa7.m  xt.xc.xcnt.xa7.mb  xt.xc.xcnt.xa7.mf  xt.xc.xcnt.xa7.s  xt.xc.xcnt.xa7.sf  a7  xt.xc.xcnt.ab7  pctl cnt_force b={pb7}  ck={1-pb6}
XP8  xt.xc.xcnt.xa8.m  xt.xc.xcnt.xa8.mb  xt.xc.xcnt.xa8.mf  xt.xc.xcnt.xa8.s  xt.xc.xcnt.xa8.sf  a8  xt.xc.xcnt.ab8  pctl cnt_force b={pb8}  ck={1-pb7}
XP9  xt.xc.xcnt.xa9.m  xt.xc.xcnt.xa9.mb  xt.xc.xcnt.xa9.mf  xt.xc.xcnt.xa9.s  xt.xc.xcnt.xa9.sf  a9  xt.xc.xcnt.ab9  pctl cnt_force b={pb9}  ck={1-pb8}
XP10 xt.xc.xcnt.xa10.m xt.xc.xcnt.xa10.mb xt.xc.xcnt.xa10.mf xt.xc.xcnt.xa10.s xt.xc.xcnt.xa10.sf a10 xt.xc.xcnt.ab10 pctl cnt_force b={pb10} ck={1-pb9}
XT start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ prf vbp vddr vdd 0 tdc_core
.control
setplot const
let vh = $vdd_half
let tau = $coarse_tau_tau
let tsamp = $flop_window_t_rise
* calibration: one conversion (START at 1 ns, STOP 8.5 tau later) gives this corner's
* launch delay (START to the first PHI0 edge) and STOP-to-decision delay (STOP to stopc's
* 50 % crossing + tb_flop_window's sampling delay); the train's STOPs are placed with
* them, so that conversion k's flops decide x_k tau after its launch edge at every corner
let lau = 0
let sdec = 0
let cst = vector(6)
let cst[0] = 0
let cst[1] = 0
let cst[2] = 1e-9
let cst[3] = 0
let cst[4] = 1e-9 + 30e-12
let cst[5] = 2 * $vdd_half
let csp = cst
let csp[2] = 1e-9 + 8.5 * tau
let csp[4] = csp[2] + 30e-12
alter @vst[pwl] = cst
alter @vsp[pwl] = csp
* the calibration runs 5 ns past its STOP: START_RES and STOP_RES must rise in that time
let wcal = 5e-9
let tcal = csp[2] + wcal
let wread = 0
save xt.ph0 xt.stopc xt.start_res xt.stop_res f1 f16
tran 10p $&tcal 0 100p
let vh = const.vh
meas tran cl when v(xt.ph0)=$&vh rise=1 td=1e-9
meas tran cc when v(xt.stopc)=$&vh rise=1 td=1e-9
let const.lau = cl - 1e-9
let const.sdec = cc + const.tsamp - const.csp[2]
* the read window: the later of START_RES and STOP_RES after STOP, plus one tau, plus the
* fine latches' decision (STOP_RES to the crossing of whichever of f1 and f16 changes: the
* calibration's half-tau residue passes cell 1, not cell 16), plus the 0.3 ns margin (a
* residue block or latch that does not fire in the calibration leaves the window at wcal
* and says so: the post script fails on the CALFIRE line)
let tc0 = const.csp[2]
let tce = const.tcal
meas tran cms max v(xt.start_res) from=$&tc0 to=$&tce
meas tran cmt max v(xt.stop_res) from=$&tc0 to=$&tce
let const.wread = const.wcal
let dlat = -1
if (cms gt vh) * (cmt gt vh) > 0.5
  meas tran csr when v(xt.start_res)=$&vh rise=1 td=$&tc0
  meas tran ctr when v(xt.stop_res)=$&vh rise=1 td=$&tc0
  let dres = csr - tc0
  if ctr - tc0 > dres
    let dres = ctr - tc0
  end
  * the latch decision: f1 or f16 crossing VDD/2 after STOP_RES (the later if both do)
  meas tran f1mx max v(f1) from=$&ctr to=$&tce
  meas tran f1mn min v(f1) from=$&ctr to=$&tce
  meas tran fkmx max v(f16) from=$&ctr to=$&tce
  meas tran fkmn min v(f16) from=$&ctr to=$&tce
  if (f1mx gt vh) * (f1mn lt vh) > 0.5
    meas tran cfa when v(f1)=$&vh cross=1 td=$&ctr
    let dlat = cfa - ctr
  end
  if (fkmx gt vh) * (fkmn lt vh) > 0.5
    meas tran cfk when v(f16)=$&vh cross=1 td=$&ctr
    if cfk - ctr > dlat
      let dlat = cfk - ctr
    end
  end
end
* CALFIRE 0 <wcal> <what>: 1 the residue block's edges did not both rise, 2 they did but
* neither f1 nor f16 changed after STOP_RES (no latch decision to time)
if dlat gt 0
  let const.wread = dres + const.tau + dlat + 0.3e-9
  echo "CALFIRE 1 $&dres $&dlat"
else
  let wc = const.wcal
  let what = 2 - ((cms gt vh) * (cmt gt vh))
  echo "CALFIRE 0 $&wc $&what"
end
setplot const
let guard = 0.1e-9
echo "WINDOW $&wread $&guard $&vh"
* t_read: the read window after STOP (s), a figure
echo "MEAS t_read $&wread"
* START and STOP fall 3.4 ns after STOP, or 0.1 ns after the read if that is later: the
* conversions keep the spacing they were characterised with (the residue transfer moves
* with it: releasing at STOP + 2.1 ns instead of 3.4 ns moved the schematic's gain from
* 0.998 to 0.985 at tt_27, so the release is not pulled in to save time)
let trel = 3.4e-9
if wread + 0.1e-9 > trel
  let trel = wread + 0.1e-9
end
* decision instants x tau after the launch edge: STOP = START + lau + x tau - sdec
* pre[j]: laps the preset skips in conversion j (0: none)
if $accu_full = 1
  let np = 1 + 12 + 3 + 32 + 1
else
  let np = 1 + 12 + 3
end
let xs = vector(np)
let pre = vector(np) * 0
let xs[0] = 33.5
let j = 1
foreach x 3.1 3.27 3.44 3.61 3.78 3.95 8.96 9.04 15.81 15.97 16.03 16.19 39.5 47.5 47.8
  let xs[j] = $x
  let j = j + 1
end
let pre[13] = pset - 1
let pre[14] = pset - 1
if $accu_full = 1
  while j < 48
    let xs[j] = j - 15.5
    let j = j + 1
  end
  let xs[j] = floor(40e-9 / (16 * tau)) * 16 + 5.5
end
* the train: START_k, STOP_k, read_k = STOP_k + wread, both low at STOP_k + trel, next
* START 20 ns after STOP_k
let tst = vector(np)
let tsp = vector(np)
let tsw = vector(4 * np)
let tpw = vector(4 * np)
let t = 1e-9
let j = 0
while j < np
  let tst[j] = t
  let tsp[j] = t + lau + xs[j] * tau - sdec
  let tf = tsp[j] + trel
  let tsw[4*j] = t
  let tsw[4*j+1] = t + 30e-12
  let tsw[4*j+2] = tf
  let tsw[4*j+3] = tf + 30e-12
  let tpw[4*j] = tsp[j]
  let tpw[4*j+1] = tsp[j] + 30e-12
  let tpw[4*j+2] = tf
  let tpw[4*j+3] = tf + 30e-12
  let tend = tf + 0.5e-9
  let t = tsp[j] + 20e-9
  let j = j + 1
end
* the preset's forcing windows: 2 to 4 tau after each preset conversion's launch edge
let npre = 0
let j = 0
while j < np
  if pre[j] > 0
    let npre = npre + 1
  end
  let j = j + 1
end
let pcw = vector(8 * npre + 2)
let pcw[1] = 0
let k = 0
let j = 0
while j < np
  if pre[j] > 0
    let tw = tst[j] + lau + 2 * tau
    let pcw[8*k+2] = tw
    let pcw[8*k+3] = 0
    let pcw[8*k+4] = tw + 20e-12
    let pcw[8*k+5] = 1
    let pcw[8*k+6] = tw + 2 * tau
    let pcw[8*k+7] = 1
    let pcw[8*k+8] = tw + 2 * tau + 20e-12
    let pcw[8*k+9] = 0
    let k = k + 1
  end
  let j = j + 1
end
alter @vpc[pwl] = pcw
let vv = vector(4 * np)
let k = 0
while k < np
  let vv[4*k] = 0
  let vv[4*k+1] = 2 * $vdd_half
  let vv[4*k+2] = 2 * $vdd_half
  let vv[4*k+3] = 0
  let k = k + 1
end
let pst = vector(8 * np + 2)
let psp = vector(8 * np + 2)
* vector(n) counts 0..n-1: the first point (t=0) must be set to 0 V explicitly
let pst[1] = 0
let psp[1] = 0
let k = 0
while k < 4 * np
  let pst[2*k+2] = tsw[k]
  let pst[2*k+3] = vv[k]
  let psp[2*k+2] = tpw[k]
  let psp[2*k+3] = vv[k]
  let k = k + 1
end
alter @vst[pwl] = pst
alter @vsp[pwl] = psp
* only the nodes the measurements read are kept (memory, speed)
save xt.ph0 xt.ph1 xt.ph2 xt.ph3 xt.ph4 xt.ph5 xt.ph6 xt.ph7 xt.ph8 xt.ph9 xt.ph10 xt.ph11 xt.ph12 xt.ph13 xt.ph14 xt.ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xt.stopc xt.start_res xt.stop_res a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 vdd#branch vddr#branch
tran 10p $&tend 0 100p
let vh = const.vh
let tsamp = const.tsamp
let np = const.np
let guard = const.guard
let wread = const.wread
* conversion 0: the phase edges of laps 1-2 and phase 0 of lap 3
let ts0 = const.tst[0]
meas tran e0 when v(xt.ph0)=$&vh rise=1 td=$&ts0
echo "EDGE 0 $&e0"
let k = 1
foreach ph xt.ph1 xt.ph2 xt.ph3 xt.ph4 xt.ph5 xt.ph6 xt.ph7 xt.ph8 xt.ph9 xt.ph10 xt.ph11 xt.ph12 xt.ph13 xt.ph14 xt.ph15
  meas tran ea when v($ph)=$&vh rise=1 td=$&e0
  echo "EDGE $&k $&ea"
  let k = k + 1
end
meas tran e16 when v(xt.ph0)=$&vh rise=2 td=$&ts0
echo "EDGE 16 $&e16"
let k = 17
foreach ph xt.ph1 xt.ph2 xt.ph3 xt.ph4 xt.ph5 xt.ph6 xt.ph7 xt.ph8 xt.ph9 xt.ph10 xt.ph11 xt.ph12 xt.ph13 xt.ph14 xt.ph15
  meas tran ea when v($ph)=$&vh rise=1 td=$&e16
  echo "EDGE $&k $&ea"
  let k = k + 1
end
meas tran e32 when v(xt.ph0)=$&vh rise=3 td=$&ts0
echo "EDGE 32 $&e32"
meas tran ia avg i(vdd) from=$&e0 to=$&e32
meas tran ib avg i(vddr) from=$&e0 to=$&e32
let irun = -(ia + ib)
* q_end: conversion 1's charge from its STOP to 0.1 ns before START falls, less the running
* ring's share
let t1 = const.tsp[1]
let tqe = const.trel - 0.1e-9
let t2 = t1 + tqe
meas tran qa integ i(vdd) from=$&t1 to=$&t2
meas tran qb integ i(vddr) from=$&t1 to=$&t2
let qend = -(qa + qb) - irun * tqe
* every other conversion
let j = 1
while j < np
  let ts = const.tst[j]
  let tr = const.tsp[j] + wread
  let tq = tr - guard
  let tq2 = tr + 0.05e-9
  meas tran la when v(xt.ph0)=$&vh rise=1 td=$&ts
  meas tran tck when v(xt.stopc)=$&vh rise=1 td=$&ts
  let tdm = tck + tsamp
  * START_RES and STOP_RES: low at START (re-armed), risen 0.1 ns before the read
  meas tran vs0 find v(xt.start_res) at=$&ts
  meas tran vt0 find v(xt.stop_res) at=$&ts
  meas tran msr max v(xt.start_res) from=$&ts to=$&tq
  meas tran mtr max v(xt.stop_res) from=$&ts to=$&tq
  echo "FIRED $&j $&vs0 $&vt0 $&msr $&mtr"
  let tsr = 0
  let ttr = 0
  * an edge is timed only when it was low at START and high before the read
  if (msr gt vh) * (vs0 lt vh) > 0.5
    meas tran tsrm when v(xt.start_res)=$&vh rise=1 td=$&ts
    let tsr = tsrm
  end
  if (mtr gt vh) * (vt0 lt vh) > 0.5
    meas tran ttrm when v(xt.stop_res)=$&vh rise=1 td=$&ts
    let ttr = ttrm
  end
  * a read bit that crosses VDD/2 from 0.1 ns before the read to 0.05 ns after it is a stale read
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
    meas tran bmx max v($b) from=$&tq to=$&tq2
    meas tran bmn min v($b) from=$&tq to=$&tq2
    if (bmx gt vh) * (bmn lt vh) > 0.5
      echo "MOVING $&j $b $&bmn $&bmx"
    end
  end
  let qw = 0
  let w = 1
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    meas tran vb find v($b) at=$&tr
    let qw = qw + w * (vb gt vh)
    let w = w * 2
  end
  let aw = 0
  let w = 1
  foreach b a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10
    meas tran vb find v($b) at=$&tr
    let aw = aw + w * (vb gt vh)
    let w = w * 2
  end
  meas tran vb find v(b0) at=$&tr
  let bw = vb gt vh
  let fw = 0
  let w = 1
  foreach b f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
    meas tran vb find v($b) at=$&tr
    let fw = fw + w * (vb gt vh)
    let w = w * 2
  end
  let lrel = la - ts
  let pl = const.pre[j]
  echo "RAW $&j $&qw $&tdm $&tsr $&ttr $&lrel $&ts $&aw $&bw $&fw $&pl"
  let j = j + 1
end
let ts0 = const.tst[0]
let l0 = e0 - ts0
echo "LAUNCH0 $&l0"
echo "MEAS tau_ref $&tau"
echo "MEAS i_core_run $&irun"
echo "MEAS q_end $&qend"
echo "MEAS i_dll_ref $dll_lock_i_dll"
.endc
