* DRAFT (issue 4, not yet verified: no bench runs it; see the README status and the issue note)
* dll_pd: phase-frequency detector. Two cnt_flops with d = vdd, clocked by the two path
* edges (a: replica coarse cell + 1-cap VCDL cell; b: 17-cap VCDL cell); up = a came first,
* dn = b came first. When both are high, rst = AND(up, dn) (nand, inv, nor, inv: four
* gates, t_on, the dead-zone guard) clears both; init holds both cleared at start-up
* (a latch's power-up state is arbitrary, and a dn stuck high would pull Vbias to VSS
* where both paths stall).
* Uses gates and cnt_flop.
.subckt dll_pd a b init up dn vdd vss
XFA vdd a rst up upx vdd vss cnt_flop
XFB vdd b rst dn dnx vdd vss cnt_flop
XG1 up dn rb0 vdd vss nand2
XG2 rb0 both vdd vss inv
XG3 both init rn vdd vss nor2
XG4 rn rst vdd vss inv
.ends dll_pd
