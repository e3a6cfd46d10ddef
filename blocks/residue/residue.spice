* residue: the residue transfer of accu-tick (paper sec. 3, fig. 8). It turns the part of
* the interval the coarse stage left unquantised, r = (flops' decision instant) - (rise of
* the last phase N before it), into an edge pair START_RES -> STOP_RES for the fine line.
*   delay   each phase buffer pb_N (falls when phase N rises) runs through a delay line of
*           five slow inverters (res_path): dph_N rises D after phase N. STOP runs through
*           an identical buffer and line. D is longer than the flops need to decide and the
*           select to settle, so the edge of phase N that came before STOP arrives delayed
*           after its select is on.
*   select  sel_N = (Q_N xor Q_N+1) and Q_N-1 and ARM (res_sel): the rising boundary of the
*           thermometer (the falling boundary N+8 also has Q_N xor Q_N+1, but Q_N+7 = 0
*           there). The complements come free from the flops (Q_i+8 = /Q_i). ARM (a tap of
*           the flops' clock, three stages later) keeps every select off until the flops have
*           decided: they still hold the last conversion's bits before STOP.
*   pass    g_N = nand(sel_N, dph_N) falls at the delayed edge of the selected phase; a tree
*           of symmetric gates (nand2s, nor2s, four levels) passes the first (only) one and a
*           NAND latch holds it: START_RES. STOP's path goes through the same gate, a replica
*           tree (the other inputs tied at their idle level) and the same latch: STOP_RES.
*   STOP_RES - START_RES = r + a constant (the STOP buffer's input edge against a ring
*   phase's, and the flops' clock tree), which the fine line's alignment absorbs.
* The wrap (phase 15 -> 0) is just the modulo-16 wiring: sel_15 reads Q_15, Q_0, Q_14.
* Load equality: every pb_N carries the same counter gate nor2(pb_N, stopd) in coarse (only
* pb0's and pb8's clock the counters), so all 16 paths start from the same edge.
* rst (= /START, from the START converter) clears both latches at rest.
* Uses blocks/gates/gates.spice.

* res_path: one delay line: pb (falling edge) -> five inv_d -> dph (rising) -> g = nand(sel, dph).
* The line holds both edges of a phase at once (D > 8 tau): each stage must settle well
* within 8 tau, or an edge's delay depends on how long ago the last one passed (three
* stages of L=0.8 were 32 ps slower for a phase's first edge after launch than in the
* running ring; five of L=0.55 settle, < 1 ps).
.subckt res_path pb sel g vdd vss
XD1 pb d1 vdd vss inv_d
XD2 d1 d2 vdd vss inv_d
XD3 d2 d3 vdd vss inv_d
XD4 d3 d4 vdd vss inv_d
XD5 d4 dph vdd vss inv_d
XG  dph sel g vdd vss nand2
.ends res_path

* res_qlat: one phase bit held at ARM: transparent while armb is high, closed when ARM
* rises; the select and the readout both take the held bit, so a flop that settles late
* (a decision near a phase edge) cannot change the phase after its residue was chosen
.subckt res_qlat q armb arm ql vdd vss
XT1 q m armb arm vdd vss tgate
XI1 m mb vdd vss inv
XI2 mb mk vdd vss inv
XT2 mk m arm armb vdd vss tgate
XO1 mb ql vdd vss inv_x4
.ends res_qlat

* res_sel: sel = (qn xor qn1) and qm1 and arm, from qn, qn1, their complements, /qm1, /arm
.subckt res_sel qn qn1 qnb qn1b qm1b armb sel vdd vss
XX qn qn1b qnb qn1 xn vdd vss aoi22
XS xn qm1b armb sel vdd vss nor3
.ends res_sel

* res_tree: 16 active-low inputs -> first arrival (falls when any input falls)
.subckt res_tree g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 fa vdd vss
XT1_0 g0 g1 h0 vdd vss nand2s
XT1_1 g2 g3 h1 vdd vss nand2s
XT1_2 g4 g5 h2 vdd vss nand2s
XT1_3 g6 g7 h3 vdd vss nand2s
XT1_4 g8 g9 h4 vdd vss nand2s
XT1_5 g10 g11 h5 vdd vss nand2s
XT1_6 g12 g13 h6 vdd vss nand2s
XT1_7 g14 g15 h7 vdd vss nand2s
XT2_0 h0 h1 j0 vdd vss nor2s
XT2_1 h2 h3 j1 vdd vss nor2s
XT2_2 h4 h5 j2 vdd vss nor2s
XT2_3 h6 h7 j3 vdd vss nor2s
XT3_0 j0 j1 k0 vdd vss nand2s
XT3_1 j2 j3 k1 vdd vss nand2s
XT4 k0 k1 fa vdd vss nor2s
.ends res_tree

* res_rtree: the STOP path's replica of one branch of res_tree (other inputs idle)
.subckt res_rtree g fa vdd vss
XT1 g vdd h vdd vss nand2s
XT2 h vss j vdd vss nor2s
XT3 j vdd k vdd vss nand2s
XT4 k vss fa vdd vss nor2s
.ends res_rtree

* res_latch: first-arrival NAND latch (set by fa falling, cleared while rstb is low) and
* the output buffer (inv, inv_x4) that drives the fine line's x16 input stage
.subckt res_latch fa rstb out vdd vss
XL1 fa qb q vdd vss nand2
XL2 q rstb qb vdd vss nand2
XB1 q qn vdd vss inv
XB2 qn out vdd vss inv_x4
.ends res_latch

