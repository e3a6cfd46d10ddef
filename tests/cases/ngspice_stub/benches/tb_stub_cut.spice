* tb_stub_cut: (d) the MEAS lines but no end marker (the run was cut short), exit 0. Must fail
* naming the cut log.
* figures: x
*> MEAS x 1.5
*cut
