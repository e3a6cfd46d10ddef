* tb_latch_bank: the fine latches' time offsets under mismatch (16 fine_latches, as many as
* the line has), for the fine stage's code density (blocks/fine_line/fine_dnl.tcl).
* Each latch is clocked at 1 ns and fed an ideal crossing (its inp rising and inn falling
* through each other at 1 ns + tx_n); a bisection on tx_n per latch finds where it flips.
* The common decision instant c0 (mismatch off) is found first; each draw's 16 offsets are
* printed about their mean (a common shift of every threshold is no nonlinearity).
* The data crossings move by alter on the PWL sources (all six points set: ngspice's
* vector(n) holds 0..n-1, not zeros; the sources named @vp{$c}: @vp$c[pwl] reads as an
* index into $c and alters nothing); a mismatch draw is fixed when the netlist is parsed,
* so each draw takes one setseed and one reset (a reset re-parses the netlist: about 1.5 s
* with the mismatch models).
* Read instant, from the circuit: the clock's 50 % crossing plus 6 tcq, tcq being latch 1's
* clock-to-q at the bisection's largest overdrive (mismatch off, data crossing 100 ps
* before the clock): tcq plus a margin of 5 tcq, which follows the latch's speed from view
* to view (tcq 93.9 ps schematic, 199.8 ps extracted: mc). Near its threshold a StrongARM
* regenerates slowly; a fixed margin of 0.45 ns held the schematic's bisections within the
* band below but not the extracted one's (q in transition 0.9 ps from c0). The fixed read
* used here before, 1.25 ns (0.14 ns past clock + tcq), found q between 20 % and 80 % of
* VDD in 2014 of its 2252 reads (this deck with the read held at 1.25 ns, mc, sch).
* Every run stops one time step past the read.
* latch_bank.tcl fails, naming the event, when
*  - the read falls less than the margin past clock + tcq, or latch 1 at the largest
*    overdrive has not resolved at it (q below 80 % of VDD or qb above 20 %: READ line);
*  - a bisection ends at an end of its bracket (c0 within -100..250 ps, each threshold
*    within c0 +- 3 ps): the threshold may lie outside (a data source that did not move
*    shows so);
*  - a read catches q between 20 % and 80 % of VDD (SETTLE lines: every run's q levels)
*    with the data crossing more than 0.5 ps from that latch's final threshold. Near its
*    threshold this latch decides slowly and its decision still moves with the read
*    instant (the StrongARM freezes part-way when the data cross just after the clock, then
*    drifts to the late data's value over ns), so a bisection's last reads may catch q in
*    transition: they are counted (reads_mid) and bound the threshold within that band.
* mc only: accu_runs draws (20 in the short form), the same count as tb_fine_dnl's, which
* pairs draw j of the line with draw j of these latches (independent devices either way).
* post: latch_bank.tcl
* figures: off_sigma off_max tcq_read t_read reads_mid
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

.save v(lck) v(lq1) v(lq2) v(lq3) v(lq4) v(lq5) v(lq6) v(lq7) v(lq8) v(lq9) v(lq10) v(lq11) v(lq12) v(lq13) v(lq14) v(lq15) v(lq16) v(lqb1)
.control
setplot const
let vh = $vdd_half
let vdd = 2 * $vdd_half
if $accu_full = 1
  set ndraw = $accu_runs
else
  set ndraw = 20
end
let off = vector(16) * 0
let lo = vector(16) * 0
let hi = vector(16) * 0
let rq = vector(16) * 0
let j = 0
let seed = 0
* the brackets: c0 within clo..chi in nc0 steps, each draw's thresholds c0 +- wdraw in ndstep
let clo = -100e-12
let chi = 250e-12
let nc0 = 12
let wdraw = 3e-12
let ndstep = 7
let txv = 0
let it = 0
let c0 = 0
let q1 = 0
let tck = 1e-9
let tck50 = 0
let tcq = 0
let tmargin = 0
let tread = 0
let tstop = 0
let qclo = 0
let qbclo = 0
* the PWL points of one latch's data pair: inp 0 -> vdd, inn vdd -> 0, crossing at tck + txv
let pwp = vector(6) * 0
let pwp[5] = vdd
let pwn = vector(6) * 0
let pwn[1] = vdd
let pwn[3] = vdd
alterparam MC_MM_SWITCH=0
reset
* the read instant: latch 1's clock-to-q with the data crossing at clo (the largest overdrive);
* the same run holds its levels at the read
let pwp[2] = tck + clo - 20e-12
let pwp[4] = tck + clo + 20e-12
let pwn[2] = tck + clo - 75e-12
let pwn[4] = tck + clo + 75e-12
alter @vp1[pwl] = pwp
alter @vn1[pwl] = pwn
tran 10p 2.5n
meas tran tck5 when v(lck)=$&vh rise=2
meas tran tq1 when v(lq1)=$&vh rise=1 td=$&tck5
let const.tck50 = tck5
let const.tcq = tq1 - tck5
let const.tmargin = 5 * const.tcq
let const.tread = const.tck50 + const.tcq + const.tmargin
meas tran qa find v(lq1) at=$&const.tread
meas tran qba find v(lqb1) at=$&const.tread
let const.qclo = qa
let const.qbclo = qba
destroy all
setplot const
let tstop = tread + 10e-12
echo "MEAS tcq_read $&tcq"
echo "MEAS t_read $&tread"
echo "READ $&vdd $&tck50 $&tcq $&tmargin $&tread $&qclo $&qbclo"
echo "BRACKET $&clo $&chi $&nc0 $&wdraw $&ndstep"
* the common decision instant c0 (mismatch off), the centre of every later bisection
while it < nc0
  let txv = (clo + chi) / 2
  let pwp[2] = tck + txv - 20e-12
  let pwp[4] = tck + txv + 20e-12
  let pwn[2] = tck + txv - 75e-12
  let pwn[4] = tck + txv + 75e-12
  alter @vp1[pwl] = pwp
  alter @vn1[pwl] = pwn
  tran 10p $&tstop
  meas tran vq find v(lq1) at=$&const.tread
  let const.q1 = vq
  if vq > vh
    let const.clo = txv
  else
    let const.chi = txv
  end
  destroy all
  setplot const
  echo "SETTLE c0 $&it $&q1"
  let it = it + 1
end
let c0 = (clo + chi) / 2
echo "C0 $&c0"
alterparam MC_MM_SWITCH=1
while const.j < $ndraw
  let const.seed = $accu_seed + const.j
  let const.lo = vector(16) * 0 + const.c0 - const.wdraw
  let const.hi = vector(16) * 0 + const.c0 + const.wdraw
  let const.it = 0
  * the draw: one reset after setseed (the mismatch is drawn when the netlist is parsed)
  setseed $&seed
  reset
  while const.it < const.ndstep
    let n = 0
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let txv = (const.lo[n] + const.hi[n]) / 2
      let const.pwp[2] = const.tck + txv - 20e-12
      let const.pwp[4] = const.tck + txv + 20e-12
      let const.pwn[2] = const.tck + txv - 75e-12
      let const.pwn[4] = const.tck + txv + 75e-12
      alter @vp{$c}[pwl] = const.pwp
      alter @vn{$c}[pwl] = const.pwn
      let n = n + 1
    end
    tran 10p $&const.tstop
    let n = 0
    foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      meas tran vq find v(lq{$c}) at=$&const.tread
      let const.rq[n] = vq
      let txv = (const.lo[n] + const.hi[n]) / 2
      if vq > vh
        let const.lo[n] = txv
      else
        let const.hi[n] = txv
      end
      let n = n + 1
    end
    destroy all
    setplot const
    echo "SETTLE $&j $&it $&rq"
    let const.it = const.it + 1
  end
  let const.off = (const.lo + const.hi) / 2
  echo "THR $&j $&off"
  let const.off = const.off - mean(const.off)
  echo "OFF $&j $&off"
  let const.j = const.j + 1
end
.endc
