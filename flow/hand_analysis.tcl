#!/usr/bin/env tclsh
# hand_analysis.tcl: the numbers of docs/hand_analysis.md, recomputed from the measured
# characterisation figures (build/meas) and the estimates stated here.
#   tclsh flow/hand_analysis.tcl            write build/report/hand_numbers.md
#   tclsh flow/hand_analysis.tcl -check     also compare with the table in docs/hand_analysis.md
#   tclsh flow/hand_analysis.tcl -write     rewrite that table (a design change, reviewed in git)
# Every value is tagged 'sim' (from a deck CI reruns) or 'est' (hand estimate, formula given).
source [file join [file dirname [info script]] lib common.tcl]
source [file join [file dirname [info script]] lib hand.tcl]

set ::num {}

# fig: one measured figure, or an error naming the bench to run
proc fig {bench corner name} {
    set p [::accu::meas_path $bench $corner]
    if {![file exists $p]} { error "hand analysis needs $bench at $corner: $p missing (run the bench)" }
    set d [::accu::read_meas $p]
    if {![dict exists $d $name]} { error "hand analysis needs $bench.$name at $corner" }
    return [dict get $d $name]
}

# put: record one number of the table: key, value, unit, kind (sim/est), what it is
proc put {key value unit kind what} {
    lappend ::num [list $key [format %.3g $value] $unit $kind $what]
    return $value
}

set k      [dict get $::accu::param k]
set bits   [dict get $::accu::param counter_bits]
set vs     [dict get $::accu::pick vcdl_s]
set ls     [dict get $::accu::pick latch_s]

# ---- 1. coarse tau over corners -------------------------------------------------
# the spec holds tau at 1.8 V (the requirements' table); the supply corners are reported beside it
set taus {}
foreach c $::accu::main_corners {
    set t [fig ring_tau $c tau]
    dict set taus $c $t
    put tau_$c [expr {$t*1e12}] ps sim "coarse tau, ring_tau @ $c"
}
set taus18 [::accu::at_vdd $taus 1.8]
set tau_tt  [fig ring_tau tt_27 tau]
set tau_max [::accu::slowest $taus18]
set tau_min [::accu::fastest $taus]
put tau_max_1v8 [expr {$tau_max*1e12}] ps sim "slowest 1.8 V corner's tau"
put tau_min_1v8 [expr {[::accu::fastest $taus18]*1e12}] ps sim "fastest 1.8 V corner's tau"
put tau_min [expr {$tau_min*1e12}] ps sim "fastest corner's tau, supply corners included"
put lsb_tt  [expr {$tau_tt/$k*1e12}] ps sim "fine LSB at tt = tau/k"
put lsb_max [expr {$tau_max/$k*1e12}] ps sim "fine LSB at the slowest 1.8 V corner"

