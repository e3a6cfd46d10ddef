* tb_fine_dnl: the fine stage's code density ("High-precision time-interval measurement
* techniques and methods", sec. 4.5, eq. 10-11), k = 16 by design, at the DLL's lock.
* The line (16 vcdl_cells with 1..16 unit caps on their own bias slices, 16 fine_latches)
* hangs from the DLL's bias chain (dll_bias, the pump's reference mirror) with vctrl at the
* value the closed loop settled to in tb_dll_lock at this corner (mc: at tt). For each draw
* the deck measures every cell's delay d_n (START_RES to the crossing of the cell's output
* stages od_n and ob_n, which is what the latch compares); the latches' time offsets off_n come
* from tb_latch_bank (mc; all equal at the nominal corners).
* The thresholds r_n = d_n - off_n go to fine_dnl.tcl, a behavioural code-density loop fed
* only by these measured numbers: residues spread evenly over one coarse tau, the fine
* encoder's code (flow/lib/decode.tcl fine_code) for each, DNL_i = n_i/n_avg - 1, INL =
* running sum of DNL.
* k, measured: round(tau / tau_c), how many fine steps one coarse tau holds at the lock point
* (tau_c the mean over the draws). Also: tau_c (end points, what sets the wrap bin tau - (d_16 - d_1)), the residual
* |16 tau_c - tau| (the DLL's error as the line sees it), the delay's largest departure
* from the end-point line, and the supply current at rest (before any edge: the bias
* chain and pump references, the line's sixteen slices, leakage).
* Nominal corners: one draw, latch offsets all equal (mismatch off). mc: accu_runs draws
* (20 in the short form) of the line's mismatch at the nominal lock point, draw j paired
* with tb_latch_bank's draw j of the latches;
* the DLL's own mismatch is tb_dll_lock's mc draw.
* Read window of the bias and the current at rest, from the circuit: vb_lock is read 0.1 ns
* (margin) before START_RES's measured 50 % crossing (the edge kicks the bias slices), and
* i_line averaged over the settled span before that read: from 50 ps (margin) after the
* last instant the supply current lay more than 1 % from its value at the read. The
* operating point can hold a latch of the line at its metastable middle, which resolves
* during the first ns: at ff_m40 (sch) the current fell from 1.364 to 0.876 mA between 0.55
* and 0.8 ns, so the window used before (0.1..0.45 ns) read the unresolved state; where the
* current is flat from t = 0 (tt_27, ss_125, mc) the window is 0.05..0.915 ns and the
* figures are those of before. fine_dnl.tcl fails, naming the draw, when the read does not
* fall before the edge, the settled span before it is shorter than 50 ps, or the bias moved
* more than 1 mV or the current more than 1 % over the window (BIAS lines).
* needs: coarse_tau.tau dll_lock.vctrl_lock
* post: fine_dnl.tcl
* figures: k vb_lock vctrl_lock tauc_mean tauc_min tauc_max tauc_sigma cell_sigma lin_max_lsb residual_max_lsb i_line dnl_max inl_max ndraw
.include ../dll/dll_inc.spice
.param tsr=1n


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
* only the nodes the measurements read (the KLU solver is not used: it settles the line's
* latches into another operating point, whose supply current then moves for 1 ns)
.save v(sr) v(xf.vbf) i(vdd) v(xf.od1) v(xf.ob1) v(xf.od2) v(xf.ob2) v(xf.od3) v(xf.ob3) v(xf.od4) v(xf.ob4) v(xf.od5) v(xf.ob5) v(xf.od6) v(xf.ob6) v(xf.od7) v(xf.ob7) v(xf.od8) v(xf.ob8)
.save v(xf.od9) v(xf.ob9) v(xf.od10) v(xf.ob10) v(xf.od11) v(xf.ob11) v(xf.od12) v(xf.ob12) v(xf.od13) v(xf.ob13) v(xf.od14) v(xf.ob14) v(xf.od15) v(xf.ob15) v(xf.od16) v(xf.ob16)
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
let j = 0
let seed = 0
let vcl = $dll_lock_vctrl_lock
let vbl = 0
let iline = 0
* the bias read's margin before START_RES's edge and the current window's margin after the
* current settled and least length; the read's instant and what the read found
let tmargin = 0.1e-9
let tsmargin = 50e-12
let tminwin = 50e-12
let tbias = 0
let tset = 0
let tw0 = 0
let bias = vector(10) * 0
echo "MEAS tau_ref $&tau"
* ---- draws
if $accu_mc = 1
  alterparam MC_MM_SWITCH=1
end
while const.j < $ndraw
  let const.seed = $accu_seed + const.j
  * cell delays at the lock point
  setseed $&seed
  reset
  tran 5p 3n
  * the bias and the current at rest: read tmargin before START_RES's edge; the current
  * averaged from tsmargin after it last lay more than 1 % from its value at the read
  meas tran t0 when v(sr)=$&vh rise=1
  let const.tbias = t0 - const.tmargin
  meas tran vbm find v(xf.vbf) at=$&const.tbias
  meas tran iend find i(vdd) at=$&const.tbias
  let idev = abs(i(vdd) - iend) gt (0.01 * abs(iend))
  let tdev = time * idev * (time lt const.tbias)
  let const.tset = vecmax(tdev)
  let const.tw0 = const.tset + const.tsmargin
  * a window shorter than tminwin is reported (BIAS line), the meas kept valid
  if const.tw0 > const.tbias - const.tminwin
    let const.tw0 = const.tbias - const.tminwin
  end
  meas tran vbmin min v(xf.vbf) from=$&const.tw0 to=$&const.tbias
  meas tran vbmax max v(xf.vbf) from=$&const.tw0 to=$&const.tbias
  meas tran ibm avg i(vdd) from=$&const.tw0 to=$&const.tbias
  meas tran ibmin min i(vdd) from=$&const.tw0 to=$&const.tbias
  meas tran ibmax max i(vdd) from=$&const.tw0 to=$&const.tbias
  let const.vbl = vbm
  let const.iline = -ibm
  let const.bias[0] = t0
  let const.bias[1] = tset
  let const.bias[2] = tw0
  let const.bias[3] = tsmargin
  let const.bias[4] = tminwin
  let const.bias[5] = vbmin
  let const.bias[6] = vbmax
  let const.bias[7] = -ibm
  let const.bias[8] = -ibmax
  let const.bias[9] = -ibmin
  let n = 0
  foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    meas tran tc when v(xf.od$c)=v(xf.ob$c) rise=1
    let const.d[n] = tc - t0
    let n = n + 1
  end
  destroy all
  setplot const
  echo "DRAW $&j $&d"
  echo "LOCK $&j $&vcl $&vbl"
  echo "BIAS $&j $&tbias $&bias"
  let const.j = const.j + 1
end
echo "MEAS with_offsets $accu_mc"
echo "MEAS i_line $&iline"
.endc
