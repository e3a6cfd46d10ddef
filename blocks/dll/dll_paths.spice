* dll_paths: the DLL's two delay paths (paper figs. 12-13), from one reference edge clk.
* The tau reference is a replica of the coarse ring itself (blocks/coarse/coarse_ring:
* converter, 8 ring cells, phase flops parked with STOP low, phase buffers): each rising
* clk launches it with a START pulse of about 0.75 ns, as a conversion does, and the first
* lap's phases 3 and 4 are taken one tau apart (1 ps above the running ring's mean tau at
* tt, ss/125 C and ff/-40 C; the ring's first lap matches its steady laps within 0.07 LSB,
* the coarse stage's first-lap row). A single-edge chain of ring
* cells was tried first: its delay depends on which half rises (122 vs 129.5 ps at
* ss/125 C, against the ring's 126.2), which no bang-bang loop can average away.
*   a: phase 4 -> SR latch -> buffers -> VCDL cell with 1 unit cap    4 tau + t0 + tau_c
*   b: phase 3 -> SR latch -> buffers -> VCDL cell with 17 unit caps  3 tau + t0 + 17 tau_c
* pa and pb meet when 16 tau_c = tau. The latches (set by the phase buffer's falling
* output, cleared while clk is low) hold the VCDL inputs high after the replica stops.
* Each VCDL cell has its own bias slice (vcdl_slice, from the mirror gates pr and vbp):
* the 17-cap cell fires one tau before the 1-cap one, and on a shared node its kick would
* dip the other's bias (tried: the loop dithered by 0.5 LSB and missed lock at ss/125 C).
* Each cell carries a parked fine latch, as every cell of the line does, and is driven by
* an inv_x4 (the line's x64 driver over 16 cells).
* Uses gates, ring_cell, start_conv, phase_flop, coarse_ring, vcdl_cell, fine_latch,
* dll_cp (dll_dly), dll_bias (vcdl_slice).
.subckt dll_paths clk pr vbp pa pb vdd vss
* START pulse: clk and not(clk delayed by one dll_dly stage)
XPD1 clk ckd vdd vss dll_dly
XPD2 clk ckd stn vdd vss nand2
XPD3 stn st vdd vss inv
* the replica ring (its own START converter, counter-clock loads on pb0/pb8 as in coarse)
XRR st vss r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 stopb stopc rst vdd vdd vss coarse_ring
XS3 stopb stopd vdd vss inv
XGA pb0 stopd ga vdd vss nor2
XGB pb8 stopd gb vdd vss nor2
* path latches: set while the phase is high (its buffer output low), cleared while clk is low
XLA1 pb4 lan la vdd vss nand2
XLA2 la  clk lan vdd vss nand2
XLB1 pb3 lbn lb vdd vss nand2
XLB2 lb  clk lbn vdd vss nand2
* path buffers (identical), then the two VCDL cells on their own bias slices
XBA1 la  ba  vdd vss inv
XBA2 ba  ina vdd vss inv_x4
XBB1 lb  bb  vdd vss inv
XBB2 bb  inb vdd vss inv_x4
XSA pr vbp vba vdd vss vcdl_slice
XSB pr vbp vbb vdd vss vcdl_slice
XCA ina oca xa vba vdd vss vcdl_cell
XKA vss xa vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=1
XCB inb ocb xb vbb vdd vss vcdl_cell
XKB vss xb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 m=17
* the line's two output stages (inv_x4 each) after each cell; pa/pb are their second (od) edges,
* which the line's latches see (blocks/fine_line/fine_line.spice)
XOBA oca oba vdd vss inv_x4
XODA oba pa vdd vss inv_x4
XOBB ocb obb vdd vss inv_x4
XODB obb pb vdd vss inv_x4
* a fine latch on each cell's ob/od, parked in precharge (clock low) as the line's latches
* are until STOP_RES: every node carries exactly the line's load (plain gate
* loads with the channel at VSS gave the DLL's cells a 20 % smaller tau_c step)
XLA vss pa oba qa qab vdd vss fine_latch
XLB vss pb obb qb qbb vdd vss fine_latch
.ends dll_paths
