* tb_stub_exit1: (b) everything, the end marker too, but exit 1. Must fail naming the exit
* status.
* figures: x
*> MEAS x 1.5
*exit 1
