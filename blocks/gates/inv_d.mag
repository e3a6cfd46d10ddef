magic
tech sky130A
magscale 1 2
timestamp 1797444017
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 460 2468
<< nmos >>
rect 98 136 208 220
<< pmos >>
rect 98 2159 208 2327
<< ndiff >>
rect 41 208 98 220
rect 41 148 53 208
rect 87 148 98 208
rect 41 136 98 148
rect 208 192 265 220
rect 208 148 219 192
rect 253 148 265 192
rect 208 136 265 148
<< pdiff >>
rect 41 2315 98 2327
rect 41 2171 53 2315
rect 87 2171 98 2315
rect 41 2159 98 2171
rect 208 2315 265 2327
rect 208 2187 219 2315
rect 253 2187 265 2315
rect 208 2159 265 2187
<< ndiffc >>
rect 53 148 87 208
rect 219 148 253 192
<< pdiffc >>
rect 53 2171 87 2315
rect 219 2187 253 2315
<< psubdiff >>
rect 36 65 424 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 424 65
rect 36 23 424 31
<< nsubdiff >>
rect 36 2424 424 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 424 2424
rect 36 2382 424 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
rect 351 2390 385 2424
<< poly >>
rect 98 2327 208 2353
rect 98 1580 208 2159
rect 98 1546 136 1580
rect 170 1546 208 1580
rect 98 1530 208 1546
rect 98 908 208 924
rect 98 874 136 908
rect 170 874 208 908
rect 98 220 208 874
rect 98 110 208 136
<< polycont >>
rect 136 1546 170 1580
rect 136 874 170 908
<< locali >>
rect 36 2390 75 2424
rect 109 2390 121 2424
rect 155 2390 167 2424
rect 201 2390 213 2424
rect 247 2390 259 2424
rect 293 2390 305 2424
rect 339 2390 351 2424
rect 385 2390 424 2424
rect 53 2315 87 2331
rect 219 2315 253 2390
rect 219 2171 253 2187
rect 53 950 87 2171
rect 53 208 87 916
rect 136 1580 170 1596
rect 136 1034 170 1546
rect 136 908 170 1000
rect 136 858 170 874
rect 53 132 87 148
rect 219 192 253 208
rect 219 65 253 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 305 65
rect 339 31 351 65
rect 385 31 424 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 53 916 87 950
rect 136 1000 170 1034
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
<< metal1 >>
rect 0 2424 460 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 460 2424
rect 0 2372 460 2390
rect 113 1034 193 1043
rect 113 1000 136 1034
rect 170 1000 193 1034
rect 113 991 193 1000
rect 30 950 110 959
rect 30 916 53 950
rect 87 916 110 950
rect 30 907 110 916
rect 0 65 460 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 460 65
rect 0 0 460 31
<< labels >>
flabel metal1 113 991 193 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2372 460 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 460 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
