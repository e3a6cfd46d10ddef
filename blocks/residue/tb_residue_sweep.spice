* tb_residue_sweep: the residue transfer (paper fig. 18): START fixed, STOP stepped across
* more than one coarse tau, including a phase boundary, and a window at the ring's wrap
* (phase 15 -> 0, the lap edge, where the lap counter races STOP). Coarse stage and residue
* block only (the fine line is tb_tdc_conv's); their outputs carry the fine line's input
* load (an x16 inverter each).
* One transient runs a train of conversions (START, STOP, the read, both low 3.4 ns after
* STOP or 0.1 ns after the read if later, 1.7 ns rest): conversion 0 with STOP late gives the phase edges of laps 1-2; conversion
* k places STOP so that the flops decide x_k tau after the launch edge (placed with the
* launch and STOP-to-decision delays a calibration conversion measured first; the actual
* decision instant, stopc's 50 % crossing + tb_flop_window's sampling delay, and the
* actual edges are what residue_sweep.tcl uses). Every conversion prints its phase
* bits (held at ARM), decision instant, START_RES and STOP_RES edges and launch edge.
* The read window comes from the circuit: the calibration conversion measures when START_RES
* and STOP_RES rise after its STOP; every conversion is read that long after its own STOP
* plus one tau (START_RES moves with the residue, up to one tau) plus a 0.3 ns margin. Each
* conversion then shows (FIRED, MOVING lines) that its START_RES and STOP_RES were low at
* its START and rose at least 0.1 ns before the read, and that no phase bit crossed VDD/2 in the
* 0.1 ns before the read or the 0.05 ns after it: the post script fails naming the
* conversion and the event otherwise, never reading a stale bit.
* residue_sweep.tcl: N from the bits (flow/lib/decode.tcl), residue in r = t_dec - (edge of
* phase N that came last), out = STOP_RES - START_RES; gain, offset and the worst error
* about r + offset in fine LSB (tau/16); every launch edge must match conversion 0's.
* Short form: 11 points over 1.1 tau across the phase 6/7 boundary and 7 at the wrap
* (steps of 0.04 tau next to the edge, up to 0.22 tau away from it); full form: 1 ps steps
* over 1.1 tau and +-12 ps at the wrap. The steps the run took are figures (step_min,
* step_max, sweep_steps.tcl), so the requirements' "1 ps steps" is held on what runs.
* needs: coarse_tau.tau flop_window.t_rise
* post: residue_sweep.tcl sweep_steps.tcl
* figures: gain offset_lsb err_max_lsb launch_dev_ps npts step_min step_max t_read
* assert: npts >= 16
* assert: launch_dev_ps <= 0.5
.include ../coarse/coarse_inc.spice
.include residue.spice
* KLU solver: the same figures as the default solver (tt identical to the last digit, ss and
* ff within 0.001 LSB) in 60 % of the time (254 -> 154 s at tt on one core)
.options klu
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VST start 0 PWL(0 0 1n 0)
VSP stop  0 PWL(0 0 1n 0)
XC start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+ stopc rst vddr vdd 0 coarse
XR pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15 stopc rst sres tres
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 residue
XLS sres sresl vdd 0 inv_x16
XLT tres tresl vdd 0 inv_x16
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
save ph0 stopc sres tres
tran 10p $&tcal
let vh = const.vh
meas tran cl when v(ph0)=$&vh rise=1 td=1e-9
meas tran cc when v(stopc)=$&vh rise=1 td=1e-9
let const.lau = cl - 1e-9
let const.sdec = cc + const.tsamp - const.csp[2]
* the read window: the later of START_RES and STOP_RES after STOP, plus one tau, plus the
* margin (a residue block that does not fire in the calibration leaves the window at wcal
* and says so: the post script fails on the CALFIRE line)
let tc0 = const.csp[2]
let tce = const.tcal
meas tran cms max v(sres) from=$&tc0 to=$&tce
meas tran cmt max v(tres) from=$&tc0 to=$&tce
let const.wread = const.wcal
if (cms gt vh) * (cmt gt vh) > 0.5
  meas tran csr when v(sres)=$&vh rise=1 td=$&tc0
  meas tran ctr when v(tres)=$&vh rise=1 td=$&tc0
  let dres = csr - tc0
  if ctr - tc0 > dres
    let dres = ctr - tc0
  end
  let const.wread = dres + const.tau + 0.3e-9
  echo "CALFIRE 1 $&dres"
else
  let wc = const.wcal
  echo "CALFIRE 0 $&wc 1"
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
if $accu_full = 1
  let nsw = floor(1.1 * tau / 1e-12)
  let nwrap = 25
else
  let nsw = 11
  let nwrap = 7
end
let np = 1 + nsw + nwrap
let xs = vector(np)
let xs[0] = 33.5
let j = 1
if $accu_full = 1
  while j < nsw + 1
    let xs[j] = 6.5 + (j - 1) * 1e-12 / tau
    let j = j + 1
  end
  let d = -12
  while d < 12.5
    let xs[j] = 16 + d * 1e-12 / tau
    let j = j + 1
    let d = d + 1
  end
else
  foreach x 6.5 6.62 6.74 6.86 6.96 7 7.04 7.14 7.26 7.38 7.6
    let xs[j] = $x
    let j = j + 1
  end
  foreach x 15.6 15.88 15.96 16 16.04 16.12 16.4
    let xs[j] = $x
    let j = j + 1
  end
end
* the decision instants the train runs, window by window (1: the phase boundary, 2: the wrap),
* for sweep_steps.tcl (step_min, step_max: the steps this form sweeps in)
let j = 1
while j < np
  let xj = xs[j]
  if j <= nsw
    echo "SWEEP 1 $&xj"
  else
    echo "SWEEP 2 $&xj"
  end
  let j = j + 1
end
* the train: START_k, STOP_k, read_k = STOP_k + wread, both low at STOP_k + trel, next
* START 1.7 ns after that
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
  let t = tf + 1.7e-9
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
save ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 stopc sres tres
tran 10p $&tend
let vh = const.vh
let tsamp = const.tsamp
let np = const.np
let guard = const.guard
* conversion 0: the phase edges of laps 1-2 and phase 0 of lap 3
let ts0 = const.tst[0]
meas tran e0 when v(ph0)=$&vh rise=1 td=$&ts0
echo "EDGE 0 $&e0"
let k = 1
foreach ph ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
  meas tran ea when v($ph)=$&vh rise=1 td=$&e0
  echo "EDGE $&k $&ea"
  let k = k + 1
end
meas tran e16 when v(ph0)=$&vh rise=2 td=$&ts0
echo "EDGE 16 $&e16"
let k = 17
foreach ph ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
  meas tran ea when v($ph)=$&vh rise=1 td=$&e16
  echo "EDGE $&k $&ea"
  let k = k + 1
end
meas tran e32 when v(ph0)=$&vh rise=3 td=$&ts0
echo "EDGE 32 $&e32"
* every other conversion
let j = 1
while j < np
  let ts = const.tst[j]
  let tr = const.tsp[j] + const.wread
  let tq = tr - guard
  let tq2 = tr + 0.05e-9
  meas tran la when v(ph0)=$&vh rise=1 td=$&ts
  meas tran tck when v(stopc)=$&vh rise=1 td=$&ts
  let tdm = tck + tsamp
  * START_RES and STOP_RES: low at START (re-armed), risen 0.1 ns before the read
  meas tran vs0 find v(sres) at=$&ts
  meas tran vt0 find v(tres) at=$&ts
  meas tran msr max v(sres) from=$&ts to=$&tq
  meas tran mtr max v(tres) from=$&ts to=$&tq
  echo "FIRED $&j $&vs0 $&vt0 $&msr $&mtr"
  let tsr = 0
  let ttr = 0
  * an edge is timed only when it was low at START and high before the read
  if (msr gt vh) * (vs0 lt vh) > 0.5
    meas tran tsrm when v(sres)=$&vh rise=1 td=$&ts
    let tsr = tsrm
  end
  if (mtr gt vh) * (vt0 lt vh) > 0.5
    meas tran ttrm when v(tres)=$&vh rise=1 td=$&ts
    let ttr = ttrm
  end
  let qw = 0
  let w = 1
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
    meas tran vb find v($b) at=$&tr
    let qw = qw + w * (vb gt vh)
    let w = w * 2
    * a bit that crosses VDD/2 from 0.1 ns before the read to 0.05 ns after it is a stale read
    meas tran bmx max v($b) from=$&tq to=$&tq2
    meas tran bmn min v($b) from=$&tq to=$&tq2
    if (bmx gt vh) * (bmn lt vh) > 0.5
      echo "MOVING $&j $b $&bmn $&bmx"
    end
  end
  let lrel = la - ts
  echo "RAW $&j $&qw $&tdm $&tsr $&ttr $&lrel $&ts"
  let j = j + 1
end
let ts0 = const.tst[0]
let l0 = e0 - ts0
echo "LAUNCH0 $&l0"
echo "MEAS tau_ref $&tau"
.endc
