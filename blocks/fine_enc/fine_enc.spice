* fine_enc: the fine code A from the latch thermometer a1..a16 (a_n = 1: the START_RES edge
* went through cell n before STOP_RES; cells are in delay order, so a clean code is a run
* of ones from a1 up). Bubble handling: a transition is taken only where two ones end,
*   t_n = a_(n-1) . a_n . /a_(n+1)      (a_0 = 1, a_17 = 0)
* so the bubble that mismatch makes, two neighbouring thresholds swapped at the run's end
* (...1 1 0 1 0 0...: a lone 1 above a 0), makes no second transition, and A = n - 1 of
* the (one) transition, 0..15, on 4 bits (wired OR of
* the one-hot t_n: each bit a nor4-nor4-nand2 tree). A zero two or more places below the
* run's end is not a swap but a latch fault; it makes two transitions, which OR together.
* A is the residue's bin within
* one coarse tau; flow/lib/decode.tcl (fine_code) is the same rule in Tcl, used by the
* density loops and checked against this circuit by tb_fine_enc. Uses gates.
.subckt fine_enc a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 c0 c1 c2 c3 vdd vss
* complements
XI01 a1 an1 vdd vss inv
XI02 a2 an2 vdd vss inv
XI03 a3 an3 vdd vss inv
XI04 a4 an4 vdd vss inv
XI05 a5 an5 vdd vss inv
XI06 a6 an6 vdd vss inv
XI07 a7 an7 vdd vss inv
XI08 a8 an8 vdd vss inv
XI09 a9 an9 vdd vss inv
XI10 a10 an10 vdd vss inv
XI11 a11 an11 vdd vss inv
XI12 a12 an12 vdd vss inv
XI13 a13 an13 vdd vss inv
XI14 a14 an14 vdd vss inv
XI15 a15 an15 vdd vss inv
XI16 a16 an16 vdd vss inv
* one-hot transitions t_n = nor3(/a_(n-1), /a_n, a_(n+1))
XT01 vss an1 a2 t1 vdd vss nor3
XT02 an1 an2 a3 t2 vdd vss nor3
XT03 an2 an3 a4 t3 vdd vss nor3
XT04 an3 an4 a5 t4 vdd vss nor3
XT05 an4 an5 a6 t5 vdd vss nor3
XT06 an5 an6 a7 t6 vdd vss nor3
XT07 an6 an7 a8 t7 vdd vss nor3
XT08 an7 an8 a9 t8 vdd vss nor3
XT09 an8 an9 a10 t9 vdd vss nor3
XT10 an9 an10 a11 t10 vdd vss nor3
XT11 an10 an11 a12 t11 vdd vss nor3
XT12 an11 an12 a13 t12 vdd vss nor3
XT13 an12 an13 a14 t13 vdd vss nor3
XT14 an13 an14 a15 t14 vdd vss nor3
XT15 an14 an15 a16 t15 vdd vss nor3
XT16 an15 an16 vss t16 vdd vss nor3
* code bits: c_b = OR of t_n with bit b of (n-1) set
XB0A t2 t4 t6 t8 o0a vdd vss nor4
XB0B t10 t12 t14 t16 o0b vdd vss nor4
XB0C o0a o0b c0 vdd vss nand2
XB1A t3 t4 t7 t8 o1a vdd vss nor4
XB1B t11 t12 t15 t16 o1b vdd vss nor4
XB1C o1a o1b c1 vdd vss nand2
XB2A t5 t6 t7 t8 o2a vdd vss nor4
XB2B t13 t14 t15 t16 o2b vdd vss nor4
XB2C o2a o2b c2 vdd vss nand2
XB3A t9 t10 t11 t12 o3a vdd vss nor4
XB3B t13 t14 t15 t16 o3b vdd vss nor4
XB3C o3a o3b c3 vdd vss nand2
.ends fine_enc
