* cnt_flop: static positive-edge D flop with asynchronous reset (rst=1 -> q=0), the bit
* of the lap counter. Master latch transparent while ck is low, slave while ck is high,
* transmission gates; the reset sits in both keepers (NAND2 in the master, NOR2 in the
* slave) so that both latches hold the reset state. Static: the count holds
* for as long as the readout takes.
* uses blocks/gates/gates.spice (included once by the block that instantiates it)
.subckt cnt_flop d ck rst q qb vdd vss
XI1 ck  ckb vdd vss inv
XI2 ckb ckp vdd vss inv
XI0 rst rstb vdd vss inv
* master: d -> m while ck=0, held by mb -> mf -> m while ck=1; reset forces mb=1 (m=0),
* so the slave reads q=0 after reset whatever the clock level is
XT1 d  m  ckb ckp vdd vss tgate
XR1 m  rstb mb vdd vss nand2
XI3 mb mf vdd vss inv
XT2 mf m  ckp ckb vdd vss tgate
* slave: mb -> s while ck=1, held by q -> sf -> s while ck=0
XT3 mb s  ckp ckb vdd vss tgate
XR2 s  rst q vdd vss nor2
XI4 q  sf vdd vss inv
XT4 sf s  ckb ckp vdd vss tgate
XI5 q  qb vdd vss inv
.ends cnt_flop
