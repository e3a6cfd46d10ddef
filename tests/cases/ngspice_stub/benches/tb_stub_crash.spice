* tb_stub_crash: (a) a MEAS line, then ngspice's crash: 'Segmentation fault', exit 139, and no
* end marker (a crash does not reach the deck's end). Must fail naming the exit status and
* the crash line.
* figures: x
*> MEAS x 1.5
*> Segmentation fault
*exit 139
*cut
