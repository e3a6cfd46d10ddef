* tb_stub_silent: (c) nothing at all, exit 0. Must fail naming the empty log.
* figures: x
*cut
