* start_conv: single-ended START -> the launch inputs of ring cell 0 (paper fig. 5 idea).
* At rest (START=0): s=1, sn=0, in2p=0, in2n=1: cell 0 follows IN2 and the ring is held.
* START rises:
*   stage 4  in2n falls and in2p rises through two matched paths (an always-on tgate
*            stands in for the inverter of the other path; x4 drivers: cell 0's inputs are
*            large), so both halves of cell 0 flip together through IN2;
*   stage 9  s falls, stage 10 sn rises: cell 0 is handed over to IN1 well after it has
*            flipped and well before the wave comes back (8 tau); both inputs then ask for
*            the same output, so the hand-over is glitch-free;
*   stage 13 in2p returns low: after launch cell 0's IN2 pair sits at 0/0 like the tie of
*            cells 1..7, so all eight cells are identical while the ring circulates.
* rst (= /START, one x4 stage) clears the lap counter at rest and releases it before launch.
* Uses blocks/gates/gates.spice.
.subckt start_conv start in2p in2n s sn rst vdd vss
XC1 start s1 vdd vss inv
XC2 s1 s2 vdd vss inv
* launch pair, two matched paths (inv, inv|always-on tgate, nand2, inv_x4): in2p = START,
* in2n = /START
XT1 s1 s1t vdd vss vdd vss tgate
XG2 s1t vdd in2nb vdd vss nand2
XD1 in2nb in2n vdd vss inv_x4
XC3 s2 s3 vdd vss inv
XC4 s3 s4 vdd vss inv
XC5 s4 s5 vdd vss inv
XC6 s5 s6 vdd vss inv
XC7 s6 s7 vdd vss inv
XC8 s7 s8 vdd vss inv
XD2 s8 s vdd vss inv_x4
XC9 s8 s9 vdd vss inv
XD3 s9 sn vdd vss inv_x4
XC10 sn sx vdd vss inv
XG1 s2 sx in2pb vdd vss nand2
XD4 in2pb in2p vdd vss inv_x4
XR1 start rst vdd vss inv_x4
.ends start_conv
