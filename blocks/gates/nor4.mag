magic
tech sky130A
magscale 1 2
timestamp 1797413605
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 736 2468
<< nmos >>
rect 98 136 128 220
rect 234 136 264 220
rect 330 136 360 220
rect 466 136 496 220
<< pmos >>
rect 178 1655 208 2327
rect 274 1655 304 2327
rect 370 1655 400 2327
rect 466 1655 496 2327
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
rect 360 208 466 220
rect 360 148 396 208
rect 430 148 466 208
rect 360 136 466 148
rect 496 192 553 220
rect 496 148 507 192
rect 541 148 553 192
rect 496 136 553 148
<< pdiff >>
rect 121 2315 178 2327
rect 121 1683 133 2315
rect 167 1683 178 2315
rect 121 1655 178 1683
rect 208 1655 274 2327
rect 304 1655 370 2327
rect 400 1655 466 2327
rect 496 2315 578 2327
rect 496 1667 532 2315
rect 566 1667 578 2315
rect 496 1655 578 1667
<< ndiffc >>
rect 53 148 87 192
rect 164 148 198 208
rect 275 148 309 192
rect 396 148 430 208
rect 507 148 541 192
<< pdiffc >>
rect 133 1683 167 2315
rect 532 1667 566 2315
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
rect 178 2327 208 2353
rect 274 2327 304 2353
rect 370 2327 400 2353
rect 466 2327 496 2353
rect 178 1596 208 1655
rect 274 1596 304 1655
rect 370 1596 400 1655
rect 466 1596 496 1655
rect 166 1580 220 1596
rect 166 1546 176 1580
rect 210 1546 220 1580
rect 166 1530 220 1546
rect 262 1580 316 1596
rect 262 1546 272 1580
rect 306 1546 316 1580
rect 262 1530 316 1546
rect 358 1580 412 1596
rect 358 1546 368 1580
rect 402 1546 412 1580
rect 358 1530 412 1546
rect 454 1580 508 1596
rect 454 1546 464 1580
rect 498 1546 508 1580
rect 454 1530 508 1546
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
rect 454 908 508 924
rect 454 874 464 908
rect 498 874 508 908
rect 454 858 508 874
rect 98 220 128 858
rect 234 220 264 858
rect 330 220 360 858
rect 466 220 496 858
rect 98 110 128 136
rect 234 110 264 136
rect 330 110 360 136
rect 466 110 496 136
<< polycont >>
rect 176 1546 210 1580
rect 272 1546 306 1580
rect 368 1546 402 1580
rect 464 1546 498 1580
rect 96 874 130 908
rect 232 874 266 908
rect 328 874 362 908
rect 464 874 498 908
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
rect 133 2315 167 2390
rect 133 1667 167 1683
rect 532 2315 566 2331
rect 176 1580 210 1596
rect 176 1202 210 1546
rect 272 1580 306 1596
rect 96 908 130 1168
rect 272 1118 306 1546
rect 266 1084 306 1118
rect 368 1580 402 1596
rect 96 858 130 874
rect 164 208 198 916
rect 232 908 266 1084
rect 368 1034 402 1546
rect 232 858 266 874
rect 362 1000 402 1034
rect 464 1580 498 1596
rect 464 1286 498 1546
rect 328 908 362 1000
rect 328 858 362 874
rect 396 208 430 916
rect 464 908 498 1252
rect 532 950 566 1667
rect 464 858 498 874
rect 53 192 87 208
rect 53 65 87 148
rect 164 132 198 148
rect 275 192 309 208
rect 275 65 309 148
rect 396 132 430 148
rect 507 192 541 208
rect 507 65 541 148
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
rect 96 1168 130 1202
rect 176 1168 210 1202
rect 232 1084 266 1118
rect 164 916 198 950
rect 328 1000 362 1034
rect 464 1252 498 1286
rect 396 916 430 950
rect 532 916 566 950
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
rect 441 1286 521 1295
rect 441 1252 464 1286
rect 498 1252 521 1286
rect 441 1243 521 1252
rect 73 1202 233 1211
rect 73 1168 96 1202
rect 130 1168 176 1202
rect 210 1168 233 1202
rect 73 1159 233 1168
rect 209 1118 329 1127
rect 209 1084 232 1118
rect 266 1084 329 1118
rect 209 1075 329 1084
rect 305 1034 425 1043
rect 305 1000 328 1034
rect 362 1000 425 1034
rect 305 991 425 1000
rect 141 950 589 959
rect 141 916 164 950
rect 198 916 396 950
rect 430 916 532 950
rect 566 916 589 950
rect 141 907 589 916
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
flabel metal1 73 1159 153 1211 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 209 1075 289 1127 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 305 991 385 1043 0 FreeSans 160 0 0 0 c
port 3 nsew
flabel metal1 441 1243 521 1295 0 FreeSans 160 0 0 0 d
port 4 nsew
flabel metal1 141 907 221 959 0 FreeSans 160 0 0 0 y
port 5 nsew
flabel metal1 0 2372 736 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 736 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
<< end >>
