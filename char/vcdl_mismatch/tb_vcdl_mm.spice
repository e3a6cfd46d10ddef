* tb_vcdl_mm: fine-cell delay mismatch at three sizes (hand analysis sec. 2).
* A k=16 line (cells with 0..16 unit caps) driven by one START_RES step. For each size s,
* Vbias is first tuned with mismatch off so that 16*tau_c equals the coarse tau at tt
* (ring_tau), then the line is rerun for accu_runs fixed-seed mismatch draws (tt_mm).
* Vbias moves by alter on its source during the tuning (one reset per size, none per step;
* the value goes in as the 6 digits it is reported with, as the parameter did before).
* Per size: tuned Vbias and tau_c, the nominal line's systematic DNL/INL, sigma of cell delay (cell 0 and cell 16), sigma of the
* delay difference between neighbouring cells, and the worst code-density DNL/INL of the
* line alone (end-point LSB per run; latch offsets are added in the hand analysis).
* needs: ring_tau.tau
* figures: dnl_sys_s1 inl_sys_s1 dnl_sys_s2 inl_sys_s2 dnl_sys_s4 inl_sys_s4
* figures: vb_s1 tauc_s1 sig_d0_s1 sig_dk_s1 sig_diff_s1 dnl_worst_s1 inl_worst_s1 vb_s2 tauc_s2 sig_d0_s2 sig_dk_s2 sig_diff_s2 dnl_worst_s2 inl_worst_s2 vb_s4 tauc_s4 sig_d0_s4 sig_dk_s4 sig_diff_s4 dnl_worst_s4 inl_worst_s4
.include vcdl_prim.spice
.param vb=1.0 sz=1
VDD vdd 0 {vdd}
VB  vb  0 {vb}
VIN in  0 PWL(0 0 100p 0 130p {vdd})
X00 in o0 x0 vb vdd 0 vcdl_prim s={sz}
X01 in o1 x1 vb vdd 0 vcdl_prim s={sz}
XC01 0 x1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
X02 in o2 x2 vb vdd 0 vcdl_prim s={sz}
XC02 0 x2 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=2
X03 in o3 x3 vb vdd 0 vcdl_prim s={sz}
XC03 0 x3 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=3
X04 in o4 x4 vb vdd 0 vcdl_prim s={sz}
XC04 0 x4 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=4
X05 in o5 x5 vb vdd 0 vcdl_prim s={sz}
XC05 0 x5 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=5
X06 in o6 x6 vb vdd 0 vcdl_prim s={sz}
XC06 0 x6 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=6
X07 in o7 x7 vb vdd 0 vcdl_prim s={sz}
XC07 0 x7 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=7
X08 in o8 x8 vb vdd 0 vcdl_prim s={sz}
XC08 0 x8 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=8
X09 in o9 x9 vb vdd 0 vcdl_prim s={sz}
XC09 0 x9 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=9
X10 in o10 x10 vb vdd 0 vcdl_prim s={sz}
XC10 0 x10 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=10
X11 in o11 x11 vb vdd 0 vcdl_prim s={sz}
XC11 0 x11 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=11
X12 in o12 x12 vb vdd 0 vcdl_prim s={sz}
XC12 0 x12 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=12
X13 in o13 x13 vb vdd 0 vcdl_prim s={sz}
XC13 0 x13 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=13
X14 in o14 x14 vb vdd 0 vcdl_prim s={sz}
XC14 0 x14 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=14
X15 in o15 x15 vb vdd 0 vcdl_prim s={sz}
XC15 0 x15 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=15
X16 in o16 x16 vb vdd 0 vcdl_prim s={sz}
XC16 0 x16 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=16
.control
set k = 16
let tauc_target = $ring_tau_tau / $k
let vh = 0.9
foreach sz 1 2 4
  alterparam sz=$sz
  * -- tune Vbias by bisection, mismatch off
  alterparam MC_MM_SWITCH=0
  reset
  setplot const
  let lo = 0.75
  let hi = 1.8
  let it = 0
  while it < 14
    let vbv = (lo + hi) / 2
    alter vb dc = $&vbv
    tran 5p 2.5n
    meas tran d0 trig v(in) val=0.9 rise=1 targ v(o0) val=0.9 rise=1
    meas tran dk trig v(in) val=0.9 rise=1 targ v(o16) val=0.9 rise=1
    if (dk - d0) / $k > tauc_target
      let lo = vbv
    else
      let hi = vbv
    end
    let it = it + 1
  end
  * -- the nominal line at the tuned Vbias: its systematic (mismatch-free) DNL and INL
  * (the parameter too: the mismatch draws' resets re-parse VB from it)
  alter vb dc = $&vbv
  alterparam vb=$&vbv
  tran 5p 2.5n
  let d = vector(17)
  let i = 0
  foreach o o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16
    meas tran di trig v(in) val=0.9 rise=1 targ v($o) val=0.9 rise=1
    let d[i] = di
    let i = i + 1
  end
  let lsb = (d[16] - d[0]) / $k
  let dnls = 0
  let inls = 0
  let i = 0
  while i < $k
    let dnl = abs((d[i+1] - d[i]) / lsb - 1)
    let inl = abs((d[i+1] - d[0]) / lsb - (i + 1))
    if dnl > dnls
      let dnls = dnl
    end
    if inl > inls
      let inls = inl
    end
    let i = i + 1
  end
  echo "MEAS vb_s$sz $&vbv"
  echo "MEAS tauc_s$sz $&lsb"
  echo "MEAS dnl_sys_s$sz $&dnls"
  echo "MEAS inl_sys_s$sz $&inls"
  * -- mismatch runs (accumulators live in the const plot, seen from every tran plot)
  alterparam MC_MM_SWITCH=1
  setplot const
  let nr = $accu_runs
  let d = vector(17)
  let s1 = vector(17)*0
  let s2 = vector(17)*0
  let q1 = vector($k)*0
  let q2 = vector($k)*0
  let dnlw = 0
  let inlw = 0
  let r = 0
  while r < nr
    let seed = $accu_seed + r
    setseed $&seed
    reset
    tran 5p 2.5n
    let i = 0
    foreach o o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16
      meas tran di trig v(in) val=0.9 rise=1 targ v($o) val=0.9 rise=1
      let d[i] = di
      let i = i + 1
    end
    let s1 = s1 + d
    let s2 = s2 + d*d
    let lsb = (d[16] - d[0]) / $k
    let i = 0
    while i < $k
      let df = d[i+1] - d[i]
      let q1[i] = q1[i] + df
      let q2[i] = q2[i] + df*df
      let dnl = abs(df / lsb - 1)
      let inl = abs((d[i+1] - d[0]) / lsb - (i + 1))
      if dnl > dnlw
        let dnlw = dnl
      end
      if inl > inlw
        let inlw = inl
      end
      let i = i + 1
    end
    let r = r + 1
  end
  let m = s1 / nr
  let sd = sqrt(s2 / nr - m*m)
  let sd0 = sd[0]
  let sdk = sd[16]
  let qm = q1 / nr
  let sdiff = sqrt(mean(q2 / nr - qm*qm))
  echo "MEAS sig_d0_s$sz $&sd0"
  echo "MEAS sig_dk_s$sz $&sdk"
  echo "MEAS sig_diff_s$sz $&sdiff"
  echo "MEAS dnl_worst_s$sz $&dnlw"
  echo "MEAS inl_worst_s$sz $&inlw"
end
.endc
