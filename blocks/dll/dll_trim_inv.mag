magic
tech sky130A
magscale 1 2
timestamp 1797445019
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 368 2468
<< nmos >>
rect 123 136 153 220
<< pmos >>
rect 123 2159 153 2327
<< ndiff >>
rect 41 208 123 220
rect 41 148 53 208
rect 87 148 123 208
rect 41 136 123 148
rect 153 192 210 220
rect 153 148 164 192
rect 198 148 210 192
rect 153 136 210 148
<< pdiff >>
rect 41 2315 123 2327
rect 41 2171 53 2315
rect 87 2171 123 2315
rect 41 2159 123 2171
rect 153 2315 210 2327
rect 153 2187 164 2315
rect 198 2187 210 2315
rect 153 2159 210 2187
<< ndiffc >>
rect 53 148 87 208
rect 164 148 198 192
<< pdiffc >>
rect 53 2171 87 2315
rect 164 2187 198 2315
<< psubdiff >>
rect 36 65 332 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 332 65
rect 36 23 332 31
<< nsubdiff >>
rect 36 2424 332 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 332 2424
rect 36 2382 332 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
<< poly >>
rect 123 2327 153 2353
rect 123 1596 153 2159
rect 111 1580 165 1596
rect 111 1546 121 1580
rect 155 1546 165 1580
rect 111 1530 165 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 123 220 153 858
rect 123 110 153 136
<< polycont >>
rect 121 1546 155 1580
rect 121 874 155 908
<< locali >>
rect 36 2390 75 2424
rect 109 2390 121 2424
rect 155 2390 167 2424
rect 201 2390 213 2424
rect 247 2390 259 2424
rect 293 2390 332 2424
rect 53 2315 87 2331
rect 164 2315 198 2390
rect 164 2171 198 2187
rect 53 950 87 2171
rect 53 208 87 916
rect 121 1580 155 1596
rect 121 1034 155 1546
rect 121 908 155 1000
rect 121 858 155 874
rect 53 132 87 148
rect 164 192 198 208
rect 164 65 198 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 332 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 53 916 87 950
rect 121 1000 155 1034
rect 121 31 155 65
rect 213 31 247 65
<< metal1 >>
rect 0 2424 368 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 368 2424
rect 0 2372 368 2390
rect 98 1034 178 1043
rect 98 1000 121 1034
rect 155 1000 178 1034
rect 98 991 178 1000
rect 30 950 110 959
rect 30 916 53 950
rect 87 916 110 950
rect 30 907 110 916
rect 0 65 368 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 368 65
rect 0 0 368 31
<< labels >>
flabel metal1 98 991 178 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2372 368 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 368 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
