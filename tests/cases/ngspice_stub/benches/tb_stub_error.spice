* tb_stub_error: an ngspice 'Error:' line (a subcircuit it could not find), the MEAS lines and
* the end marker, exit 0. Must fail naming the error line.
* figures: x
*> Error: unknown subckt: x1 a b inv
*> MEAS x 1.5
