* tb_vcdl_tune: the Vbias that locks 16*tau_c to the coarse tau, per corner, and the
* VCDL gain K = d(16*tau_c)/dVbias there (hand analysis sec. 2 and 4). Size s=4, the
* size picked by tb_vcdl_mm. Cells with 0 and 16 unit caps, nominal devices.
* Vbias moves by alter on its source (no reset: nothing is redrawn); the value goes in as
* the 6 digits it is reported with, as the parameter did before.
* needs: ring_tau.tau
* figures: vb_lock tauc_lock t0_lock kvcdl
.include vcdl_prim.spice
.param vb=1.0
VDD vdd 0 {vdd}
VB  vb  0 {vb}
VIN in  0 PWL(0 0 100p 0 130p {vdd})
X00 in o0  x0  vb vdd 0 vcdl_prim s=4
X16 in o16 x16 vb vdd 0 vcdl_prim s=4
XC16 0 x16 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=16
.control
set k = 16
setplot const
let target = $ring_tau_tau
let spanp = 0
let vbp = 0
let vbm = 0
let lo = 0.6
let hi = 1.8
let it = 0
while it < 16
  let vbv = (lo + hi) / 2
  alter vb dc = $&vbv
  tran 5p 4n
  meas tran d0 trig v(in) val=0.9 rise=1 targ v(o0) val=0.9 rise=1
  meas tran dk trig v(in) val=0.9 rise=1 targ v(o16) val=0.9 rise=1
  if dk - d0 > target
    let lo = vbv
  else
    let hi = vbv
  end
  let it = it + 1
end
* report in the plot of the last run (vectors of a tran plot vanish at the next run)
let tauc_lock = (dk - d0) / $k
echo "MEAS vb_lock $&vbv"
echo "MEAS tauc_lock $&tauc_lock"
echo "MEAS t0_lock $&d0"
* gain from +-10 mV around the lock point
let vbp = vbv + 0.01
let vbm = vbv - 0.01
alter vb dc = $&vbp
tran 5p 4n
meas tran d0p trig v(in) val=0.9 rise=1 targ v(o0) val=0.9 rise=1
meas tran dkp trig v(in) val=0.9 rise=1 targ v(o16) val=0.9 rise=1
let const.spanp = dkp - d0p
alter vb dc = $&vbm
tran 5p 4n
meas tran d0m trig v(in) val=0.9 rise=1 targ v(o0) val=0.9 rise=1
meas tran dkm trig v(in) val=0.9 rise=1 targ v(o16) val=0.9 rise=1
let spanm = dkm - d0m
let kvcdl = abs(spanp - spanm) / 0.02
echo "MEAS kvcdl $&kvcdl"
.endc