# ---- 2. mismatch, k, DNL, INL -----------------------------------------------------
put avt_n [expr {[fig mos_avt mc avt_n_large]*1e9}] mV*um sim "nfet A_VT, 8/8 um device"
put avt_p [expr {[fig mos_avt mc avt_p_large]*1e9}] mV*um sim "pfet A_VT, 8/8 um device"
put avt_n_short [expr {[fig mos_avt mc avt_n_small]*1e9}] mV*um sim "nfet A_VT at 0.42/0.42 um (short-channel excess)"
set sig_l [fig latch_off mc sig_t_s$ls]
foreach s {1 2 4} {
    put latch_sig_s$s [expr {[fig latch_off mc sig_t_s$s]*1e12}] ps sim "latch time offset sigma, size s=$s"
}
# Pelgrom fit of the neighbour-difference sigma against bias-device area A = 2 s^2 um^2:
# sigma^2 = a^2/A + b^2 (least squares in 1/A)
set xs {}; set ys {}
foreach s {1 2 4} {
    set tauc [fig vcdl_mm mc tauc_s$s]
    set sd   [fig vcdl_mm mc sig_diff_s$s]
    set sbin [expr {sqrt($sd*$sd + 2*$sig_l*$sig_l)}]
    set dsys [fig vcdl_mm mc dnl_sys_s$s]
    set isys [fig vcdl_mm mc inl_sys_s$s]
    set sinl [expr {sqrt(pow([fig vcdl_mm mc sig_dk_s$s],2) + pow([fig vcdl_mm mc sig_d0_s$s],2) + 2*$sig_l*$sig_l)}]
    put sig_d0_s$s   [expr {[fig vcdl_mm mc sig_d0_s$s]*1e12}] ps sim "sigma of cell-0 delay, s=$s"
    put sig_dk_s$s   [expr {[fig vcdl_mm mc sig_dk_s$s]*1e12}] ps sim "sigma of cell-16 delay, s=$s"
    put sig_diff_s$s [expr {$sd*1e12}] ps sim "sigma of neighbour delay difference, s=$s"
    put dnl_sys_s$s  $dsys LSB sim "systematic DNL of the nominal line, s=$s"
    set d16 [put dnl3_k16_s$s [expr {$dsys + 3*$sbin/$tauc}] LSB est "3-sigma DNL, k=16: sys + 3*sqrt(sd^2+2 sl^2)/tau_c"]
    set d32 [put dnl3_k32_s$s [expr {$dsys + 3*$sbin/($tauc/2)}] LSB est "3-sigma DNL, k=32 (unit cap halved, same currents)"]
    set i16 [put inl3_k16_s$s [expr {$isys + 3*$sinl/$tauc}] LSB est "3-sigma INL, k=16: sys + 3*sqrt(s0^2+sk^2+2 sl^2)/tau_c"]
    set i32 [put inl3_k32_s$s [expr {$isys + 3*$sinl/($tauc/2)}] LSB est "3-sigma INL, k=32"]
    dict set ::est $s [list $d16 $d32 $i16 $i32 $tauc $dsys]
    lappend xs [expr {1.0/(2.0*$s*$s)}]
    lappend ys [expr {$sd*$sd}]
}
# least squares y = a2*x + b2
set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
set a2 [expr {($n*$sxy - $sx*$sy)/($n*$sxx - $sx*$sx)}]
set b2 [expr {($sy - $a2*$sx)/$n}]
put pelgrom_a [expr {sqrt(max($a2,0))*1e12}] ps*um sim "fit: sigma_diff = sqrt(a^2/A + b^2), a"
put pelgrom_b [expr {sqrt(max($b2,0))*1e12}] ps sim "fit: floor b (devices not scaled with s: pull-up, unit caps)"
# decision: k=32 only if both 3-sigma figures meet the limits with 20 % held back for
# layout parasitics, the DLL residual and the uncertainty of a 20-draw sigma
set guard 0.8
lassign [dict get $::est $vs] d16 d32 i16 i32 tauc dsys
set k_pick [expr {($d32 <= 0.8*$guard && $i32 <= 2.0*$guard) ? 32 : 16}]
put k_decided $k_pick - est "k the numbers allow at s=$vs (3-sigma DNL <= [format %.2f [expr {0.8*$guard}]], INL <= [format %.2f [expr {2*$guard}]])"
# what k=32 would take: sigma_diff needed, and the bias-device area that gives it
set sbin_need [expr {(0.8*$guard - $dsys)*($tauc/2)/3}]
set sd_need2  [expr {$sbin_need*$sbin_need - 2*$sig_l*$sig_l}]
put k32_sig_diff_needed [expr {sqrt(max($sd_need2,0))*1e12}] ps est "sigma_diff k=32 would need"
set sd_now [fig vcdl_mm mc sig_diff_s$vs]
put k32_area_factor [expr {$sd_now*$sd_now/max($sd_need2,1e-30)}] x est "whole-cell area factor over s=$vs k=32 would need (pure Pelgrom from s=$vs)"


# ---- 3. range ---------------------------------------------------------------------
set laps_needed [expr {1e-6/(16*$tau_min)}]
put laps_1us $laps_needed laps sim "laps in 1 us at the fastest corner"
put bits_min [expr {int(ceil(log($laps_needed)/log(2)))}] bits est "counter bits for 1 us"
put range_min [expr {pow(2,$bits)*16*$tau_min*1e6}] us est "range with $bits bits at the fastest corner"

# ---- 4. DLL lock and residual -----------------------------------------------------
dict with ::accu::dll {}
set kv [fig vcdl_tune tt_27 kvcdl]
foreach c $::accu::main_corners {
    put vb_lock_$c [fig vcdl_tune $c vb_lock] V sim "Vbias at lock, vcdl_tune @ $c"
}
put kvcdl [expr {$kv*1e12}] ps/V sim "VCDL gain d(16 tau_c)/dVbias at tt"
set g [expr {$kv*$i_cp/$c_loop}]
put loop_g $g 1/cycle est "loop gain per reference cycle K*Icp/C"
set t_slew [expr {$c_loop*[fig vcdl_tune ss_125 vb_lock]/$i_cp}]
put t_slew [expr {$t_slew*1e6}] us est "slew from Vbias=VSS to lock: C*Vb/Icp (UP held on)"
set lsb [expr {$tau_tt/$k}]
set cycles [expr {log($tau_tt/(0.1*$lsb))/$g}]
put t_settle [expr {$cycles/$f_ref*1e6}] us est "linear settling from one tau to 0.1 LSB: ln(10k)/g cycles"
put t_lock [expr {($t_slew + $cycles/$f_ref)*1e6}] us est "DLL lock estimate"
put residual_cp [expr {$t_on*$cp_mismatch/$lsb}] LSB est "static phase offset t_on*dI/I of the charge pump"
set ripple [expr {$kv*$i_cp*$t_on*$cp_mismatch/$c_loop}]
put ripple [expr {$ripple/$lsb}] LSB est "per-cycle Vbias ripple seen as delay"

