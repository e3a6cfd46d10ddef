* dll_pd: bang-bang phase detector: a mutual-exclusion arbiter (two cross-coupled nand2)
* decides which path edge came first. At rest (a = b = 0) both arbiter outputs are high;
* the first rising request pulls its own output low and locks the other out, so the
* decision threshold is the coincidence of a and b (the two halves are identical but for
* the trim below), and a near-tie only makes the arbiter slower to decide.
*   slow = a won (the 17-cap path is late: more bias), fast = b won (less bias)
*   both = a and b have arrived (times the charge packet, dll_cp)
* The arbiter resets itself when the paths precharge (a, b low). Uses gates.
.subckt dll_pd a b slow fast both vdd vss
* two-inverter buffers square both edges before the arbiter. a's first inverter is the trim
* position (dll_trim_inv, its own leaf): no trim now (nfet L=0.15 as b's). With the cells'
* raw outputs on a and b, a trim of +3 ps (L=0.2) cancelled the 1-cap and 17-cap cells'
* different output slopes; a and b are now the line's second output stage (od, sharp
* edges: blocks/dll/dll_paths.spice), and that trim left 16 tau_c 2.6 ps long at tt.
XA1 a  an vdd vss dll_trim_inv
XA2 an ab vdd vss inv
XB1 b  bn vdd vss inv
XB2 bn bb vdd vss inv
XM1 ab o2 o1 vdd vss nand2
XM2 bb o1 o2 vdd vss nand2
XS  o1 slow vdd vss inv
XF  o2 fast vdd vss inv
XN1 ab bb nb vdd vss nand2
XN2 nb both vdd vss inv
.ends dll_pd


* dll_trim_inv: the arbiter's a-side input inverter, the trim position (nfet L: 0.15 = none)
.subckt dll_trim_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends dll_trim_inv
