* tb_coarse_t1: T1 transfer of the coarse stage. START fixed at 1 ns, STOP swept.
* Pass 1 runs the ring for three laps with STOP late and records every phase edge and the
* STOP -> flop-clock delay. Each point then places STOP so that the flops decide at a
* chosen instant: on the lap edge (PHI0) and 1, 3, 15, 40 ps either side of it (the
* counter gate races STOP there), at a PHI8 edge, and in
* the middle of phases in laps 1-3 (full form: the middle of every phase). For each point
* the deck prints the raw readout (phase bits, lap count a, parity b0) beside the ideal
* count = phase edges before the flops' decision instant (their clock's 50 % crossing plus
* the flop's own sampling delay t_rise from tb_flop_window); coarse_t1.tcl decodes C,N
* against code = count - 1 (the launch edge of PHI0 is code 0) and gives the
* error in coarse codes. Within 5 ps of a phase edge one code either way is a correct
* quantisation; anywhere else the decode must be exact, and it must never be a lap off.
* The read comes from the circuit: pass 1 measures the lap counter's ripple from a PHI0
* edge to the third bit's rise (count 3 -> 4, three stages: more than any point's count
* takes), and each point is read that long after its decision instant plus a 0.3 ns margin;
* its run ends 0.05 ns later. A read bit (phase, lap count, parity) that crosses VDD/2 in the 0.1 ns
* before the read or after it prints a MOVING line, and the post script fails naming the
* point and the bit: a stale read is never decoded.
* STOP moves by alter on its source, after a reset of the circuit for every point.
* needs: coarse_tau.tau flop_window.t_rise
* post: coarse_t1.tcl
* figures: t1_err_max t1_err_far t1_lap_err npts
* assert: t1_err_far <= 0
* assert: t1_err_max <= 1
.include coarse_inc.spice
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VST start 0 PWL(0 0 1n 0 1.03n {vdd})
* STOP: numbers only (the passes move it by alter; a PWL written with parameter
* expressions would tie it to the parameters instead); every
* pass sets all six values before it runs
VSP stop  0 PWL(0 0 10n 0 10.03n 1.8)
XC start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopc rst vddr vdd 0 coarse
.control
setplot const
let vh = $vdd_half
let tau = $coarse_tau_tau
let te = vector(48)
let dclk = 0
let dread = 0
let tsamp = $flop_window_t_rise
let tsp1 = 1e-9 + 3.3*16*tau + 1e-9
let psp = vector(6) * 0
let psp[5] = 2 * $vdd_half
let psp[2] = tsp1
let psp[4] = tsp1 + 30e-12
* ---- pass 1: all phase edges of laps 1..3, the STOP -> flop clock delay, the counter's ripple
alter @vsp[pwl] = psp
let tend = tsp1 + 1e-9
tran 10p $&tend
let lap = 1
while lap <= 3
  meas tran t0 when v(ph0)=$&vh rise=$&lap
  let k = (lap - 1) * 16
  let const.te[k] = t0
  let i = 1
  foreach ph ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
    meas tran ta when v($ph)=$&vh rise=1 td=$&t0
    let const.te[k + i] = ta
    let i = i + 1
  end
  let lap = lap + 1
end
meas tran tck when v(stopc)=$&vh rise=1
let const.dclk = tck - (tsp1 + 15e-12) + tsamp
* the ripple: the 4th PHI0 edge (count 4) to a2's first rise, and the read window after it; a
* counter whose third bit never rises gives no window (no WINDOW line: the post script fails
* naming it, and the points read at the last window set, 3 ns)
let const.dread = 3e-9
meas tran ma2 max v(a2) from=0 to=$&tend
if ma2 gt vh
  meas tran tp4 when v(ph0)=$&vh rise=4
  meas tran ta2 when v(a2)=$&vh rise=1
  let const.dread = ta2 - tp4 + 0.3e-9
  let dsettle = ta2 - tp4
  let dread = const.dread
  echo "WINDOW $&dsettle $&dread $&vh"
else
  echo "NOWINDOW pass 1: the lap counter's bit a2 never rose (count 4 not reached by $&tend s)"
end
* ---- the points: flop decision instants
setplot const
if $accu_full = 1
  let np = 48 + 11
else
  let np = 6 + 11
end
let tpt = vector(np)
let j = 0
if $accu_full = 1
  while j < 47
    let tpt[j] = (te[j] + te[j+1]) / 2
    let j = j + 1
  end
  let tpt[47] = te[47] + tau / 2
  let j = 48
else
  foreach e 2 9 17 24 30 41
    let tpt[j] = (te[$e] + te[$e + 1]) / 2
    let j = j + 1
  end
end
foreach d -40e-12 -15e-12 -3e-12 -1e-12 0 1e-12 3e-12 15e-12 40e-12
  let tpt[j] = te[16] + $d
  let j = j + 1
end
let tpt[j] = te[32]
let tpt[j+1] = te[24] + 1e-12
* ---- run every point
let j = 0
while j < np
  let tclk = const.tpt[j]
  let tspv = tclk - const.dclk - 15e-12
  let const.psp[2] = tspv
  let const.psp[4] = tspv + 30e-12
  * reset: every point's operating point is solved from scratch, as pass 1's (without it
  * the solver starts from the last point's end state and needs gmin stepping)
  reset
  alter @vsp[pwl] = const.psp
  let tr = tclk + const.dread
  let tend = tr + 0.05e-9
  tran 10p $&tend
  meas tran tck0 when v(stopc)=$&vh rise=1
  let tck = tck0 + const.tsamp
  let ideal = 0
  let dmin = 1
  let k = 0
  while k < 48
    if const.te[k] < tck
      let ideal = ideal + 1
    end
    if abs(const.te[k] - tck) < dmin
      let dmin = abs(const.te[k] - tck)
    end
    let k = k + 1
  end
  let tq = tr - 0.1e-9
  foreach b q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0
    meas tran bmx max v($b) from=$&tq to=$&tend
    meas tran bmn min v($b) from=$&tq to=$&tend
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
  echo "RAW $&j $&qw $&aw $&bw $&ideal $&dmin"
  let j = j + 1
end
.endc