.subckt residue pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 stopc rst start_res stop_res qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 vdd vss
* ARM: five stages after the flops' clock (three inv_d, inv, inv_x4: armb drives 16
* selects), about halfway between the bits' settling and the earliest delayed edge
XA1 stopc a1 vdd vss inv_d
XA2 a1 a2 vdd vss inv_d
XA3 a2 a3 vdd vss inv_d
XA4 a3 a4 vdd vss inv
XA5 a4 armb vdd vss inv_x4
XA6 armb arm vdd vss inv
* rstb releases the latches while START is high
XR1 rst rstb vdd vss inv
* phase bits held at ARM (res_qlat; buffered x4: each bit feeds five select gates and the
* readout)
XQL0 q0 armb arm qd0 vdd vss res_qlat
XQL1 q1 armb arm qd1 vdd vss res_qlat
XQL2 q2 armb arm qd2 vdd vss res_qlat
XQL3 q3 armb arm qd3 vdd vss res_qlat
XQL4 q4 armb arm qd4 vdd vss res_qlat
XQL5 q5 armb arm qd5 vdd vss res_qlat
XQL6 q6 armb arm qd6 vdd vss res_qlat
XQL7 q7 armb arm qd7 vdd vss res_qlat
XQL8 q8 armb arm qd8 vdd vss res_qlat
XQL9 q9 armb arm qd9 vdd vss res_qlat
XQL10 q10 armb arm qd10 vdd vss res_qlat
XQL11 q11 armb arm qd11 vdd vss res_qlat
XQL12 q12 armb arm qd12 vdd vss res_qlat
XQL13 q13 armb arm qd13 vdd vss res_qlat
XQL14 q14 armb arm qd14 vdd vss res_qlat
XQL15 q15 armb arm qd15 vdd vss res_qlat
* selects: sel_N from Q_N, Q_N+1, /Q_N = Q_N+8, /Q_N+1 = Q_N+9, /Q_N-1 = Q_N+7
XSEL0 qd0 qd1 qd8 qd9 qd7 armb sel0 vdd vss res_sel
XSEL1 qd1 qd2 qd9 qd10 qd8 armb sel1 vdd vss res_sel
XSEL2 qd2 qd3 qd10 qd11 qd9 armb sel2 vdd vss res_sel
XSEL3 qd3 qd4 qd11 qd12 qd10 armb sel3 vdd vss res_sel
XSEL4 qd4 qd5 qd12 qd13 qd11 armb sel4 vdd vss res_sel
XSEL5 qd5 qd6 qd13 qd14 qd12 armb sel5 vdd vss res_sel
XSEL6 qd6 qd7 qd14 qd15 qd13 armb sel6 vdd vss res_sel
XSEL7 qd7 qd8 qd15 qd0 qd14 armb sel7 vdd vss res_sel
XSEL8 qd8 qd9 qd0 qd1 qd15 armb sel8 vdd vss res_sel
XSEL9 qd9 qd10 qd1 qd2 qd0 armb sel9 vdd vss res_sel
XSEL10 qd10 qd11 qd2 qd3 qd1 armb sel10 vdd vss res_sel
XSEL11 qd11 qd12 qd3 qd4 qd2 armb sel11 vdd vss res_sel
XSEL12 qd12 qd13 qd4 qd5 qd3 armb sel12 vdd vss res_sel
XSEL13 qd13 qd14 qd5 qd6 qd4 armb sel13 vdd vss res_sel
XSEL14 qd14 qd15 qd6 qd7 qd5 armb sel14 vdd vss res_sel
XSEL15 qd15 qd0 qd7 qd8 qd6 armb sel15 vdd vss res_sel
* delay lines and gates
XP0 pb0 sel0 g0 vdd vss res_path
XP1 pb1 sel1 g1 vdd vss res_path
XP2 pb2 sel2 g2 vdd vss res_path
XP3 pb3 sel3 g3 vdd vss res_path
XP4 pb4 sel4 g4 vdd vss res_path
XP5 pb5 sel5 g5 vdd vss res_path
XP6 pb6 sel6 g6 vdd vss res_path
XP7 pb7 sel7 g7 vdd vss res_path
XP8 pb8 sel8 g8 vdd vss res_path
XP9 pb9 sel9 g9 vdd vss res_path
XP10 pb10 sel10 g10 vdd vss res_path
XP11 pb11 sel11 g11 vdd vss res_path
XP12 pb12 sel12 g12 vdd vss res_path
XP13 pb13 sel13 g13 vdd vss res_path
XP14 pb14 sel14 g14 vdd vss res_path
XP15 pb15 sel15 g15 vdd vss res_path
XTREE g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 fa vdd vss res_tree
XLS fa rstb srl vdd vss res_latch
* START_RES four stages later than STOP_RES: the fine line's latches take their decision
* about 120 ps after their clock (tt; StrongARM regeneration), which these gates (with the
* flops' own sampling delay on the STOP side) take back, so that a residue of zero lands
* on the line's first code (see blocks/fine_line); gate delays track the latch's over the
* corners, where a fixed delay would not
XSD1 srl srd1 vdd vss inv
XSD2 srd1 srd2 vdd vss inv
XSD3 srd2 srd3 vdd vss inv
XSD4 srd3 start_res vdd vss inv_x4
* the STOP path: the same buffer, line, gate (select tied on), replica tree and latch
XSB stopc pbs vdd vss inv
XDLS pbs vss dls vdd vss nor2
XPS pbs vdd gs vdd vss res_path
XRT gs fas vdd vss res_rtree
XLT fas rstb stop_res vdd vss res_latch
.ends residue
