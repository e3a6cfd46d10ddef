* tb_dll_lock: the DLL from a cold start to lock.
* Cold start: init is high for the first 40 ns, holding vctrl at VSS (the bias slices at
* their floor, about 0.75 V: the slowest VCDL, which still fires) with the pump in coarse
* mode; then the DLL runs free (1.6 us short form, 6 us full). The path edges pa, pb are
* written out and dll_lock.tcl takes the phase error e = t(pb) - t(pa) at VDD/2 of every
* reference cycle: lock time, the settled offset and dither at the phase detector, and
* locked (1 when the loop met its lock criterion, t_lock finite): a DLL that does not lock
* fails the assertion on locked.
* vctrl_lock, the loop capacitor's mean over the last 0.4 us, is where tb_fine_dnl holds
* the fine line (its tau_c, residual and DNL at the DLL's lock). The line is not in this
* deck: it hangs from its own gate line prf (blocks/dll/dll_bias.spice).
* Read window, checked against the circuit: vctrl_lock and i_dll average over the last
* 0.4 us (WINDOW line); dll_lock.tcl fails, naming the lock and the window, when the loop
* locked (t_release + t_lock) later than 0.1 us (10 reference cycles, the margin for vctrl
* to settle onto its mean) before the window starts. A loop that never locks fails the
* assertion on locked instead.
* mc corner: one fixed-seed mismatch draw of the whole loop.
* needs: coarse_tau.tau
* post: dll_lock.tcl
* figures: t_lock pd_offset dither_lsb vctrl_lock i_dll locked
* assert: locked == 1
.include dll_inc.spice
VDD vdd 0 {vdd}
VINIT init 0 PWL(0 {vdd} 40n {vdd} 40.1n 0)
IB vdd ibias 10u
XD init ibias prf vbp vctrl vdd 0 dll
.option trtol=1
.save v(xd.pa) v(xd.pb) v(vctrl) i(vdd)
.control
let vh = $vdd_half
if $accu_full = 1
  let tstop = 6u
else
  let tstop = 1.6u
end
setseed $accu_seed
reset
tran 0.5n $&tstop
wrdata dll_edges.txt v(xd.pa) v(xd.pb)
* settled operating point: the last 0.4 us (the post script holds the lock before it)
let tw0 = tstop - 0.4u
let twm = 0.1u
echo "WINDOW $&tw0 $&tstop $&twm"
meas tran iavg avg i(vdd) from=$&tw0 to=$&tstop
meas tran vcl avg v(vctrl) from=$&tw0 to=$&tstop
let idll = -iavg
echo "MEAS i_dll $&idll"
echo "MEAS vctrl_lock $&vcl"
echo "MEAS tau_ref $coarse_tau_tau"
echo "MEAS t_release 40.1e-9"
echo "MEAS vdd_half_meas $vdd_half"
.endc
