* vcdl_tauc_bench.spice: the body the VCDL tau_c benches share (tb_vcdl_pex: the C extraction,
* tb_vcdl_rc: the R+C extraction, each against the schematic cell in the same deck). The bench
* including it defines subckt vcdl_ext first (the extracted cell inside a wrapper: the
* schematic and extracted cells may carry the same subckt name, and ngspice scopes a nested
* .subckt to its parent). Fixed Vbias = 1.2 V. Each cell is driven by its own inv_x4 from one
* ideal falling edge (so its input rises: the starved edge) and carries 1 or 17 unit caps
* (nfet W=0.42 L=0.3 gates) on x; tau_c = (delay with 17 - delay with 1) / 16, delay from the
* cell's input to its output at VDD/2. Prints tauc_sch, tauc_ext, tauc_ratio (ext/sch),
* d1_sch, d1_ext as MEAS lines.
.include ../gates/gates.spice

.subckt vcdl_sch in out x vbias vdd vss
.include vcdl_cell.spice
X1 in out x vbias vdd vss vcdl_cell
.ends vcdl_sch

VDD vdd 0 {vdd}
VB  vb  0 1.2
VE  e   0 PWL(0 {vdd} 1n {vdd} 1.02n 0)

* schematic cells, 1 and 17 unit caps
XDS1  e is1  vdd 0 inv_x4
XS1   is1  os1  xs1  vb vdd 0 vcdl_sch
XKS1  0 xs1  0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
XDS17 e is17 vdd 0 inv_x4
XS17  is17 os17 xs17 vb vdd 0 vcdl_sch
XKS17 0 xs17 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=17
* extracted cells
XDP1  e ip1  vdd 0 inv_x4
XP1   ip1  op1  xp1  vb vdd 0 vcdl_ext
XKP1  0 xp1  0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
XDP17 e ip17 vdd 0 inv_x4
XP17  ip17 op17 xp17 vb vdd 0 vcdl_ext
XKP17 0 xp17 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=17

.control
tran 2p 5n
let vh = v(vdd)[0]/2
meas tran d1_sch  trig v(is1)  val=$&vh rise=1 targ v(os1)  val=$&vh rise=1
meas tran d17_sch trig v(is17) val=$&vh rise=1 targ v(os17) val=$&vh rise=1
meas tran d1_ext  trig v(ip1)  val=$&vh rise=1 targ v(op1)  val=$&vh rise=1
meas tran d17_ext trig v(ip17) val=$&vh rise=1 targ v(op17) val=$&vh rise=1
let tauc_sch = (d17_sch - d1_sch) / 16
let tauc_ext = (d17_ext - d1_ext) / 16
let tauc_ratio = tauc_ext / tauc_sch
echo "MEAS tauc_sch $&tauc_sch"
echo "MEAS tauc_ext $&tauc_ext"
echo "MEAS tauc_ratio $&tauc_ratio"
echo "MEAS d1_sch $&d1_sch"
echo "MEAS d1_ext $&d1_ext"
.endc
