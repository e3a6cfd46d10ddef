magic
tech sky130A
magscale 1 2
timestamp 1797407605
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 552 2468
<< nmos >>
rect 123 136 153 304
rect 219 136 249 304
<< pmos >>
rect 128 2159 158 2327
rect 264 2159 294 2327
<< ndiff >>
rect 41 292 123 304
rect 41 148 53 292
rect 87 148 123 292
rect 41 136 123 148
rect 153 136 219 304
rect 249 276 306 304
rect 249 148 260 276
rect 294 148 306 276
rect 249 136 306 148
<< pdiff >>
rect 71 2315 128 2327
rect 71 2187 83 2315
rect 117 2187 128 2315
rect 71 2159 128 2187
rect 158 2315 264 2327
rect 158 2171 194 2315
rect 228 2171 264 2315
rect 158 2159 264 2171
rect 294 2315 351 2327
rect 294 2187 305 2315
rect 339 2187 351 2315
rect 294 2159 351 2187
<< ndiffc >>
rect 53 148 87 292
rect 260 148 294 276
<< pdiffc >>
rect 83 2187 117 2315
rect 194 2171 228 2315
rect 305 2187 339 2315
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
rect 128 2327 158 2353
rect 264 2327 294 2353
rect 128 1596 158 2159
rect 264 1596 294 2159
rect 116 1580 170 1596
rect 116 1546 126 1580
rect 160 1546 170 1580
rect 116 1530 170 1546
rect 252 1580 306 1596
rect 252 1546 262 1580
rect 296 1546 306 1580
rect 252 1530 306 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 207 908 261 924
rect 207 874 217 908
rect 251 874 261 908
rect 207 858 261 874
rect 123 304 153 858
rect 219 304 249 858
rect 123 110 153 136
rect 219 110 249 136
<< polycont >>
rect 126 1546 160 1580
rect 262 1546 296 1580
rect 121 874 155 908
rect 217 874 251 908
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
rect 83 2315 117 2390
rect 83 2171 117 2187
rect 194 2315 228 2331
rect 305 2315 339 2390
rect 305 2171 339 2187
rect 126 1580 160 1596
rect 53 292 87 1084
rect 126 950 160 1546
rect 194 1118 228 2171
rect 262 1580 296 1596
rect 262 1034 296 1546
rect 155 916 160 950
rect 251 1000 296 1034
rect 121 908 155 916
rect 121 858 155 874
rect 217 908 251 1000
rect 217 858 251 874
rect 53 132 87 148
rect 260 276 294 292
rect 260 65 294 148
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
rect 53 1084 87 1118
rect 194 1084 228 1118
rect 121 916 155 950
rect 217 1000 251 1034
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
rect 30 1118 251 1127
rect 30 1084 53 1118
rect 87 1084 194 1118
rect 228 1084 251 1118
rect 30 1075 251 1084
rect 194 1034 319 1043
rect 194 1000 217 1034
rect 251 1000 319 1034
rect 194 991 319 1000
rect 98 950 183 959
rect 98 916 121 950
rect 155 916 183 950
rect 98 907 183 916
rect 0 65 552 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 552 65
rect 0 0 552 31
<< labels >>
flabel metal1 98 907 178 959 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 194 991 274 1043 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 30 1075 110 1127 0 FreeSans 160 0 0 0 y
port 3 nsew
flabel metal1 0 2372 552 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 552 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
