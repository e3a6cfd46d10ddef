* fine_line: the fine stage (paper sec. 4, fig. 11), k = 16.
* START_RES drives 16 vcdl_cells in parallel; cell n carries n unit MOS-gate caps on its node
* x (nfet W=0.42 L=0.3, gate on x, channel to vss; one device of m=n, i.e. n units), so
* its delay is t0 + n*tau_c. STOP_RES clocks the 16 fine_latches; latch n reads whether
* cell n's edge came first. The thermometer a1..a16 (a_n = 1 for the cells passed) gives
* the fine code A. Each cell brings its bias slice (vcdl_slice, blocks/dll/dll_bias.spice,
* hanging from the DLL's mirror gates pr and vbp); the sixteen slices share one node vbf,
* which averages their mismatch (one slice per cell gave each cell's delay a 3.4 ps sigma).
* The DLL (blocks/dll) locks 16*tau_c to one coarse tau with the same cell and slice at 1
* and 17 caps.
* Uses gates, vcdl_cell, fine_latch, vcdl_slice.
.subckt fine_line start_res stop_res pr vbp a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 vdd vss
* START_RES and STOP_RES buffers (x16 then x64), equal for both so their delays cancel.
* The START_RES edge must be fast at the cells' input switches: with an x16 driver the
* slow shared edge tripled the cells' delay mismatch (worst MC DNL 0.94 vs 0.46 LSB).
XBS1 start_res srb vdd vss inv_x16
XBS2 srb srbuf vdd vss inv_x64
XBT1 stop_res stb vdd vss inv_x16
XBT2 stb stbuf vdd vss inv_x64
XS01 pr vbp vbf vdd vss vcdl_slice
XC01 srbuf o1 x1 vbf vdd vss vcdl_cell
XK01 vss x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
XL01 stbuf o1 x1 a1 ab1 vdd vss fine_latch
XS02 pr vbp vbf vdd vss vcdl_slice
XC02 srbuf o2 x2 vbf vdd vss vcdl_cell
XK02 vss x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=2
XL02 stbuf o2 x2 a2 ab2 vdd vss fine_latch
XS03 pr vbp vbf vdd vss vcdl_slice
XC03 srbuf o3 x3 vbf vdd vss vcdl_cell
XK03 vss x3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=3
XL03 stbuf o3 x3 a3 ab3 vdd vss fine_latch
XS04 pr vbp vbf vdd vss vcdl_slice
XC04 srbuf o4 x4 vbf vdd vss vcdl_cell
XK04 vss x4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=4
XL04 stbuf o4 x4 a4 ab4 vdd vss fine_latch
XS05 pr vbp vbf vdd vss vcdl_slice
XC05 srbuf o5 x5 vbf vdd vss vcdl_cell
XK05 vss x5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=5
XL05 stbuf o5 x5 a5 ab5 vdd vss fine_latch
XS06 pr vbp vbf vdd vss vcdl_slice
XC06 srbuf o6 x6 vbf vdd vss vcdl_cell
XK06 vss x6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=6
XL06 stbuf o6 x6 a6 ab6 vdd vss fine_latch
XS07 pr vbp vbf vdd vss vcdl_slice
XC07 srbuf o7 x7 vbf vdd vss vcdl_cell
XK07 vss x7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=7
XL07 stbuf o7 x7 a7 ab7 vdd vss fine_latch
XS08 pr vbp vbf vdd vss vcdl_slice
XC08 srbuf o8 x8 vbf vdd vss vcdl_cell
XK08 vss x8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=8
XL08 stbuf o8 x8 a8 ab8 vdd vss fine_latch
XS09 pr vbp vbf vdd vss vcdl_slice
XC09 srbuf o9 x9 vbf vdd vss vcdl_cell
XK09 vss x9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=9
XL09 stbuf o9 x9 a9 ab9 vdd vss fine_latch
XS10 pr vbp vbf vdd vss vcdl_slice
XC10 srbuf o10 x10 vbf vdd vss vcdl_cell
XK10 vss x10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=10
XL10 stbuf o10 x10 a10 ab10 vdd vss fine_latch
XS11 pr vbp vbf vdd vss vcdl_slice
XC11 srbuf o11 x11 vbf vdd vss vcdl_cell
XK11 vss x11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=11
XL11 stbuf o11 x11 a11 ab11 vdd vss fine_latch
XS12 pr vbp vbf vdd vss vcdl_slice
XC12 srbuf o12 x12 vbf vdd vss vcdl_cell
XK12 vss x12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=12
XL12 stbuf o12 x12 a12 ab12 vdd vss fine_latch
XS13 pr vbp vbf vdd vss vcdl_slice
XC13 srbuf o13 x13 vbf vdd vss vcdl_cell
XK13 vss x13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=13
XL13 stbuf o13 x13 a13 ab13 vdd vss fine_latch
XS14 pr vbp vbf vdd vss vcdl_slice
XC14 srbuf o14 x14 vbf vdd vss vcdl_cell
XK14 vss x14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=14
XL14 stbuf o14 x14 a14 ab14 vdd vss fine_latch
XS15 pr vbp vbf vdd vss vcdl_slice
XC15 srbuf o15 x15 vbf vdd vss vcdl_cell
XK15 vss x15 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=15
XL15 stbuf o15 x15 a15 ab15 vdd vss fine_latch
XS16 pr vbp vbf vdd vss vcdl_slice
XC16 srbuf o16 x16 vbf vdd vss vcdl_cell
XK16 vss x16 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=16
XL16 stbuf o16 x16 a16 ab16 vdd vss fine_latch
.ends fine_line
