* tdc_core: the accu-tick conversion core (paper fig. 3): coarse stage (ring, START
* converter, phase flops, lap counters), residue transfer and fine line (16 VCDL cells on
* their bias slices, 16 latches). The fine line's bias lines prf and vbp come from the DLL
* (blocks/dll), which is shared and runs on its own; benches hold them at the DLL's lock.
* Outputs: the phase bits q0..q15 (the flops' bits as the residue block held them at ARM), the lap count a0..a10 and the parity b0 (decoded to C, N
* by flow/lib/decode.tcl), the fine thermometer f1..f16 (A by fine_enc, or its Tcl rule).
* The ring has its own supply vddr; everything else is on vdd.
* Uses coarse_inc.spice, dll_inc.spice (fine_line, vcdl_slice) and residue.spice.
.subckt tdc_core start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ prf vbp vddr vdd vss
XC start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 b0 pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+ stopc rst vddr vdd vss coarse
XR pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15
+ qf0 qf1 qf2 qf3 qf4 qf5 qf6 qf7 qf8 qf9 qf10 qf11 qf12 qf13 qf14 qf15 stopc rst start_res stop_res
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss residue
XF start_res stop_res prf vbp f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 vdd vss fine_line
.ends tdc_core
