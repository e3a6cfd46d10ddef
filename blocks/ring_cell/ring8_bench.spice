* ring8_bench.spice: the body the 8-cell ring benches share (tb_ring_tau: the schematic cell,
* tb_ring_pex: its C extraction, tb_ring_rc: its R+C extraction). The bench including it
* defines subckt ring_cell first (its own .include); this body builds the differential ring of
* eight cells, each phase carrying a fixed load of two inverters (stand-ins for the phase flop
* and the residue select input) on their own supply so that i(VDD) is the ring's current,
* launches it and prints the raw draw lines ring_tau.tcl reduces (tau, spread, first lap,
* current). Phases in edge order: PHI0..7 = o0p..o7p, PHI8..15 = o0n..o7n.
.subckt phase_load a vdd vss
XN1 y1 a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP1 y1 a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
XN2 y2 a vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
XP2 y2 a vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ends phase_load

VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd}
* START (differential, ideal in the bench) at 1 ns; S drops 100 ps later. After the
* launch both IN2 inputs of cell 0 return low, like the tie of cells 1..7, so all eight
* cells are electrically identical while the ring circulates.
VSTP startp 0 PWL(0 0 1n 0 1.03n {vdd} 1.3n {vdd} 1.33n 0)
VSTN startn 0 PWL(0 {vdd} 1n {vdd} 1.03n 0)
VS   s0  0 PWL(0 {vdd} 1.1n {vdd} 1.13n 0)
VSN  sn0 0 PWL(0 0 1.1n 0 1.13n {vdd})

* IN2 of cells 1..7 tied low on both sides (S=0, SN=1)
* the ring: the wires cross from cell 7 back to cell 0 (one inversion in the loop)
X0 o7n o7p startp startn s0  sn0 o0p o0n vdd 0 ring_cell
X1 o0p o0n 0 0 0 vdd o1p o1n vdd 0 ring_cell
X2 o1p o1n 0 0 0 vdd o2p o2n vdd 0 ring_cell
X3 o2p o2n 0 0 0 vdd o3p o3n vdd 0 ring_cell
X4 o3p o3n 0 0 0 vdd o4p o4n vdd 0 ring_cell
X5 o4p o4n 0 0 0 vdd o5p o5n vdd 0 ring_cell
X6 o5p o5n 0 0 0 vdd o6p o6n vdd 0 ring_cell
X7 o6p o6n 0 0 0 vdd o7p o7n vdd 0 ring_cell
XL0p o0p vddl 0 phase_load
XL1p o1p vddl 0 phase_load
XL2p o2p vddl 0 phase_load
XL3p o3p vddl 0 phase_load
XL4p o4p vddl 0 phase_load
XL5p o5p vddl 0 phase_load
XL6p o6p vddl 0 phase_load
XL7p o7p vddl 0 phase_load
XL0n o0n vddl 0 phase_load
XL1n o1n vddl 0 phase_load
XL2n o2n vddl 0 phase_load
XL3n o3n vddl 0 phase_load
XL4n o4n vddl 0 phase_load
XL5n o5n vddl 0 phase_load
XL6n o6n vddl 0 phase_load
XL7n o7n vddl 0 phase_load

.control
* short form: laps 3..6 averaged; full form: laps 3..18
if $accu_full = 1
  set nlaps = 16
  set tstop = 60n
else
  set nlaps = 4
  set tstop = 25n
end
tran 4p $tstop
set numdgt=12
set width=4000
let vh = v(vdd)[0]/2
echo "NDRAW 1"
let taus = vector(16)*0
let lap1 = vector(16)*0
* every phase edge of lap n is that phase's n-th rising crossing; lap 1 is kept apart, lap 2
* is skipped, laps 3.. are the steady laps
let lap = 1
let lapend = 3 + $nlaps
while lap < lapend
  if lap <> 2
    let i = 0
    foreach ph o0p o1p o2p o3p o4p o5p o6p o7p o0n o1n o2n o3n o4n o5n o6n o7n
      meas tran ta when v($ph)=$&vh rise=$&lap
      if i > 0
        if lap = 1
          let lap1[i-1] = ta - tprev
        else
          let taus[i-1] = taus[i-1] + ta - tprev
        end
      end
      let tprev = ta
      let i = i + 1
    end
    let nextlap = lap + 1
    meas tran tn when v(o0p)=$&vh rise=$&nextlap
    if lap = 1
      let lap1[15] = tn - tprev
    else
      let taus[15] = taus[15] + tn - tprev
    end
  end
  let lap = lap + 1
end
let taus = taus / $nlaps
meas tran ta when v(o0p)=$&vh rise=3
let tlast = lapend
meas tran tb when v(o0p)=$&vh rise=$&tlast
meas tran iavg avg i(VDD) from=$&ta to=$&tb
let draw_steady = vector(17)
let draw_lap1 = vector(17)
let draw_curr = vector(2)
let j = 0
while j < 16
  let draw_steady[j+1] = taus[j]
  let draw_lap1[j+1] = lap1[j]
  let j = j + 1
end
let draw_curr[1] = iavg
print line draw_steady
print line draw_lap1
print line draw_curr
echo "TAUS 0 $&taus"
.endc
