* dll_pd: bang-bang phase detector: a mutual-exclusion arbiter (two cross-coupled nand2)
* decides which path edge came first. At rest (a = b = 0) both arbiter outputs are high;
* the first rising request pulls its own output low and locks the other out, so the
* decision threshold is the exact coincidence of a and b (the two halves and
* their input buffers are identical), and a near-tie only makes the arbiter slower to decide.
*   slow = a won (the 17-cap path is late: more bias), fast = b won (less bias)
*   both = a and b have arrived (times the charge packet, dll_cp)
* The arbiter resets itself when the paths precharge (a, b low). Uses gates.
.subckt dll_pd a b slow fast both vdd vss
* identical two-inverter buffers square both edges before the arbiter
XA1 a  an vdd vss inv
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

