magic
tech sky130A
magscale 1 2
timestamp 1797407605
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 552 2468
<< nmos >>
rect 98 136 128 220
rect 234 136 264 220
<< pmos >>
rect 138 1991 168 2327
rect 234 1991 264 2327
<< ndiff >>
rect 41 192 98 220
rect 41 148 53 192
rect 87 148 98 192
rect 41 136 98 148
rect 128 208 234 220
rect 128 148 164 208
rect 198 148 234 208
rect 128 136 234 148
rect 264 192 321 220
rect 264 148 275 192
rect 309 148 321 192
rect 264 136 321 148
<< pdiff >>
rect 81 2315 138 2327
rect 81 2019 93 2315
rect 127 2019 138 2315
rect 81 1991 138 2019
rect 168 1991 234 2327
rect 264 2315 346 2327
rect 264 2003 300 2315
rect 334 2003 346 2315
rect 264 1991 346 2003
<< ndiffc >>
rect 53 148 87 192
rect 164 148 198 208
rect 275 148 309 192
<< pdiffc >>
rect 93 2019 127 2315
rect 300 2003 334 2315
<< psubdiff >>
rect 36 65 516 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 516 65
rect 36 23 516 31
<< nsubdiff >>
rect 36 2424 516 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 443 2424
rect 477 2390 516 2424
rect 36 2382 516 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
rect 443 31 477 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
rect 351 2390 385 2424
rect 443 2390 477 2424
<< poly >>
rect 138 2327 168 2353
rect 234 2327 264 2353
rect 138 1596 168 1991
rect 234 1596 264 1991
rect 126 1580 180 1596
rect 126 1546 136 1580
rect 170 1546 180 1580
rect 126 1530 180 1546
rect 222 1580 276 1596
rect 222 1546 232 1580
rect 266 1546 276 1580
rect 222 1530 276 1546
rect 86 908 140 924
rect 86 874 96 908
rect 130 874 140 908
rect 86 858 140 874
rect 222 908 276 924
rect 222 874 232 908
rect 266 874 276 908
rect 222 858 276 874
rect 98 220 128 858
rect 234 220 264 858
rect 98 110 128 136
rect 234 110 264 136
<< polycont >>
rect 136 1546 170 1580
rect 232 1546 266 1580
rect 96 874 130 908
rect 232 874 266 908
<< locali >>
rect 36 2390 75 2424
rect 109 2390 121 2424
rect 155 2390 167 2424
rect 201 2390 213 2424
rect 247 2390 259 2424
rect 293 2390 305 2424
rect 339 2390 351 2424
rect 385 2390 397 2424
rect 431 2390 443 2424
rect 477 2390 516 2424
rect 93 2315 127 2390
rect 93 2003 127 2019
rect 300 2315 334 2331
rect 136 1580 170 1596
rect 136 1034 170 1546
rect 130 1000 170 1034
rect 232 1580 266 1596
rect 232 1118 266 1546
rect 96 908 130 1000
rect 96 858 130 874
rect 164 208 198 916
rect 232 908 266 1084
rect 300 950 334 2003
rect 232 858 266 874
rect 53 192 87 208
rect 53 65 87 148
rect 164 132 198 148
rect 275 192 309 208
rect 275 65 309 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 305 65
rect 339 31 351 65
rect 385 31 397 65
rect 431 31 443 65
rect 477 31 516 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 397 2390 431 2424
rect 96 1000 130 1034
rect 232 1084 266 1118
rect 164 916 198 950
rect 300 916 334 950
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
<< metal1 >>
rect 0 2424 552 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 397 2424
rect 431 2390 552 2424
rect 0 2372 552 2390
rect 209 1118 289 1127
rect 209 1084 232 1118
rect 266 1084 289 1118
rect 209 1075 289 1084
rect 73 1034 193 1043
rect 73 1000 96 1034
rect 130 1000 193 1034
rect 73 991 193 1000
rect 141 950 357 959
rect 141 916 164 950
rect 198 916 300 950
rect 334 916 357 950
rect 141 907 357 916
rect 0 65 552 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 552 65
rect 0 0 552 31
<< labels >>
flabel metal1 73 991 153 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 209 1075 289 1127 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 141 907 221 959 0 FreeSans 160 0 0 0 y
port 3 nsew
flabel metal1 0 2372 552 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 552 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
