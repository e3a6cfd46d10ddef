* tb_latch_off: time offset of the sampling latch (hand analysis sec. 2).
* Clock edge at 1 ns; a differential data edge (inp rising, inn falling, 100 ps full
* swing, like a VCDL cell's output and internal node) crosses at 1 ns + tx. For each
* mismatch draw a bisection on tx finds the crossing time at which the decision flips;
* its spread over the draws is the latch's time offset. Sizes s = 1, 2, 4.
* The data edge moves by alter on the two PWL sources; a mismatch draw is fixed when the
* netlist is parsed, so each draw takes one setseed and one reset (none per step).
* Read instant: 1.55 ns (0.54 ns past the clock), checked against the circuit: per size the
* clock-to-output tcq (outn falling through VDD/2) with the data crossing at the bracket's
* low end (100 ps before the clock, the largest overdrive, mismatch off) is measured first,
* and latch_off.tcl fails, naming the event, when the read falls less than 5 tcq (the
* margin of tb_latch_bank) past the clock's 50 % crossing plus tcq, or the latch at the
* largest overdrive has not resolved at it (outp above 80 % of VDD, outn below 20 %: READ
* lines), or a bisection ends at an end of its bracket (-100..150 ps), or a read finds
* outp and outn less than 20 % of VDD apart (undecided) with the data more than 0.5 ps from
* that draw's threshold (SETTLE lines; reads_undecided counts those within it). tcq is
* 28 / 34 / 48 ps at s = 1 / 2 / 4 (mc, sch): the read lies 0.49 ns (10 tcq) or more
* past clock + tcq and every bisection stays within the band, so it stays where it was (the same
* figures); a read 6 tcq past the clock (0.17 ns at s = 1) found the latch undecided
* 1.1 ps from its threshold. Runs stop one time step past the read. The decision is outp
* against VDD/2: when the data cross just after the clock the StrongARM freezes part-way
* (outp near 0.8 V, outn 1.1..1.6 V), which is a decision.
* post: latch_off.tcl
* figures: sig_t_s1 sig_t_s2 sig_t_s4 mean_t_s1 mean_t_s2 mean_t_s4 reads_undecided
.include sa_prim.spice
.param tx=0 sz=1
VDD vdd 0 {vdd}
VCK clk 0 PWL(0 0 1n 0 1.02n {vdd})
VDP inp 0 PWL(0 0 {1n+tx-50p} 0 {1n+tx+50p} {vdd})
VDN inn 0 PWL(0 {vdd} {1n+tx-50p} {vdd} {1n+tx+50p} 0)
X1 clk inp inn outp outn vdd 0 sa_prim s={sz}
.save v(clk) v(outp) v(outn)
.control
setplot const
let vh = $vdd_half
let vdd = 2 * $vdd_half
let s1 = 0
let s2 = 0
let blo = -100e-12
let bhi = 150e-12
let nstep = 12
let lev = vector(2) * 0
let tck50 = 0
let tcq = 0
let tmargin = 0
let tread = 0
let tstop = 0
let lv = vector(2) * 0
* the PWL points of the data pair: inp 0 -> vdd, inn vdd -> 0, crossing at 1 ns + txv
let pwp = vector(6) * 0
let pwp[5] = vdd
let pwn = vector(6) * 0
let pwn[1] = vdd
let pwn[3] = vdd
foreach sz 1 2 4
  alterparam sz=$sz
  * the read instant of this size: clock-to-output at the largest overdrive, mismatch off
  alterparam MC_MM_SWITCH=0
  reset
  let const.pwp[2] = 1e-9 + const.blo - 50e-12
  let const.pwp[4] = 1e-9 + const.blo + 50e-12
  let const.pwn[2] = const.pwp[2]
  let const.pwn[4] = const.pwp[4]
  alter @vdp[pwl] = const.pwp
  alter @vdn[pwl] = const.pwn
  tran 4p 3n
  meas tran tck5 when v(clk)=$&const.vh rise=1
  meas tran tq1 when v(outn)=$&const.vh fall=1 td=$&tck5
  let const.tck50 = tck5
  let const.tcq = tq1 - tck5
  let const.tmargin = 5 * const.tcq
  let const.tread = 1.55e-9
  meas tran l0 find v(outp) at=$&const.tread
  meas tran l1 find v(outn) at=$&const.tread
  let const.lev[0] = l0
  let const.lev[1] = l1
  destroy all
  setplot const
  let tstop = tread + 4e-12
  echo "READ $sz $&vdd $&tck50 $&tcq $&tmargin $&tread $&lev"
  echo "BRACKET $sz $&blo $&bhi $&nstep"
  alterparam MC_MM_SWITCH=1
  let s1 = 0
  let s2 = 0
  let r = 0
  while r < $accu_runs
    let seed = $accu_seed + r
    let lo = blo
    let hi = bhi
    let it = 0
    * the draw: one reset after setseed (the mismatch is drawn when the netlist is parsed)
    setseed $&seed
    reset
    while it < nstep
      let txv = (lo + hi) / 2
      let pwp[2] = 1e-9 + txv - 50e-12
      let pwp[4] = 1e-9 + txv + 50e-12
      let pwn[2] = pwp[2]
      let pwn[4] = pwp[4]
      alter @vdp[pwl] = pwp
      alter @vdn[pwl] = pwn
      tran 4p $&tstop
      meas tran vo find v(outp) at=$&const.tread
      meas tran vn find v(outn) at=$&const.tread
      let const.lv[0] = vo
      let const.lv[1] = vn
      if vo > 0.9
        let const.lo = txv
      else
        let const.hi = txv
      end
      destroy all
      setplot const
      echo "SETTLE $sz $&r $&it $&lv"
      let it = it + 1
    end
    let tth = (lo + hi) / 2
    echo "THR $sz $&r $&tth"
    let s1 = s1 + tth
    let s2 = s2 + tth*tth
    let r = r + 1
  end
  let mt = s1 / $accu_runs
  let st = sqrt(s2 / $accu_runs - mt*mt)
  echo "MEAS sig_t_s$sz $&st"
  echo "MEAS mean_t_s$sz $&mt"
end
.endc
