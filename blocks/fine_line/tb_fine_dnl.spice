* tb_fine_dnl: the fine stage's code density (review eq. 10-11), k = 16, at the DLL's lock.
* The line (16 vcdl_cells with 1..16 unit caps on their own bias slices, 16 fine_latches)
* hangs from the DLL's bias chain (dll_bias, the pump's reference mirror) with vctrl at the
* value the closed loop settled to in tb_dll_lock at this corner (mc: at tt). For each draw
* the deck measures every cell's delay d_n (START_RES to the crossing of the cell's output
* and its node x, which is what the latch compares) and every latch's time offset off_n (a
* separate bank of 16 latches fed by ideal crossing edges, one bisection each).
* The thresholds r_n = d_n - off_n go to fine_dnl.tcl, a behavioural code-density loop fed
* only by these measured numbers: residues spread evenly over one coarse tau, the fine
* encoder's code (flow/lib/decode.tcl fine_code) for each, DNL_i = n_i/n_avg - 1, INL =
* running sum of DNL.
* Nominal corners: one draw, latch offsets all equal (mismatch off). mc: accu_runs draws
* (20 in the short form) of the line's and the latches' mismatch at the nominal lock point;
* the DLL's own mismatch is tb_dll_lock's mc draw.
* needs: coarse_tau.tau dll_lock.vctrl_lock
* post: fine_dnl.tcl
* figures: k vb_lock vctrl_lock tauc_mean tauc_min tauc_max tauc_sigma cell_sigma residual_max_lsb dnl_max inl_max
.include ../dll/dll_inc.spice
.param tsr=1n tck=1n


VDD vdd 0 {vdd}
* the DLL's bias chain at its locked vctrl; the pump is parked (init high, no decisions)
* and only lends its reference mirror vbp
IB vdd ibias 10u
VC vctrl 0 {dll_lock_vctrl_lock}
XCP 0 0 0 vdd ibias vbp vctrl vdd 0 dll_cp
XB vctrl pr prf vdd 0 dll_bias
VSR sr 0 PWL(0 0 {tsr} 0 {tsr+30p} {vdd})
VST st 0 0
XF sr st prf vbp a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 vdd 0 fine_line
* latch offset bank: clock at tck (1 ns when it is measured), data crossing at tck + tx_n;
* each part is parked (its edges after the run) while the other one is simulated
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
let tau = $coarse_tau_tau
if $accu_mc = 1
  if $accu_full = 1
    set ndraw = $accu_runs
  else
    set ndraw = 20
  end
else
  set ndraw = 1
end
let d = vector(16)
let off = vector(16)
let lo = vector(16)
let hi = vector(16)
let j = 0
let seed = 0
let c0 = 0
let clo = 0
let chi = 0
let txv = 0
let it = 0
let vcl = $dll_lock_vctrl_lock
let vbl = 0
alterparam MC_MM_SWITCH=0
alterparam tck=10n
* the latches' common decision instant (mismatch off), the centre of every later bisection
let c0 = 0
if $accu_mc = 1
  alterparam tsr=10n
  alterparam tck=1n
  let clo = -100e-12
  let chi = 250e-12
  let it = 0
  while it < 12
    let txv = (clo + chi) / 2
    alterparam tx1=$&txv
    reset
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
  alterparam tsr=1n
  alterparam tck=10n
end
echo "MEAS tau_ref $&tau"
* ---- draws
if $accu_mc = 1
  alterparam MC_MM_SWITCH=1
end
while const.j < $ndraw
  let const.seed = $accu_seed + const.j
  alterparam tsr=1n
  alterparam tck=10n
  * cell delays at the lock point
  setseed $&seed
  reset
  tran 5p 3n
  meas tran vbm find v(xf.vbf) at=0.9n
  let const.vbl = vbm
  meas tran t0 when v(sr)=$&vh rise=1
  let n = 0
  foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran tc when v(xf.o$c)=v(xf.x$c) rise=1
    let const.d[n] = tc - t0
    let n = n + 1
  end
  destroy all
  * latch offsets: 16 bisections side by side (nominal: all equal, taken as 0)
  let const.off = vector(16) * 0
  if $accu_mc = 1
    alterparam tsr=10n
    alterparam tck=1n
    let const.lo = vector(16) * 0 + const.c0 - 3e-12
    let const.hi = vector(16) * 0 + const.c0 + 3e-12
    let it = 0
    while it < 7
      let n = 0
      foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
        let txv = (const.lo[n] + const.hi[n]) / 2
        alterparam tx$c=$&txv
        let n = n + 1
      end
      setseed $&seed
      reset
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
      let it = it + 1
      destroy all
    end
    let const.off = (const.lo + const.hi) / 2
    let const.off = const.off - mean(const.off)
    alterparam tsr=1n
    alterparam tck=10n
  end
  setplot const
  echo "DRAW $&j $&d $&off"
  echo "LOCK $&j $&vcl $&vbl"
  let const.j = const.j + 1
end
echo "MEAS k 16"
.endc
