* tb_flop_window: sampling window of the phase flop. A first clock edge at 1 ns sets q to
* the old data value; the measured clock edge rises at 2 ns; a
* differential data edge (d and db in opposite directions, 60 ps ramps like a ring phase
* pair) moves relative to it. A bisection per polarity finds the data time at which q
* flips: t_rise (d rising) and t_fall (d falling), data crossing minus clock 50 %.
* skew_rf = t_fall - t_rise is the systematic skew between 0 and 1 decisions; tcq is the
* clock-to-q delay far from the edge; tmeta the largest offset from t_rise (searched on
* 0.5..50 ps) at which q still settles more than 50 ps later than tcq: the metastability
* window on each side of the decision instant.
* figures: t_rise t_fall skew_rf tcq tmeta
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
.control
setplot const
let vh = $vdd_half
let res = vector(2)
let t_rise = 0
let t_fall = 0
let skew_rf = 0
let tcq0 = 0
let tmeta = 0
let pol = 0
while pol < 2
  let lo = -300e-12
  let hi = 300e-12
  let it = 0
  while it < 16
    let tdv = (lo + hi) / 2
    alterparam td=$&tdv
    reset
    tran 2p 3n
    if pol = 0
      meas tran vq find v(qr) at=2.9n
      let one = vq gt vh
    else
      meas tran vq find v(qf) at=2.9n
      let one = vq lt vh
    end
    * 'one' = the new data value was taken: the data edge came early enough
    if one
      let lo = tdv
    else
      let hi = tdv
    end
    let it = it + 1
  end
  let const.res[pol] = (lo + hi) / 2
  let pol = pol + 1
end
let const.t_rise = const.res[0]
let const.t_fall = const.res[1]
let const.skew_rf = const.t_fall - const.t_rise
let tdf = const.t_rise - 200e-12
alterparam td=$&tdf
reset
tran 2p 3n
meas tran tcq trig v(clk) val=$&vh rise=2 targ v(qr) val=$&vh rise=1
let const.tcq0 = tcq
foreach off 50e-12 20e-12 10e-12 5e-12 2e-12 1e-12 0.5e-12
  let tdv = const.t_rise - $off
  alterparam td=$&tdv
  reset
  tran 2p 3n
  meas tran tq trig v(clk) val=$&vh rise=2 targ v(qr) val=$&vh rise=1
  if tq > const.tcq0 + 50e-12
    let const.tmeta = $off
  end
end
setplot const
echo "MEAS t_rise $&t_rise"
echo "MEAS t_fall $&t_fall"
echo "MEAS skew_rf $&skew_rf"
echo "MEAS tcq $&tcq0"
echo "MEAS tmeta $&tmeta"
.endc
