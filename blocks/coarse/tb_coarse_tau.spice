* tb_coarse_tau: tau per phase of the whole coarse stage (converter, ring, phase buffers,
* phase flops, lap counter), START launched at 1 ns, STOP held low so the ring runs.
* Figures: mean tau, the 16 phase delays, their spread (max-min, in fine LSB = tau/k) and
* sigma, the first lap's excess per phase, the ring's own supply current (vddr) and the
* whole coarse stage's (vddr + vdd: ring, phase buffers, flops, lap counter).
* At the mc corner the bench reruns fixed-seed mismatch draws (10 short, accu_runs full) and reports the
* mean tau, the worst spread and the pooled sigma of the phase delays (coarse DNL); every
* draw's 16 phase delays are printed (TAUS lines) for the whole-TDC code density
* (flow/tdc_density.tcl).
* figures: tau tau_spread_lsb tau_sigma_lsb first_lap_excess_lsb i_ring i_coarse
.include coarse_inc.spice
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VST start 0 PWL(0 0 1n 0 1.03n {vdd})
VSP stop  0 0
XC start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopc rst vddr vdd 0 coarse
.control
if $accu_full = 1
  set nlaps = 16
  set tstop = 60n
else
  set nlaps = 4
  set tstop = 22n
end
* mismatch: 10 draws in the short form (two measured laps each), accu_runs in the full form
if $accu_mc = 1
  if $accu_full = 1
    set ndraw = $accu_runs
  else
    set ndraw = 10
    set nlaps = 2
    set tstop = 12n
  end
else
  set ndraw = 1
end
setplot const
let vh = $vdd_half
let kk = $p_k
let w_tau = 0
let w_spread = 0
let w_s2 = 0
let w_i = 0
let w_id = 0
let w_first = -1
let d = 0
while d < $ndraw
  let seed = $accu_seed + d
  setseed $&seed
  reset
  tran 10p $tstop
  let taus = vector(16)*0
  let lap = 3
  let lapend = lap + $nlaps
  while lap < lapend
    * every phase edge is taken as the first crossing after PHI0 of this lap, so a glitch
    * at launch cannot shift the count of one phase
    meas tran t0 when v(ph0)=$&vh rise=$&lap
    let tprev = t0
    let i = 0
    foreach ph ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
      meas tran ta when v($ph)=$&vh rise=1 td=$&t0
      let taus[i] = taus[i] + ta - tprev
      let tprev = ta
      let i = i + 1
    end
    let nextlap = lap + 1
    meas tran tn when v(ph0)=$&vh rise=$&nextlap
    let taus[15] = taus[15] + tn - tprev
    let lap = lap + 1
  end
  let taus = taus / $nlaps
  let tau = mean(taus)
  let lsb = tau / kk
  let spread = (vecmax(taus) - vecmin(taus)) / lsb
  let dv = taus - tau
  let s2 = mean(dv*dv) / (lsb*lsb)
  meas tran tl1 when v(ph0)=$&vh rise=1
  meas tran tl2 when v(ph0)=$&vh rise=2
  let first = ((tl2 - tl1) / 16 - tau) / lsb
  meas tran tb when v(ph0)=$&vh rise=$&lapend
  meas tran iavg avg i(VDDR) from=$&tl2 to=$&tb
  meas tran iavgd avg i(VDD) from=$&tl2 to=$&tb
  echo "DRAW $&d tau $&tau spread $&spread first $&first"
  echo "TAUS $&d $&taus"
  let const.w_tau = const.w_tau + tau / $ndraw
  let const.w_s2 = const.w_s2 + s2 / $ndraw
  let const.w_i = const.w_i - iavg / $ndraw
  let const.w_id = const.w_id - iavgd / $ndraw
  if spread > const.w_spread
    let const.w_spread = spread
  end
  if first > const.w_first
    let const.w_first = first
  end
  if $ndraw = 1
    let j = 0
    while j < 16
      let tj = taus[j]
      echo "MEAS tau_p$&j $&tj"
      let j = j + 1
    end
  end
  let d = d + 1
end
let sig = sqrt(w_s2)
let w_tot = w_i + w_id
echo "MEAS tau $&w_tau"
echo "MEAS tau_spread_lsb $&w_spread"
echo "MEAS tau_sigma_lsb $&sig"
echo "MEAS first_lap_excess_lsb $&w_first"
echo "MEAS i_ring $&w_i"
echo "MEAS i_coarse $&w_tot"
.endc
