* tb_dll_lock: the DLL from a cold start, and the fine line on its bias (issue 4).
* Cold start: init is high for the first 40 ns, holding vctrl at VSS (the bias slices at
* their floor, about 0.75 V: the slowest VCDL, which still fires) with the pump in coarse
* mode; then the DLL runs free (1.3 us short form, 6 us full). The path edges pa, pb are
* written out and dll_lock.tcl takes the phase error e = t(pb) - t(pa) at VDD/2 of every
* reference cycle.
* Near the end (t_fire) START_RES rises four times, 70 ns apart, on the fine line (16 cells
* on their slices, 16 latches, as in a conversion): d_n = START_RES at VDD/2 to the
* crossing of cell n's
* output and its node x (what its latch compares), n = 1..16 unit caps: the delay against
* the number of load caps (paper fig. 17) at the locked bias.
* mc corner: one fixed-seed mismatch draw of the whole loop and line (the 20-draw
* statistics of the lock point and the line are in tb_fine_dnl).
* needs: coarse_tau.tau
* post: dll_lock.tcl
* figures: t_lock pd_offset dither_lsb conv_err_lsb tauc lin_lsb residual_lsb vb_lock vctrl_lock i_dll
.include dll_inc.spice
.param tfire=1.294u
VDD vdd 0 {vdd}
VINIT init 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
IB vdd ibias 10u
XD init ibias prf vbp vctrl vdd 0 dll
VSR sr 0 PULSE(0 {vdd} {tfire} 30p 30p 30n 70n)
XF sr 0 prf vbp a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 vdd 0 fine_line
.option trtol=1
.save v(xd.pa) v(xd.pb) v(vctrl) v(xf.vbf) v(sr) i(vdd)
.save v(xf.o1) v(xf.x1) v(xf.o2) v(xf.x2) v(xf.o3) v(xf.x3) v(xf.o4) v(xf.x4)
.save v(xf.o5) v(xf.x5) v(xf.o6) v(xf.x6) v(xf.o7) v(xf.x7) v(xf.o8) v(xf.x8)
.save v(xf.o9) v(xf.x9) v(xf.o10) v(xf.x10) v(xf.o11) v(xf.x11) v(xf.o12) v(xf.x12)
.save v(xf.o13) v(xf.x13) v(xf.o14) v(xf.x14) v(xf.o15) v(xf.x15) v(xf.o16) v(xf.x16)
.control
let vh = $vdd_half
if $accu_full = 1
  let tf = 5.994u
else
  let tf = 1.294u
end
alterparam tfire=$&tf
setseed $accu_seed
reset
let tstop = tf + 216n
tran 0.5n $&tstop
wrdata dll_edges.txt v(xd.pa) v(xd.pb)
* settled operating point: the last 0.4 us before the fire
let tw0 = tf - 0.4u
let tw1 = tf - 1n
meas tran iavg avg i(vdd) from=$&tw0 to=$&tw1
meas tran vcl avg v(vctrl) from=$&tw0 to=$&tw1
meas tran vbl find v(xf.vbf) at=$&tw1
let idll = -iavg
echo "MEAS i_dll $&idll"
echo "MEAS vctrl_lock $&vcl"
echo "MEAS vb_lock $&vbl"
echo "MEAS tau_ref $coarse_tau_tau"
echo "MEAS t_release 40.1e-9"
echo "MEAS t_fire $&tf"
echo "MEAS vdd_half_meas $vdd_half"
* fine line delays at the locked bias
* (trig/targ: a difference is kept to 7 digits, an absolute time near 2 us only to 1 ps);
* four conversions 70 ns apart sample the loop's dither at four phases
foreach c 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let dx = v(xf.o$c) - v(xf.x$c)
  foreach k 1 2 3 4
    meas tran dn trig v(sr) val=$&vh rise=$k targ dx val=0 rise=$k
    echo "DCELL $c $k $&dn"
  end
end
.endc
