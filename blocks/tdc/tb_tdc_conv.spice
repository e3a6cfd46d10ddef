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
* 3 and 20 ps either side of the lap edge (the counter races STOP there); the full form
* adds the middle of every phase of laps 1-2 and a conversion of about 40 ns.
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
* figures: conv_err_lsb launch_dev_ps npts i_core_run q_end i_conv
* assert: npts >= 12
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
save xt.ph0 xt.stopc
tran 10p 4n 0 100p
let vh = const.vh
meas tran cl when v(xt.ph0)=$&vh rise=1 td=1e-9
meas tran cc when v(xt.stopc)=$&vh rise=1 td=1e-9
let const.lau = cl - 1e-9
let const.sdec = cc + const.tsamp - const.csp[2]
setplot const
* decision instants x tau after the launch edge: STOP = START + lau + x tau - sdec
if $accu_full = 1
  let np = 1 + 12 + 32 + 1
else
  let np = 1 + 12
end
let xs = vector(np)
let xs[0] = 33.5
let j = 1
foreach x 3.1 3.27 3.44 3.61 3.78 3.95 8.96 9.04 15.81 15.97 16.03 16.19
  let xs[j] = $x
  let j = j + 1
end
if $accu_full = 1
  while j < 45
    let xs[j] = j - 12.5
    let j = j + 1
  end
  let xs[j] = floor(40e-9 / (16 * tau)) * 16 + 5.5
end
* the train: START_k, STOP_k, read_k = STOP_k + 3.3 ns, both low 0.1 ns later, next START
* 1.7 ns after that
let tst = vector(np)
let tsp = vector(np)
let tsw = vector(4 * np)
let tpw = vector(4 * np)
let t = 1e-9
let j = 0
while j < np
  let tst[j] = t
  let tsp[j] = t + lau + xs[j] * tau - sdec
  let tf = tsp[j] + 3.4e-9
  let tsw[4*j] = t
  let tsw[4*j+1] = t + 30e-12
  let tsw[4*j+2] = tf
  let tsw[4*j+3] = tf + 30e-12
  let tpw[4*j] = tsp[j]
  let tpw[4*j+1] = tsp[j] + 30e-12
  let tpw[4*j+2] = tf
  let tpw[4*j+3] = tf + 30e-12
  let t = tf + 16.6e-9
  let j = j + 1
end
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
let tend = t
* only the nodes the measurements read are kept (memory, speed)
save xt.ph0 xt.ph1 xt.ph2 xt.ph3 xt.ph4 xt.ph5 xt.ph6 xt.ph7 xt.ph8 xt.ph9 xt.ph10 xt.ph11 xt.ph12 xt.ph13 xt.ph14 xt.ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 xt.stopc xt.start_res xt.stop_res a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 vdd#branch vddr#branch
tran 10p $&tend 0 100p
let vh = const.vh
let tsamp = const.tsamp
let np = const.np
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
let t1 = const.tsp[1]
let t2 = t1 + 3.3e-9
meas tran qa integ i(vdd) from=$&t1 to=$&t2
meas tran qb integ i(vddr) from=$&t1 to=$&t2
let qend = -(qa + qb) - irun * 3.3e-9
* every other conversion
let j = 1
while j < np
  let ts = const.tst[j]
  let tr = const.tsp[j] + 3.3e-9
  meas tran la when v(xt.ph0)=$&vh rise=1 td=$&ts
  meas tran tck when v(xt.stopc)=$&vh rise=1 td=$&ts
  let tdm = tck + tsamp
  meas tran tsr when v(xt.start_res)=$&vh rise=1 td=$&ts
  meas tran ttr when v(xt.stop_res)=$&vh rise=1 td=$&ts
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
  echo "RAW $&j $&qw $&tdm $&tsr $&ttr $&lrel $&ts $&aw $&bw $&fw"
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