# ---- 5. supply current while converting -------------------------------------------
set vdd 1.8
set i_rings {}
foreach c $::accu::ci_corners { dict set i_rings $c [fig ring_tau $c i_ring] }
set i_ring [::accu::worst_current $i_rings]
put i_ring [expr {$i_ring*1e3}] mA sim "ring + phase loads, worst of the CI corners"
set f_lap [expr {1.0/(16*$tau_min)}]
set i_cnt [expr {2*20e-15*$vdd*$f_lap}]
put i_counter [expr {$i_cnt*1e3}] mA est "ripple counter: 2 x 20 fF x V x f_lap (fastest)"
set i_dll [expr {(5*10e-15 + 60e-15 + 20e-15)*$vdd*$f_ref + 0.05*$i_cp}]
put i_dll [expr {$i_dll*1e3}] mA est "DLL: RO 5x10 fF, loaded cell 60 fF, replica 20 fF at f_ref, CP 5 % duty"
set q_line [expr {(17*36e-15 + 136*1.5e-15)*$vdd}]
put i_fine [expr {$q_line*1e6*1e3}] mA est "fine line + latches: charge per conversion at 1 MS/s"
set i_bias 50e-6
put i_static [expr {$i_bias*1e3}] mA est "bias and mirror current allowance"
put i_total [expr {($i_ring + $i_cnt + $i_dll + $q_line*1e6 + $i_bias)*1e3}] mA est "supply current while converting"

# ---- 6. area ----------------------------------------------------------------------
# block: count x active area per instance (um^2), hand estimate from device sizes
set blocks {
    ring_cell    9   100
    phase_flop   16  60
    counter_bit  11  70
    residue_sel  16  100
    vcdl_cell    17  90
    unit_caps    136 1.5
    fine_latch   16  40
    thermo_dec   1   500
    dll          1   1500
    conv_ctrl    1   300
}
set act 0
foreach {b n a} $blocks { set act [expr {$act + $n*$a}] }
put area_active [expr {$act}] um2 est "sum of device areas with their own wells and contacts"
put area_core [expr {$act*2.5*1e-6}] mm2 est "x2.5 routing and power-grid factor"

# ---- write the table --------------------------------------------------------------
set md "| key | value | unit | kind | what |\n|---|---|---|---|---|\n"
foreach r $::num { append md "| [join $r { | }] |\n" }
::accu::spit [file join $::accu::build report hand_numbers.md] $md
puts "hand analysis: [llength $::num] numbers -> build/report/hand_numbers.md"

# ---- rewrite the document's table (after a deliberate design change) ----------------
set docp [file join $::accu::root docs hand_analysis.md]
if {[lsearch $argv -write] >= 0} {
    set doc [::accu::slurp $docp]
    regsub {(<!-- numbers:begin -->\n).*?(<!-- numbers:end -->)} $doc "\\1[string map {\\ \\\\ & \\&} $md]\\2" doc
    ::accu::spit $docp $doc
    puts "hand analysis: table rewritten in docs/hand_analysis.md"
}

# ---- compare with the committed document -------------------------------------------
if {[lsearch $argv -check] >= 0} {
    if {[catch {::accu::doc_numbers [::accu::slurp $docp]} committed]} { ::accu::die $committed }
    set bad 0
    foreach r $::num {
        lassign $r key v
        if {![dict exists $committed $key]} { puts "DIFF $key: missing from the document"; incr bad; continue }
        set c [dict get $committed $key]
        if {![::accu::drift_ok $c $v]} { puts "DIFF $key: document $c, measured now $v"; incr bad }
    }
    dict for {key c} $committed {
        if {[lsearch -index 0 $::num $key] < 0} { puts "DIFF $key: in the document, no longer computed"; incr bad }
    }
    if {$k_pick != $k} { puts "DIFF k: the numbers allow k=$k_pick, flow/config.tcl builds k=$k"; incr bad }
    if {$bad} { puts "hand analysis: $bad numbers differ from docs/hand_analysis.md"; exit 1 }
    puts "hand analysis: document agrees with the measured numbers"
}
