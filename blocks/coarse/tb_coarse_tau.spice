* tb_coarse_tau: tau per phase of the whole coarse stage (converter, ring, phase buffers,
* phase flops, lap counter), START launched at 1 ns, STOP held low so the ring runs.
* The deck prints only raw numbers per draw; every reduction is the post script's
* (coarse_tau.tcl): mean tau, the 16 phase delays, their spread (max-min, in fine LSB =
* tau/k) and sigma, the first lap's worst per-phase excess and its signed mean, the ring's
* own supply current (vddr) and the whole coarse stage's (vddr + vdd: ring, phase buffers,
* flops, lap counter).
* First 'NDRAW n' (the draws it runs), then per draw, at full precision (print line, first value the draw index):
*   draw_steady = ( d tau_0..tau_15 )   phase delays, mean over the measured laps
*   draw_lap1   = ( d l_0..l_15 )       phase delays of lap 1 (same edge rule)
*   draw_curr   = ( d i(VDDR) i(VDD) )  average supply currents over the measured laps
* and every draw's TAUS line (6 digits) for the whole-TDC code density (flow/tdc_density.tcl).
* At the mc corner the bench reruns fixed-seed mismatch draws (10 short, accu_runs full); the
* post script reports the mean tau, the worst spread, the pooled sigma of the phase delays
* (coarse DNL) and the worst first lap over the draws.
* post: coarse_tau.tcl
* figures: tau tau_spread_lsb tau_sigma_lsb first_lap_excess_lsb first_lap_mean_lsb i_ring i_coarse
.include coarse_inc.spice
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VST start 0 PWL(0 0 1n 0 1.03n {vdd})
VSP stop  0 0
XC start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopc rst vddr vdd 0 coarse
* the KLU solver (the same tau figures as Sparse, in less time) and only the nodes the
* measurements read
.options klu
.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) i(vdd) i(vddr)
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
set numdgt=12
set width=4000
let vh = $vdd_half
echo "NDRAW $ndraw"
let d = 0
while d < $ndraw
  let seed = $accu_seed + d
  setseed $&seed
  reset
  tran 10p $tstop
  let taus = vector(16)*0
  let lap1 = vector(16)*0
  let lap = 1
  let lapend = 3 + $nlaps
  while lap < lapend
    * every phase edge is taken as the first crossing after PHI0 of this lap, so a glitch
    * at launch cannot shift the count of one phase; lap 1 is kept apart, lap 2 is skipped,
    * laps 3.. are the steady laps
    if lap <> 2
      meas tran t0 when v(ph0)=$&vh rise=$&lap
      let tprev = t0
      let i = 0
      foreach ph ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
        meas tran ta when v($ph)=$&vh rise=1 td=$&t0
        if lap = 1
          let lap1[i] = ta - tprev
        else
          let taus[i] = taus[i] + ta - tprev
        end
        let tprev = ta
        let i = i + 1
      end
      let nextlap = lap + 1
      meas tran tn when v(ph0)=$&vh rise=$&nextlap
      if lap = 1
        let lap1[15] = tn - tprev
      else
        let taus[15] = taus[15] + tn - tprev
      end
    end
    let lap = lap + 1
  end
  let taus = taus / $nlaps
  meas tran tl2 when v(ph0)=$&vh rise=2
  meas tran tb when v(ph0)=$&vh rise=$&lapend
  meas tran iavg avg i(VDDR) from=$&tl2 to=$&tb
  meas tran iavgd avg i(VDD) from=$&tl2 to=$&tb
  let draw_steady = vector(17)
  let draw_lap1 = vector(17)
  let draw_curr = vector(3)
  let draw_steady[0] = d
  let draw_lap1[0] = d
  let draw_curr[0] = d
  let j = 0
  while j < 16
    let draw_steady[j+1] = taus[j]
    let draw_lap1[j+1] = lap1[j]
    let j = j + 1
  end
  let draw_curr[1] = iavg
  let draw_curr[2] = iavgd
  print line draw_steady
  print line draw_lap1
  print line draw_curr
  echo "TAUS $&d $&taus"
  let d = d + 1
end
.endc
