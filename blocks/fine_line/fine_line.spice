* fine_line: the fine stage (paper sec. 4, fig. 11), k = 16.
* START_RES drives 16 vcdl_cells in parallel; cell n carries n unit MOS-gate caps on its node
* x (nfet W=0.42 L=0.3, gate on x, channel to vss; one device of m=n, i.e. n units), so
* its delay is t0 + n*tau_c. STOP_RES clocks the 16 fine_latches; latch n reads whether
* cell n's edge came first. The latch compares two driven nodes after the cell's output o_n:
* ob_n = o_n inverted and od_n = ob_n inverted (inv_x4 each), so its crossing comes a
* constant half stage after ob_n's edge; the DLL's arbiter takes the same od edge of its
* cells (blocks/dll/dll_paths.spice), so it locks the spacing the latches see.
* Tried first: the latch on o_n and the cell's node x_n. Its clock kicked the starved,
* high-impedance x (the small-cap cells' crossings moved most): the latch thresholds came
* 5.6 ps apart for a 6.65 ps tau_c at tt, a line gain of 1.19. On o_n and ob_n the crossing
* carried half of ob_n's delay, which grows with o_n's slope (the cap count): 12 % more
* than the o_n spacing the DLL locked.
* The thermometer a1..a16 (a_n = 1 for the cells passed) gives
* the fine code A. Each cell brings its bias slice (vcdl_slice, blocks/dll/dll_bias.spice,
* hanging from the DLL's mirror gates pr and vbp); the sixteen slices share one node vbf,
* which averages their mismatch (one slice per cell gave each cell's delay a 3.4 ps sigma).
* The DLL (blocks/dll) locks 16*tau_c to one coarse tau with the same cell and slice at 1
* and 17 caps.
* Uses gates, vcdl_cell, fine_latch, vcdl_slice.
.subckt fine_line start_res stop_res pr vbp a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 vdd vss
* START_RES and STOP_RES buffers (x16 then x64, twice on each side). The START_RES edge
* must be fast at the cells' input switches: with an x16 driver the slow shared edge
* tripled the cells' delay mismatch (worst MC DNL 0.94 vs 0.46 LSB).
* Alignment: STOP_RES reaches the latch clocks through a reference cell (the same
* vcdl_cell on its own slice, CREF unit caps, a parked latch on it as every line cell has),
* so the latches are clocked t0 + CREF tau_c after STOP_RES as cell n fires t0 + n tau_c
* after START_RES: the cells' intrinsic delay t0 (about 30 tau_c, which moves with the
* corner) cancels, and latch n reads 1 when STOP_RES - START_RES exceeds (n - CREF) tau_c
* plus the buffers' and the latch's own difference. CREF = 14 puts latch 1's threshold at
* the residue block's zero (its STOP_RES - START_RES = r - 19.9 LSB at tt; measured on the
* line alone, latch 1 flipped at -47 ps with CREF = 1). Buffer pairs are loaded alike on both
* sides (an x16 input, then the 16 cells or the 16 latch clocks).
XBS1 start_res srb vdd vss inv_x16
XBS2 srb sra vdd vss inv_x64
XBS3 sra src vdd vss inv_x16
XBS4 src srbuf vdd vss inv_x64
XBT1 stop_res stb vdd vss inv_x16
XBT2 stb sta vdd vss inv_x64
XSR pr vbp vbr vdd vss vcdl_slice
XCR sta oref xref vbr vdd vss vcdl_cell
XKR vss xref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=14
XOBR oref obref vdd vss inv_x4
XODR obref odref vdd vss inv_x4
XLR vss odref obref qr qrb vdd vss fine_latch
XBT3 oref stc vdd vss inv_x16
XBT4 stc stbuf vdd vss inv_x64
XS01 pr vbp vbf vdd vss vcdl_slice
XC01 srbuf o1 x1 vbf vdd vss vcdl_cell
XK01 vss x1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
XOB01 o1 ob1 vdd vss inv_x4
XOD01 ob1 od1 vdd vss inv_x4
XL01 stbuf od1 ob1 a1 ab1 vdd vss fine_latch
XS02 pr vbp vbf vdd vss vcdl_slice
XC02 srbuf o2 x2 vbf vdd vss vcdl_cell
XK02 vss x2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=2
XOB02 o2 ob2 vdd vss inv_x4
XOD02 ob2 od2 vdd vss inv_x4
XL02 stbuf od2 ob2 a2 ab2 vdd vss fine_latch
XS03 pr vbp vbf vdd vss vcdl_slice
XC03 srbuf o3 x3 vbf vdd vss vcdl_cell
XK03 vss x3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=3
XOB03 o3 ob3 vdd vss inv_x4
XOD03 ob3 od3 vdd vss inv_x4
XL03 stbuf od3 ob3 a3 ab3 vdd vss fine_latch
XS04 pr vbp vbf vdd vss vcdl_slice
XC04 srbuf o4 x4 vbf vdd vss vcdl_cell
XK04 vss x4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=4
XOB04 o4 ob4 vdd vss inv_x4
XOD04 ob4 od4 vdd vss inv_x4
XL04 stbuf od4 ob4 a4 ab4 vdd vss fine_latch
XS05 pr vbp vbf vdd vss vcdl_slice
XC05 srbuf o5 x5 vbf vdd vss vcdl_cell
XK05 vss x5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=5
XOB05 o5 ob5 vdd vss inv_x4
XOD05 ob5 od5 vdd vss inv_x4
XL05 stbuf od5 ob5 a5 ab5 vdd vss fine_latch
XS06 pr vbp vbf vdd vss vcdl_slice
XC06 srbuf o6 x6 vbf vdd vss vcdl_cell
XK06 vss x6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=6
XOB06 o6 ob6 vdd vss inv_x4
XOD06 ob6 od6 vdd vss inv_x4
XL06 stbuf od6 ob6 a6 ab6 vdd vss fine_latch
XS07 pr vbp vbf vdd vss vcdl_slice
XC07 srbuf o7 x7 vbf vdd vss vcdl_cell
XK07 vss x7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=7
XOB07 o7 ob7 vdd vss inv_x4
XOD07 ob7 od7 vdd vss inv_x4
XL07 stbuf od7 ob7 a7 ab7 vdd vss fine_latch
XS08 pr vbp vbf vdd vss vcdl_slice
XC08 srbuf o8 x8 vbf vdd vss vcdl_cell
XK08 vss x8 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=8
XOB08 o8 ob8 vdd vss inv_x4
XOD08 ob8 od8 vdd vss inv_x4
XL08 stbuf od8 ob8 a8 ab8 vdd vss fine_latch
XS09 pr vbp vbf vdd vss vcdl_slice
XC09 srbuf o9 x9 vbf vdd vss vcdl_cell
XK09 vss x9 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=9
XOB09 o9 ob9 vdd vss inv_x4
XOD09 ob9 od9 vdd vss inv_x4
XL09 stbuf od9 ob9 a9 ab9 vdd vss fine_latch
XS10 pr vbp vbf vdd vss vcdl_slice
XC10 srbuf o10 x10 vbf vdd vss vcdl_cell
XK10 vss x10 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=10
XOB10 o10 ob10 vdd vss inv_x4
XOD10 ob10 od10 vdd vss inv_x4
XL10 stbuf od10 ob10 a10 ab10 vdd vss fine_latch
XS11 pr vbp vbf vdd vss vcdl_slice
XC11 srbuf o11 x11 vbf vdd vss vcdl_cell
XK11 vss x11 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=11
XOB11 o11 ob11 vdd vss inv_x4
XOD11 ob11 od11 vdd vss inv_x4
XL11 stbuf od11 ob11 a11 ab11 vdd vss fine_latch
XS12 pr vbp vbf vdd vss vcdl_slice
XC12 srbuf o12 x12 vbf vdd vss vcdl_cell
XK12 vss x12 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=12
XOB12 o12 ob12 vdd vss inv_x4
XOD12 ob12 od12 vdd vss inv_x4
XL12 stbuf od12 ob12 a12 ab12 vdd vss fine_latch
XS13 pr vbp vbf vdd vss vcdl_slice
XC13 srbuf o13 x13 vbf vdd vss vcdl_cell
XK13 vss x13 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=13
XOB13 o13 ob13 vdd vss inv_x4
XOD13 ob13 od13 vdd vss inv_x4
XL13 stbuf od13 ob13 a13 ab13 vdd vss fine_latch
XS14 pr vbp vbf vdd vss vcdl_slice
XC14 srbuf o14 x14 vbf vdd vss vcdl_cell
XK14 vss x14 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=14
XOB14 o14 ob14 vdd vss inv_x4
XOD14 ob14 od14 vdd vss inv_x4
XL14 stbuf od14 ob14 a14 ab14 vdd vss fine_latch
XS15 pr vbp vbf vdd vss vcdl_slice
XC15 srbuf o15 x15 vbf vdd vss vcdl_cell
XK15 vss x15 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=15
XOB15 o15 ob15 vdd vss inv_x4
XOD15 ob15 od15 vdd vss inv_x4
XL15 stbuf od15 ob15 a15 ab15 vdd vss fine_latch
XS16 pr vbp vbf vdd vss vcdl_slice
XC16 srbuf o16 x16 vbf vdd vss vcdl_cell
XK16 vss x16 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=16
XOB16 o16 ob16 vdd vss inv_x4
XOD16 ob16 od16 vdd vss inv_x4
XL16 stbuf od16 ob16 a16 ab16 vdd vss fine_latch
.ends fine_line
