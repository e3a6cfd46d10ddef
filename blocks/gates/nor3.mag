magic
tech sky130A
magscale 1 2
timestamp 1797413604
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 644 2468
<< nmos >>
rect 98 136 128 220
rect 234 136 264 220
rect 330 136 360 220
<< pmos >>
rect 118 1823 148 2327
rect 214 1823 244 2327
rect 310 1823 340 2327
<< ndiff >>
rect 41 192 98 220
rect 41 148 53 192
rect 87 148 98 192
rect 41 136 98 148
rect 128 208 234 220
rect 128 148 164 208
rect 198 148 234 208
rect 128 136 234 148
rect 264 192 330 220
rect 264 148 275 192
rect 309 148 330 192
rect 264 136 330 148
rect 360 208 442 220
rect 360 148 396 208
rect 430 148 442 208
rect 360 136 442 148
<< pdiff >>
rect 61 2315 118 2327
rect 61 1851 73 2315
rect 107 1851 118 2315
rect 61 1823 118 1851
rect 148 1823 214 2327
rect 244 1823 310 2327
rect 340 2315 422 2327
rect 340 1835 376 2315
rect 410 1835 422 2315
rect 340 1823 422 1835
<< ndiffc >>
rect 53 148 87 192
rect 164 148 198 208
rect 275 148 309 192
rect 396 148 430 208
<< pdiffc >>
rect 73 1851 107 2315
rect 376 1835 410 2315
<< psubdiff >>
rect 36 65 608 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 535 65
rect 569 31 608 65
rect 36 23 608 31
<< nsubdiff >>
rect 36 2424 608 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 443 2424
rect 477 2390 535 2424
rect 569 2390 608 2424
rect 36 2382 608 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
rect 443 31 477 65
rect 535 31 569 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
rect 351 2390 385 2424
rect 443 2390 477 2424
rect 535 2390 569 2424
<< poly >>
rect 118 2327 148 2353
rect 214 2327 244 2353
rect 310 2327 340 2353
rect 118 1596 148 1823
rect 214 1596 244 1823
rect 310 1596 340 1823
rect 106 1580 160 1596
rect 106 1546 116 1580
rect 150 1546 160 1580
rect 106 1530 160 1546
rect 202 1580 256 1596
rect 202 1546 212 1580
rect 246 1546 256 1580
rect 202 1530 256 1546
rect 298 1580 352 1596
rect 298 1546 308 1580
rect 342 1546 352 1580
rect 298 1530 352 1546
rect 86 908 140 924
rect 86 874 96 908
rect 130 874 140 908
rect 86 858 140 874
rect 222 908 276 924
rect 222 874 232 908
rect 266 874 276 908
rect 222 858 276 874
rect 318 908 372 924
rect 318 874 328 908
rect 362 874 372 908
rect 318 858 372 874
rect 98 220 128 858
rect 234 220 264 858
rect 330 220 360 858
rect 98 110 128 136
rect 234 110 264 136
rect 330 110 360 136
<< polycont >>
rect 116 1546 150 1580
rect 212 1546 246 1580
rect 308 1546 342 1580
rect 96 874 130 908
rect 232 874 266 908
rect 328 874 362 908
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
rect 477 2390 489 2424
rect 523 2390 535 2424
rect 569 2390 608 2424
rect 73 2315 107 2390
rect 73 1835 107 1851
rect 376 2315 410 2331
rect 116 1580 150 1596
rect 116 1118 150 1546
rect 212 1580 246 1596
rect 212 1202 246 1546
rect 308 1580 342 1596
rect 246 1168 266 1202
rect 130 1084 150 1118
rect 96 908 130 1084
rect 96 858 130 874
rect 164 208 198 1000
rect 232 908 266 1168
rect 308 950 342 1546
rect 376 1034 410 1835
rect 410 1000 430 1034
rect 342 916 362 950
rect 232 858 266 874
rect 328 908 362 916
rect 328 858 362 874
rect 396 208 430 1000
rect 53 192 87 208
rect 53 65 87 148
rect 164 132 198 148
rect 275 192 309 208
rect 275 65 309 148
rect 396 132 430 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 305 65
rect 339 31 351 65
rect 385 31 397 65
rect 431 31 443 65
rect 477 31 489 65
rect 523 31 535 65
rect 569 31 608 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 397 2390 431 2424
rect 489 2390 523 2424
rect 212 1168 246 1202
rect 96 1084 130 1118
rect 164 1000 198 1034
rect 376 1000 410 1034
rect 308 916 342 950
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
rect 489 31 523 65
<< metal1 >>
rect 0 2424 644 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 397 2424
rect 431 2390 489 2424
rect 523 2390 644 2424
rect 0 2372 644 2390
rect 189 1202 289 1211
rect 189 1168 212 1202
rect 246 1168 289 1202
rect 189 1159 289 1168
rect 73 1118 173 1127
rect 73 1084 96 1118
rect 130 1084 173 1118
rect 73 1075 173 1084
rect 141 1034 453 1043
rect 141 1000 164 1034
rect 198 1000 376 1034
rect 410 1000 453 1034
rect 141 991 453 1000
rect 285 950 385 959
rect 285 916 308 950
rect 342 916 385 950
rect 285 907 385 916
rect 0 65 644 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 489 65
rect 523 31 644 65
rect 0 0 644 31
<< labels >>
flabel metal1 73 1075 153 1127 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 189 1159 269 1211 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 285 907 365 959 0 FreeSans 160 0 0 0 c
port 3 nsew
flabel metal1 141 991 221 1043 0 FreeSans 160 0 0 0 y
port 4 nsew
flabel metal1 0 2372 644 2468 0 FreeSans 160 0 0 0 vdd
port 5 nsew
flabel metal1 0 0 644 96 0 FreeSans 160 0 0 0 vss
port 6 nsew
<< end >>
