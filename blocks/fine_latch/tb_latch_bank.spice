* tb_latch_bank: the fine latches' time offsets under mismatch (16 fine_latches, as many as
* the line has), for the fine stage's code density (blocks/fine_line/fine_dnl.tcl).
* Each latch is clocked at 1 ns and fed an ideal crossing (its inp rising and inn falling
* through each other at 1 ns + tx_n); a bisection on tx_n per latch finds where it flips.
* The common decision instant c0 (mismatch off) is found first; each draw's 16 offsets are
* printed about their mean (a common shift of every threshold is no nonlinearity).
* mc only: accu_runs draws (20 in the short form), the same count as tb_fine_dnl's, which
* pairs draw j of the line with draw j of these latches (independent devices either way).
* post: latch_bank.tcl
* figures: off_sigma off_max
.include ../gates/gates.spice
.include fine_latch.spice
.param tck=1n
VDD vdd 0 {vdd}
* the bank: clock at tck, data crossing at tck + tx_n
.param tx1=0 tx2=0 tx3=0 tx4=0 tx5=0 tx6=0 tx7=0 tx8=0 tx9=0 tx10=0 tx11=0 tx12=0 tx13=0 tx14=0 tx15=0 tx16=0
VCK lck 0 PWL(0 0 0.5n 0 0.53n {vdd} 0.7n {vdd} 0.73n 0 {tck} 0 {tck+30p} {vdd})
VP1 lp1 0 PWL(0 0 {tck+tx1-20p} 0 {tck+tx1+20p} {vdd})
VN1 ln1 0 PWL(0 {vdd} {tck+tx1-75p} {vdd} {tck+tx1+75p} 0)
XT1 lck lp1 ln1 lq1 lqb1 vdd 0 fine_latch
VP2 lp2 0 PWL(0 0 {tck+tx2-20p} 0 {tck+tx2+20p} {vdd})
VN2 ln2 0 PWL(0 {vdd} {tck+tx2-75p} {vdd} {tck+tx2+75p} 0)
XT2 lck lp2 ln2 lq2 lqb2 vdd 0 fine_latch
VP3 lp3 0 PWL(0 0 {tck+tx3-20p} 0 {tck+tx3+20p} {vdd})
VN3 ln3 0 PWL(0 {vdd} {tck+tx3-75p} {vdd} {tck+tx3+75p} 0)
XT3 lck lp3 ln3 lq3 lqb3 vdd 0 fine_latch
VP4 lp4 0 PWL(0 0 {tck+tx4-20p} 0 {tck+tx4+20p} {vdd})
VN4 ln4 0 PWL(0 {vdd} {tck+tx4-75p} {vdd} {tck+tx4+75p} 0)
XT4 lck lp4 ln4 lq4 lqb4 vdd 0 fine_latch
VP5 lp5 0 PWL(0 0 {tck+tx5-20p} 0 {tck+tx5+20p} {vdd})
VN5 ln5 0 PWL(0 {vdd} {tck+tx5-75p} {vdd} {tck+tx5+75p} 0)
XT5 lck lp5 ln5 lq5 lqb5 vdd 0 fine_latch
VP6 lp6 0 PWL(0 0 {tck+tx6-20p} 0 {tck+tx6+20p} {vdd})
VN6 ln6 0 PWL(0 {vdd} {tck+tx6-75p} {vdd} {tck+tx6+75p} 0)
XT6 lck lp6 ln6 lq6 lqb6 vdd 0 fine_latch
VP7 lp7 0 PWL(0 0 {tck+tx7-20p} 0 {tck+tx7+20p} {vdd})
VN7 ln7 0 PWL(0 {vdd} {tck+tx7-75p} {vdd} {tck+tx7+75p} 0)
XT7 lck lp7 ln7 lq7 lqb7 vdd 0 fine_latch
VP8 lp8 0 PWL(0 0 {tck+tx8-20p} 0 {tck+tx8+20p} {vdd})
VN8 ln8 0 PWL(0 {vdd} {tck+tx8-75p} {vdd} {tck+tx8+75p} 0)
XT8 lck lp8 ln8 lq8 lqb8 vdd 0 fine_latch
VP9 lp9 0 PWL(0 0 {tck+tx9-20p} 0 {tck+tx9+20p} {vdd})
VN9 ln9 0 PWL(0 {vdd} {tck+tx9-75p} {vdd} {tck+tx9+75p} 0)
XT9 lck lp9 ln9 lq9 lqb9 vdd 0 fine_latch
VP10 lp10 0 PWL(0 0 {tck+tx10-20p} 0 {tck+tx10+20p} {vdd})
VN10 ln10 0 PWL(0 {vdd} {tck+tx10-75p} {vdd} {tck+tx10+75p} 0)
XT10 lck lp10 ln10 lq10 lqb10 vdd 0 fine_latch
VP11 lp11 0 PWL(0 0 {tck+tx11-20p} 0 {tck+tx11+20p} {vdd})
VN11 ln11 0 PWL(0 {vdd} {tck+tx11-75p} {vdd} {tck+tx11+75p} 0)
XT11 lck lp11 ln11 lq11 lqb11 vdd 0 fine_latch
VP12 lp12 0 PWL(0 0 {tck+tx12-20p} 0 {tck+tx12+20p} {vdd})
VN12 ln12 0 PWL(0 {vdd} {tck+tx12-75p} {vdd} {tck+tx12+75p} 0)
XT12 lck lp12 ln12 lq12 lqb12 vdd 0 fine_latch
VP13 lp13 0 PWL(0 0 {tck+tx13-20p} 0 {tck+tx13+20p} {vdd})
VN13 ln13 0 PWL(0 {vdd} {tck+tx13-75p} {vdd} {tck+tx13+75p} 0)
XT13 lck lp13 ln13 lq13 lqb13 vdd 0 fine_latch
VP14 lp14 0 PWL(0 0 {tck+tx14-20p} 0 {tck+tx14+20p} {vdd})
VN14 ln14 0 PWL(0 {vdd} {tck+tx14-75p} {vdd} {tck+tx14+75p} 0)
XT14 lck lp14 ln14 lq14 lqb14 vdd 0 fine_latch
VP15 lp15 0 PWL(0 0 {tck+tx15-20p} 0 {tck+tx15+20p} {vdd})
VN15 ln15 0 PWL(0 {vdd} {tck+tx15-75p} {vdd} {tck+tx15+75p} 0)
XT15 lck lp15 ln15 lq15 lqb15 vdd 0 fine_latch
VP16 lp16 0 PWL(0 0 {tck+tx16-20p} 0 {tck+tx16+20p} {vdd})
VN16 ln16 0 PWL(0 {vdd} {tck+tx16-75p} {vdd} {tck+tx16+75p} 0)
XT16 lck lp16 ln16 lq16 lqb16 vdd 0 fine_latch

