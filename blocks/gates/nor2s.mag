magic
tech sky130A
magscale 1 2
timestamp 1797444015
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 736 2468
<< nmos >>
rect 123 136 153 220
rect 219 136 249 220
<< pmos >>
rect 98 2159 128 2327
rect 234 2159 264 2327
rect 370 2159 400 2327
rect 506 2159 536 2327
<< ndiff >>
rect 41 208 123 220
rect 41 148 53 208
rect 87 148 123 208
rect 41 136 123 148
rect 153 192 219 220
rect 153 148 164 192
rect 198 148 219 192
rect 153 136 219 148
rect 249 208 331 220
rect 249 148 285 208
rect 319 148 331 208
rect 249 136 331 148
<< pdiff >>
rect 41 2315 98 2327
rect 41 2187 53 2315
rect 87 2187 98 2315
rect 41 2159 98 2187
rect 128 2315 234 2327
rect 128 2171 164 2315
rect 198 2171 234 2315
rect 128 2159 234 2171
rect 264 2315 370 2327
rect 264 2171 300 2315
rect 334 2171 370 2315
rect 264 2159 370 2171
rect 400 2315 506 2327
rect 400 2171 436 2315
rect 470 2171 506 2315
rect 400 2159 506 2171
rect 536 2315 593 2327
rect 536 2187 547 2315
rect 581 2187 593 2315
rect 536 2159 593 2187
<< ndiffc >>
rect 53 148 87 208
rect 164 148 198 192
rect 285 148 319 208
<< pdiffc >>
rect 53 2187 87 2315
rect 164 2171 198 2315
rect 300 2171 334 2315
rect 436 2171 470 2315
rect 547 2187 581 2315
<< psubdiff >>
rect 36 65 700 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 535 65
rect 569 31 627 65
rect 661 31 700 65
rect 36 23 700 31
<< nsubdiff >>
rect 36 2424 700 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 443 2424
rect 477 2390 535 2424
rect 569 2390 627 2424
rect 661 2390 700 2424
rect 36 2382 700 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
rect 443 31 477 65
rect 535 31 569 65
rect 627 31 661 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
rect 351 2390 385 2424
rect 443 2390 477 2424
rect 535 2390 569 2424
rect 627 2390 661 2424
<< poly >>
rect 98 2327 128 2353
rect 234 2327 264 2353
rect 370 2327 400 2353
rect 506 2327 536 2353
rect 98 1596 128 2159
rect 234 1596 264 2159
rect 370 1596 400 2159
rect 506 1596 536 2159
rect 86 1580 140 1596
rect 86 1546 96 1580
rect 130 1546 140 1580
rect 86 1530 140 1546
rect 222 1580 276 1596
rect 222 1546 232 1580
rect 266 1546 276 1580
rect 222 1530 276 1546
rect 358 1580 412 1596
rect 358 1546 368 1580
rect 402 1546 412 1580
rect 358 1530 412 1546
rect 494 1580 548 1596
rect 494 1546 504 1580
rect 538 1546 548 1580
rect 494 1530 548 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 207 908 261 924
rect 207 874 217 908
rect 251 874 261 908
rect 207 858 261 874
rect 123 220 153 858
rect 219 220 249 858
rect 123 110 153 136
rect 219 110 249 136
<< polycont >>
rect 96 1546 130 1580
rect 232 1546 266 1580
rect 368 1546 402 1580
rect 504 1546 538 1580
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
rect 477 2390 489 2424
rect 523 2390 535 2424
rect 569 2390 581 2424
rect 615 2390 627 2424
rect 661 2390 700 2424
rect 53 2315 87 2390
rect 53 2171 87 2187
rect 164 2315 198 2331
rect 96 1580 130 1596
rect 96 1034 130 1546
rect 164 1202 198 2171
rect 300 2315 334 2331
rect 232 1580 266 1596
rect 232 1118 266 1546
rect 251 1084 266 1118
rect 130 1000 155 1034
rect 53 208 87 916
rect 121 908 155 1000
rect 121 858 155 874
rect 217 908 251 1084
rect 300 950 334 2171
rect 436 2315 470 2331
rect 547 2315 581 2390
rect 547 2171 581 2187
rect 368 1580 402 1596
rect 368 1034 402 1546
rect 436 1286 470 2171
rect 504 1580 538 1596
rect 504 1118 538 1546
rect 217 858 251 874
rect 319 916 334 950
rect 285 208 319 916
rect 53 132 87 148
rect 164 192 198 208
rect 164 65 198 148
rect 285 132 319 148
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
rect 569 31 581 65
rect 615 31 627 65
rect 661 31 700 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 397 2390 431 2424
rect 489 2390 523 2424
rect 581 2390 615 2424
rect 164 1168 198 1202
rect 217 1084 251 1118
rect 96 1000 130 1034
rect 53 916 87 950
rect 436 1252 470 1286
rect 504 1084 538 1118
rect 368 1000 402 1034
rect 285 916 319 950
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
rect 489 31 523 65
rect 581 31 615 65
<< metal1 >>
rect 0 2424 736 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 397 2424
rect 431 2390 489 2424
rect 523 2390 581 2424
rect 615 2390 736 2424
rect 0 2372 736 2390
rect 413 1286 493 1295
rect 413 1252 436 1286
rect 470 1252 493 1286
rect 413 1243 493 1252
rect 141 1202 221 1211
rect 141 1168 164 1202
rect 198 1168 221 1202
rect 141 1159 221 1168
rect 194 1118 561 1127
rect 194 1084 217 1118
rect 251 1084 504 1118
rect 538 1084 561 1118
rect 194 1075 561 1084
rect 73 1034 425 1043
rect 73 1000 96 1034
rect 130 1000 368 1034
rect 402 1000 425 1034
rect 73 991 425 1000
rect 30 950 357 959
rect 30 916 53 950
rect 87 916 285 950
rect 319 916 357 950
rect 30 907 357 916
rect 0 65 736 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 489 65
rect 523 31 581 65
rect 615 31 736 65
rect 0 0 736 31
<< labels >>
flabel metal1 73 991 153 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 194 1075 274 1127 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 3 nsew
flabel metal1 0 2372 736 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 736 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
