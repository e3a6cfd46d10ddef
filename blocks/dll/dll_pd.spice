* dll_pd: bang-bang phase detector: a mutual-exclusion arbiter (two cross-coupled nand2)
* decides which path edge came first. At rest (a = b = 0) both arbiter outputs are high;
* the first rising request pulls its own output low and locks the other out, so the
* decision threshold is the coincidence of a and b (the two halves are identical but for
* the trim below), and a near-tie only makes the arbiter slower to decide.
*   slow = a won (the 17-cap path is late: more bias), fast = b won (less bias)
*   both = a and b have arrived (times the charge packet, dll_cp)
* The arbiter resets itself when the paths precharge (a, b low). Uses gates.
.subckt dll_pd a b slow fast both vdd vss
* two-inverter buffers square both edges before the arbiter; a's first inverter has a
* longer nfet (L=0.2, b's 0.15): +3 ps on a (2.99 / 3.16 / 2.66 ps at tt / ss-125 /
* ff-m40), the systematic offset tb_dll_lock measured between the arbiter's decision and
* the crossing the line's latches see (16 tau_c short of tau by 2.95 / 2.50 / 3.53 ps
* before the trim: the 1-cap and 17-cap cells' output edges differ in slope)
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


* dll_trim_inv: the arbiter's a-side input inverter, nfet L=0.2 (the trim above)
.subckt dll_trim_inv a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ends dll_trim_inv