.control
setplot const
let vh = $vdd_half
if $accu_full = 1
  set ndraw = $accu_runs
else
  set ndraw = 20
end
let off = vector(16)
let lo = vector(16)
let hi = vector(16)
let j = 0
let seed = 0
let clo = -100e-12
let chi = 250e-12
let txv = 0
let it = 0
let c0 = 0
* the common decision instant (mismatch off), the centre of every later bisection
* the data crossings move by alter on the sources (no reset: a reset re-parses the netlist,
* about 1.5 s with the mismatch models, and would redraw nothing the bisection needs)
let tck = 1e-9
let vdd = 2 * $vdd_half
let pwp = vector(6) * 0
let pwp[5] = vdd
let pwn = vector(6) * 0
let pwn[1] = vdd
let pwn[3] = vdd
alterparam MC_MM_SWITCH=0
reset
while it < 12
  let txv = (clo + chi) / 2
  let pwp[2] = tck + txv - 20e-12
  let pwp[4] = tck + txv + 20e-12
  let pwn[2] = tck + txv - 75e-12
  let pwn[4] = tck + txv + 75e-12
  alter @vp1[pwl] = pwp
  alter @vn1[pwl] = pwn
  tran 10p 1.3n
  meas tran vq find v(lq1) at=1.25n
  if vq > vh
    let clo = txv
  else
    let chi = txv
  end
  let it = it + 1
  destroy all
end
let const.c0 = (clo + chi) / 2
alterparam MC_MM_SWITCH=1
while const.j < $ndraw
  let const.seed = $accu_seed + const.j
  let const.lo = vector(16) * 0 + const.c0 - 3e-12
  let const.hi = vector(16) * 0 + const.c0 + 3e-12
  let const.it = 0
  * the draw: one reset after setseed (the mismatch is drawn when the netlist is parsed)
  setseed $&seed
  reset
  while const.it < 7
    let n = 0
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let txv = (const.lo[n] + const.hi[n]) / 2
      let const.pwp[2] = const.tck + txv - 20e-12
      let const.pwp[4] = const.tck + txv + 20e-12
      let const.pwn[2] = const.tck + txv - 75e-12
      let const.pwn[4] = const.tck + txv + 75e-12
      alter @vp$c[pwl] = const.pwp
      alter @vn$c[pwl] = const.pwn
      let n = n + 1
    end
    tran 10p 1.3n
    let n = 0
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      meas tran vq find v(lq$c) at=1.25n
      let txv = (const.lo[n] + const.hi[n]) / 2
      if vq > vh
        let const.lo[n] = txv
      else
        let const.hi[n] = txv
      end
      let n = n + 1
    end
    let const.it = const.it + 1
    destroy all
  end
  let const.off = (const.lo + const.hi) / 2
  let const.off = const.off - mean(const.off)
  setplot const
  echo "OFF $&j $&off"
  let const.j = const.j + 1
end
.endc
