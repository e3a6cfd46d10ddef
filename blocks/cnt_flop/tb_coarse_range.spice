* tb_coarse_range: the lap counter's range at the fastest lap rate of the corner.
* Part 1: from reset, 40 clocks with the period of one lap (16 tau, tau from coarse_tau at
* this corner) must read 40: the low bits keep up at speed.
* Part 2: the counter preset to 2040 (initial conditions of every latch node, consistent
* with the clock levels at t=0), 8 clocks: it must read 2047 before the 8th and wrap to 0
* after it. The highest count decoded without overflow is then 2047 laps begun, and
*   range = 2047 * 16 * tau      (0 if either part fails)
* Read windows come from the circuit, not the clock: the post script (coarse_range.tcl)
* finds each clock edge and every bit's crossings of vdd/2 in the written waveforms
* (coarse_range_bits.txt) and reads each count 0.5 ns (margin) after the last bit crossing
* that follows its edge: count_run after the 40th edge, count_top after the 7th (the read
* must fall before the 8th), count_wrap after the 8th. Those settle times (last crossing
* minus edge) are figures. The run lasts 12 stage allowances of 2 ns past the last edge
* (11 stages to ripple through plus one of quiet; 2 ns is 2.5x the slowest extracted
* clock-to-Q, 778 ps at ss_125): a count still changing less than one allowance before the
* run's end, or a top read past the 8th edge, fails the bench naming the read and its
* event, never reads a stale count.
* Ideal sources (clock, reset, the clock gate) are in the bench only.
* needs: coarse_tau.tau
* figures: range count_run count_top count_wrap t_run_settle t_top_settle t_wrap_settle
* post: coarse_range.tcl
.include ../gates/gates.spice
.include cnt_flop.spice
.include lap_counter.spice
.param tlap={16*coarse_tau_tau}
VDD vdd 0 {vdd}
* part 1: reset released at 1 ns, 40 clock edges from 2 ns
VR1 rst1 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VC1 ck1raw 0 PULSE(0 {vdd} 2n 30p 30p {tlap/2} {tlap})
BC1 ck1 0 V = v(ck1raw) * (time < 2n + 39.75*tlap)
X1 ck1 rst1 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 vdd 0 lap_counter
* part 2: no reset, preset 2040 = 111 1111 1000b, 8 clock edges from 1 ns
VR2 rst2 0 0
VC2 ck2raw 0 PULSE(0 {vdd} 1n 30p 30p {tlap/2} {tlap})
BC2 ck2 0 V = v(ck2raw) * (time < 1n + 7.75*tlap)
X2 ck2 rst2 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 vdd 0 lap_counter
.ic v(w0)=0 v(x2.ab0)={vdd} v(x2.xa0.s)={vdd} v(x2.xa0.sf)={vdd} v(x2.xa0.m)={vdd} v(x2.xa0.mb)=0 v(x2.xa0.mf)={vdd} v(x2.xa0.ckb)={vdd} v(x2.xa0.ckp)=0
.ic v(w1)=0 v(x2.ab1)={vdd} v(x2.xa1.s)={vdd} v(x2.xa1.sf)={vdd} v(x2.xa1.m)=0 v(x2.xa1.mb)={vdd} v(x2.xa1.mf)=0 v(x2.xa1.ckb)=0 v(x2.xa1.ckp)={vdd}
.ic v(w2)=0 v(x2.ab2)={vdd} v(x2.xa2.s)={vdd} v(x2.xa2.sf)={vdd} v(x2.xa2.m)=0 v(x2.xa2.mb)={vdd} v(x2.xa2.mf)=0 v(x2.xa2.ckb)=0 v(x2.xa2.ckp)={vdd}
.ic v(w3)={vdd} v(x2.ab3)=0 v(x2.xa3.s)=0 v(x2.xa3.sf)=0 v(x2.xa3.m)={vdd} v(x2.xa3.mb)=0 v(x2.xa3.mf)={vdd} v(x2.xa3.ckb)=0 v(x2.xa3.ckp)={vdd}
.ic v(w4)={vdd} v(x2.ab4)=0 v(x2.xa4.s)=0 v(x2.xa4.sf)=0 v(x2.xa4.m)=0 v(x2.xa4.mb)={vdd} v(x2.xa4.mf)=0 v(x2.xa4.ckb)={vdd} v(x2.xa4.ckp)=0
.ic v(w5)={vdd} v(x2.ab5)=0 v(x2.xa5.s)=0 v(x2.xa5.sf)=0 v(x2.xa5.m)=0 v(x2.xa5.mb)={vdd} v(x2.xa5.mf)=0 v(x2.xa5.ckb)={vdd} v(x2.xa5.ckp)=0
.ic v(w6)={vdd} v(x2.ab6)=0 v(x2.xa6.s)=0 v(x2.xa6.sf)=0 v(x2.xa6.m)=0 v(x2.xa6.mb)={vdd} v(x2.xa6.mf)=0 v(x2.xa6.ckb)={vdd} v(x2.xa6.ckp)=0
.ic v(w7)={vdd} v(x2.ab7)=0 v(x2.xa7.s)=0 v(x2.xa7.sf)=0 v(x2.xa7.m)=0 v(x2.xa7.mb)={vdd} v(x2.xa7.mf)=0 v(x2.xa7.ckb)={vdd} v(x2.xa7.ckp)=0
.ic v(w8)={vdd} v(x2.ab8)=0 v(x2.xa8.s)=0 v(x2.xa8.sf)=0 v(x2.xa8.m)=0 v(x2.xa8.mb)={vdd} v(x2.xa8.mf)=0 v(x2.xa8.ckb)={vdd} v(x2.xa8.ckp)=0
.ic v(w9)={vdd} v(x2.ab9)=0 v(x2.xa9.s)=0 v(x2.xa9.sf)=0 v(x2.xa9.m)=0 v(x2.xa9.mb)={vdd} v(x2.xa9.mf)=0 v(x2.xa9.ckb)={vdd} v(x2.xa9.ckp)=0
.ic v(w10)={vdd} v(x2.ab10)=0 v(x2.xa10.s)=0 v(x2.xa10.sf)=0 v(x2.xa10.m)=0 v(x2.xa10.mb)={vdd} v(x2.xa10.mf)=0 v(x2.xa10.ckb)={vdd} v(x2.xa10.ckp)=0
.control
let tl = $coarse_tau_tau * 16
* the stated allowance of one stage's delay and the read margin
let tstage = 2e-9
let tmargin = 0.5e-9
* last clock edges: part 1's 40th at 2 ns + 39 laps, part 2's 8th at 1 ns + 7 laps
let tlast1 = 2e-9 + 39*tl
let tlast2 = 1e-9 + 7*tl
let tlast = tlast1
if tlast2 > tlast1
  let tlast = tlast2
end
let tstop = tlast + 12*tstage
* the range if both parts count right (the post script's figure)
let rmax = 2047 * tl
echo "WINDOW $&tstage $&tmargin $&rmax"
tran 20p $&tstop
set wr_singlescale
set wr_vecnames
wrdata coarse_range_bits.txt v(ck1) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(ck2) v(w0) v(w1) v(w2) v(w3) v(w4) v(w5) v(w6) v(w7) v(w8) v(w9) v(w10)
.endc
