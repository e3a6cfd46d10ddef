* lap_counter: 11-bit ripple counter of cnt_flops (toggle: d = qb), counting rising edges
* of clk; bit i is clocked by bit i-1's qb, so it toggles when bit i-1 falls. rst=1 -> 0.
* Uses cnt_flop.spice.
.subckt lap_counter clk rst a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 vdd vss
XA0  ab0  clk  rst a0  ab0  vdd vss cnt_flop
XA1  ab1  ab0  rst a1  ab1  vdd vss cnt_flop
XA2  ab2  ab1  rst a2  ab2  vdd vss cnt_flop
XA3  ab3  ab2  rst a3  ab3  vdd vss cnt_flop
XA4  ab4  ab3  rst a4  ab4  vdd vss cnt_flop
XA5  ab5  ab4  rst a5  ab5  vdd vss cnt_flop
XA6  ab6  ab5  rst a6  ab6  vdd vss cnt_flop
XA7  ab7  ab6  rst a7  ab7  vdd vss cnt_flop
XA8  ab8  ab7  rst a8  ab8  vdd vss cnt_flop
XA9  ab9  ab8  rst a9  ab9  vdd vss cnt_flop
XA10 ab10 ab9  rst a10 ab10 vdd vss cnt_flop
.ends lap_counter
