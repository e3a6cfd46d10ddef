* dll_cp: charge-packet pump and loop capacitor of the bang-bang loop.
* Once both path edges have arrived (both), a pulse of fixed width Tp (about 1.5 ns, a
* delay line of long inverters) steers one packet into the loop capacitor vctrl:
*   coarse (after init, until the first 'fast' decision):  slow -> +180 uA x Tp
*   medium (until the next 'slow' decision): slow/fast -> +/-7.5 uA x Tp
*   fine (from then on):                     slow/fast -> +/-2.5 uA x Tp
* Cold start: init holds vctrl at VSS (the slowest cells, see dll_bias) and clears the mode
* latches; coarse packets (~30 mV) walk vctrl up until the first 'fast' decision, medium
* ones (~3 mV) walk it back, then fine packets (~1 mV, about 1 ps of 16 tau_c) dither
* around the arbiter's threshold. A
* bang-bang loop has no static offset from the pump: unequal up/down packets (switch
* charge, source tails) only change the up/down duty, not the point where the arbiter flips.
* ibias: 10 uA reference from the chip's bias (an input pin of the IP); vbp is its pfet
* mirror gate (also used by dll_bias). Uses gates.
.subckt dll_cp slow fast both init ibias vbp vctrl vdd vss
* packet pulse: p = both and not(both delayed by Tp)
XD1 both d1 vdd vss dll_dly
XD2 d1   d2 vdd vss dll_dly
XD3 d2   d3 vdd vss inv
XP1 both d3 pn vdd vss nand2
XP2 pn   p  vdd vss inv
* decisions gated by the pulse and the mode
XU1 p    slow s1 vdd vss nand2
XU2 p    fast s2 vdd vss nand2
XI0 init initb vdd vss inv
* mode latches: med is set by the first 'fast' packet, fine by the first 'slow' one after
XL1 s2   mq   med  vdd vss nand2
XL2 med  initb mq  vdd vss nand2
XI1 s1   s1b  vdd vss inv
XL3 s1b  med  fs   vdd vss nand2
XL4 fs   fq   fine vdd vss nand2
XL5 fine initb fq  vdd vss nand2
XL6 fine finen vdd vss inv
XL7 med  finen mf  vdd vss nand2
XG1 s1 med   upc vdd vss nor2
XG2 s1 mf    upm vdd vss nor2
XG3 s2 mf    dnm vdd vss nor2
XG4 s1 finen upf vdd vss nor2
XG5 s2 finen dnf vdd vss nor2
* references (10 uA per unit)
XNR ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2
XNM vbp   ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=2
XPR vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
* coarse up: 180 uA
XSC sc    vbp   vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 m=18
XWC vctrl upc   sc  vss sky130_fd_pr__nfet_01v8 W=3 L=0.15
* medium (7.5 uA) and fine (2.5 uA) up and down sources; nfet switches on both sides
* (vctrl sits near 0.8 V, where a pfet switch would barely conduct)
XSM sm    vbp   vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=2
XWM vctrl upm   sm  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSN sn    ibias vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=2
XWN vctrl dnm   sn  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSU su    vbp   vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2
XWU vctrl upf   su  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XSD sd    ibias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2
XWD vctrl dnf   sd  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* loop capacitor, about 5 pF (pfet gate, inverted over the whole vctrl range)
XCL vdd   vctrl vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 m=3
.ends dll_cp

* dll_dly: one slow inverter of the packet-width delay line (long channel, gate-cap load)
.subckt dll_dly a y vdd vss
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=1
XC vss y vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
.ends dll_dly
