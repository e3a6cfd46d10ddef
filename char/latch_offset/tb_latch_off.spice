* tb_latch_off: time offset of the sampling latch (hand analysis sec. 2).
* Clock edge at 1 ns; a differential data edge (inp rising, inn falling, 100 ps full
* swing, like a VCDL cell's output and internal node) crosses at 1 ns + tx. For each
* mismatch draw a bisection on tx finds the crossing time at which the decision flips;
* its spread over the draws is the latch's time offset. Sizes s = 1, 2, 4.
* figures: sig_t_s1 sig_t_s2 sig_t_s4 mean_t_s1 mean_t_s2 mean_t_s4
.include sa_prim.spice
.param tx=0 sz=1
VDD vdd 0 {vdd}
VCK clk 0 PWL(0 0 1n 0 1.02n {vdd})
VDP inp 0 PWL(0 0 {1n+tx-50p} 0 {1n+tx+50p} {vdd})
VDN inn 0 PWL(0 {vdd} {1n+tx-50p} {vdd} {1n+tx+50p} 0)
X1 clk inp inn outp outn vdd 0 sa_prim s={sz}
.control
setplot const
let s1 = 0
let s2 = 0
foreach sz 1 2 4
  alterparam sz=$sz
  let s1 = 0
  let s2 = 0
  let r = 0
  while r < $accu_runs
    let seed = $accu_seed + r
    let lo = -100e-12
    let hi = 150e-12
    let it = 0
    while it < 12
      let txv = (lo + hi) / 2
      alterparam tx=$&txv
      setseed $&seed
      reset
      tran 4p 1.6n
      meas tran vo find v(outp) at=1.55n
      if vo > 0.9
        let lo = txv
      else
        let hi = txv
      end
      let it = it + 1
    end
    let tth = (lo + hi) / 2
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
