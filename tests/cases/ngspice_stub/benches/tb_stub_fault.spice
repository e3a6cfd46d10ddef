* tb_stub_fault: the bench the fault-harness cases edit (tests/cases/ngspice_stub/faults/). As written it passes:
* x = 1.5 (assert x <= 2) and y = 1 (assert y >= 0).
* figures: x y
* assert: x <= 2
* assert: y >= 0
*> MEAS x 1.5
*> MEAS y 1
