* tb_mos_avt: Pelgrom coefficient A_VT of the kit's 1.8 V devices (hand analysis sec. 2).
* Diode-connected nfet and pfet at three gate areas, each fed 0.5 uA per square (W/L),
* moderate inversion; sigma of VGS over accu_runs*5 fixed-seed mismatch draws (tt_mm).
* A_VT = sigma(VGS) * sqrt(W*L), reported in V*m (1 mV*um = 1e-9 V*m), one per area
* (equal if Pelgrom holds).
* figures: avt_n_small avt_n_mid avt_n_large avt_p_small avt_p_mid avt_p_large
VDD vdd 0 {vdd}
IN1 0 gn1 0.5u
IN2 0 gn2 0.5u
IN3 0 gn3 0.5u
XN1 gn1 gn1 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.42
XN2 gn2 gn2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2
XN3 gn3 gn3 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8
IP1 gp1 0 0.5u
IP2 gp2 0 0.5u
IP3 gp3 0 0.5u
XP1 gp1 gp1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.42
XP2 gp2 gp2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2
XP3 gp3 gp3 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8
.control
setplot const
let n = 5 * $accu_runs
let s1 = vector(6)*0
let s2 = vector(6)*0
let r = 0
while r < n
  let seed = $accu_seed + r
  setseed $&seed
  reset
  op
  let v = vector(6)
  let v[0] = v(gn1)
  let v[1] = v(gn2)
  let v[2] = v(gn3)
  let v[3] = v(vdd) - v(gp1)
  let v[4] = v(vdd) - v(gp2)
  let v[5] = v(vdd) - v(gp3)
  let const.s1 = const.s1 + v
  let const.s2 = const.s2 + v*v
  let r = r + 1
end
let m = s1 / n
let sd = sqrt(s2 / n - m*m)
let a = vector(6)
let a[0] = sd[0] * 0.42e-6
let a[1] = sd[1] * 2e-6
let a[2] = sd[2] * 8e-6
let a[3] = sd[3] * 0.42e-6
let a[4] = sd[4] * 2e-6
let a[5] = sd[5] * 8e-6
let a0 = a[0]
let a1 = a[1]
let a2 = a[2]
let a3 = a[3]
let a4 = a[4]
let a5 = a[5]
echo "MEAS avt_n_small $&a0"
echo "MEAS avt_n_mid $&a1"
echo "MEAS avt_n_large $&a2"
echo "MEAS avt_p_small $&a3"
echo "MEAS avt_p_mid $&a4"
echo "MEAS avt_p_large $&a5"
.endc
