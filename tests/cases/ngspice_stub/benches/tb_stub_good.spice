* tb_stub_good: (e) a good run: the MEAS lines, the end marker, exit 0. Must pass with x = 1.5.
* figures: x
*> MEAS x 1.5
