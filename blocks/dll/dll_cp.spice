* DRAFT (issue 4, not yet verified: no bench runs it; see the README status and the issue note)
* dll_cp: charge pump and loop capacitor. ibias takes a 10 uA reference current from the
* chip's bias (an input of the IP, like any analog macro's bias pin); mirrors give 100 uA
* up and down (L=1, m=10). The switches sit on the source side of the current sources, so
* the sources' drains stay on vbias and no floating drain node dumps its charge into the
* loop capacitor when a switch closes (the drain-switched first version locked 21 ps off).
* The loop capacitor is a MOS-gate device (nfet W=10 L=6, about 0.5 pF); the fine cells'
* Vbias devices add about 5 pF more on vbias.
.subckt dll_cp up dn ibias vbias vdd vss
* references
XNR  ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
XNM  vbp   ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1
XPR  vbp   vbp   vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1
* source switches
XUI  up upb vdd vss inv
XPW  ps  upb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XNW  ns  dn  vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15
* current sources (x10), drains on vbias
XPS  vbias vbp   ps vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=10
XNS  vbias ibias ns vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=10
* loop capacitor
XCL  vss vbias vss vss sky130_fd_pr__nfet_01v8 W=10 L=6
.ends dll_cp
