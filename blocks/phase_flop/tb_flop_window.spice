* tb_flop_window: sampling window of the phase flop. A first clock edge at 1 ns sets q to
* the old data value; the measured clock edge rises at 2 ns; a
* differential data edge (d and db in opposite directions, 60 ps ramps like a ring phase
* pair) moves relative to it. A bisection per polarity finds the data time at which q
* flips: t_rise (d rising) and t_fall (d falling), data crossing minus clock 50 %.
* skew_rf = t_fall - t_rise is the systematic skew between 0 and 1 decisions; tcq is the
* clock-to-q delay far from the edge; tmeta the largest offset from t_rise (searched on
* 0.5..50 ps) at which q still settles more than 50 ps later than tcq: the metastability
* window on each side of the decision instant.
* The data edge moves by alter on the two PWL sources (no reset: nothing is redrawn).
* Read instant, from the circuit: the clock's 50 % crossing plus tcq_read plus a margin of
* 0.8 ns, tcq_read being the clock-to-q with the data edge at the bisection's largest
* overdrive (300 ps before the clock); the bisection's runs stop one time step past it. The
* margin is that of the fixed read used before (2.9 ns: 0.797 ns past clock + tcq_read at
* tt_27, sch), now followed by the read on the extracted flop too (tcq_read 229 ps there).
* flop_window.tcl fails, naming the event, when the read falls less than the margin past
* clock + tcq_read, a flop at the largest overdrive has not resolved at it (READ line: q,
* qb of both flops), a bisection ends at an end of its bracket (-300..300 ps), or a read
* catches q between 20 % and 80 % of VDD (SETTLE lines) with the data more than 1 ps (under
* 1 % of a coarse tau) from the final threshold (reads in transition within that band are
* counted: reads_mid; the extracted flop's reach 0.57 ps at tt_27). Near its threshold the flop decides slowly and its decision still
* moves with the read instant (the StrongARM freezes part-way when the data cross just
* after the clock, then drifts to the late data's value: a decision read 0 at 2.9 ns turned
* 1 at 3.3 ns in the bisection at tt_27, sch): t_rise and t_fall are the thresholds of
* this read.
* post: flop_window.tcl
* figures: t_rise t_fall skew_rf tcq tmeta tcq_read t_read reads_mid
.include ../gates/gates.spice
.include phase_flop.spice
.param td=0
VDD vdd 0 {vdd}
VCK clk 0 PWL(0 0 1n 0 1.03n {vdd} 1.4n {vdd} 1.43n 0 2n 0 2.03n {vdd})
VDR dr  0 PWL(0 0 {2n+td-30p} 0 {2n+td+30p} {vdd})
VDRB drb 0 PWL(0 {vdd} {2n+td-30p} {vdd} {2n+td+30p} 0)
XR dr drb clk qr qrb vdd 0 phase_flop
XF drb dr clk qf qfb vdd 0 phase_flop
* the next stage's load on q
XL1 qr ql1 vdd 0 inv
XL2 qf ql2 vdd 0 inv
.save v(clk) v(qr) v(qrb) v(qf) v(qfb)
.control
setplot const
let vh = $vdd_half
let vdd = 2 * $vdd_half
let res = vector(2) * 0
let t_rise = 0
let t_fall = 0
let skew_rf = 0
let tcq0 = 0
let tmeta = 0
let pol = 0
let q1 = 0
let tck50 = 0
let tcq = 0
let tmargin = 0
let tread = 0
let tstop = 0
let lev = vector(4) * 0
* the bisection's bracket and steps
let blo = -300e-12
let bhi = 300e-12
let nstep = 16
* the PWL points of the data pair: dr 0 -> vdd, drb vdd -> 0, crossing at 2 ns + tdv
let pr = vector(6) * 0
let pr[5] = vdd
let pf = vector(6) * 0
let pf[1] = vdd
let pf[3] = vdd
* the read instant: clock-to-q with the data edge at blo (the largest overdrive); the same
* run holds both flops' levels at the read
let pr[2] = 2e-9 + blo - 30e-12
let pr[4] = 2e-9 + blo + 30e-12
let pf[2] = pr[2]
let pf[4] = pr[4]
alter @vdr[pwl] = pr
alter @vdrb[pwl] = pf
tran 2p 4n
meas tran tck5 when v(clk)=$&vh rise=2
meas tran tq1 when v(qr)=$&vh rise=1 td=$&tck5
let const.tck50 = tck5
let const.tcq = tq1 - tck5
let const.tmargin = 0.8e-9
let const.tread = const.tck50 + const.tcq + const.tmargin
meas tran l0 find v(qr) at=$&const.tread
meas tran l1 find v(qrb) at=$&const.tread
meas tran l2 find v(qf) at=$&const.tread
meas tran l3 find v(qfb) at=$&const.tread
let const.lev[0] = l0
let const.lev[1] = l1
let const.lev[2] = l2
let const.lev[3] = l3
destroy all
setplot const
let tstop = tread + 2e-12
echo "MEAS tcq_read $&tcq"
echo "MEAS t_read $&tread"
echo "READ $&vdd $&tck50 $&tcq $&tmargin $&tread $&lev"
echo "BRACKET $&blo $&bhi $&nstep"
while pol < 2
  let lo = blo
  let hi = bhi
  let it = 0
  while it < nstep
    let tdv = (lo + hi) / 2
    let pr[2] = 2e-9 + tdv - 30e-12
    let pr[4] = 2e-9 + tdv + 30e-12
    let pf[2] = pr[2]
    let pf[4] = pr[4]
    alter @vdr[pwl] = pr
    alter @vdrb[pwl] = pf
    tran 2p $&tstop
    if pol = 0
      meas tran vq find v(qr) at=$&const.tread
      let one = vq gt vh
    else
      meas tran vq find v(qf) at=$&const.tread
      let one = vq lt vh
    end
    let const.q1 = vq
    * 'one' = the new data value was taken: the data edge came early enough
    if one
      let const.lo = tdv
    else
      let const.hi = tdv
    end
    destroy all
    setplot const
    echo "SETTLE $&pol $&it $&q1"
    let it = it + 1
  end
  let res[pol] = (lo + hi) / 2
  let pol = pol + 1
end
let t_rise = res[0]
let t_fall = res[1]
let skew_rf = t_fall - t_rise
* clock-to-q far from the edge, and the metastability window (runs to 3 ns: a slow q must
* rise before the end or its meas fails)
let tdf = t_rise - 200e-12
let pr[2] = 2e-9 + tdf - 30e-12
let pr[4] = 2e-9 + tdf + 30e-12
let pf[2] = pr[2]
let pf[4] = pr[4]
alter @vdr[pwl] = pr
alter @vdrb[pwl] = pf
tran 2p 3n
meas tran tcq trig v(clk) val=$&vh rise=2 targ v(qr) val=$&vh rise=1
let const.tcq0 = tcq
destroy all
setplot const
* the largest offset at which q settles late: the offsets are tried from 50 ps down
foreach off 50e-12 20e-12 10e-12 5e-12 2e-12 1e-12 0.5e-12
  let tdv = const.t_rise - $off
  let const.pr[2] = 2e-9 + tdv - 30e-12
  let const.pr[4] = 2e-9 + tdv + 30e-12
  let const.pf[2] = const.pr[2]
  let const.pf[4] = const.pr[4]
  alter @vdr[pwl] = const.pr
  alter @vdrb[pwl] = const.pf
  tran 2p 3n
  * q late: more than 50 ps after its clock-to-q at the largest offset, or not risen at all
  * by the run's end (then nothing is timed: no meas on a missing edge)
  let late = 1
  meas tran qmx max v(qr) from=0 to=3e-9
  if qmx gt vh
    meas tran tq trig v(clk) val=$&vh rise=2 targ v(qr) val=$&vh rise=1
    if tq < const.tcq0 + 50e-12
      let late = 0
    end
  end
  if late = 1
    if const.tmeta = 0
      let const.tmeta = $off
    end
  end
  destroy all
  setplot const
end
echo "MEAS t_rise $&t_rise"
echo "MEAS t_fall $&t_fall"
echo "MEAS skew_rf $&skew_rf"
echo "MEAS tcq $&tcq0"
echo "MEAS tmeta $&tmeta"
.endc
