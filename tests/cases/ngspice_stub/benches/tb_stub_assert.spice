* tb_stub_assert: a run that ends well but fails its assertion: the MEAS lines, the end marker,
* exit 0. Must FAIL naming the assertion, write no build/meas figures, and keep x = 1.5 in its
* run folder's figures.tsv.
* figures: x
* assert: x <= 1
*> MEAS x 1.5
