magic
tech sky130A
magscale 1 2
timestamp 1797444014
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 736 2468
<< nmos >>
rect 123 136 153 220
rect 259 136 289 220
rect 355 136 385 220
rect 491 136 521 220
<< pmos >>
rect 123 2159 153 2327
rect 219 2159 249 2327
<< ndiff >>
rect 41 208 123 220
rect 41 148 53 208
rect 87 148 123 208
rect 41 136 123 148
rect 153 208 259 220
rect 153 148 189 208
rect 223 148 259 208
rect 153 136 259 148
rect 289 192 355 220
rect 289 148 300 192
rect 334 148 355 192
rect 289 136 355 148
rect 385 208 491 220
rect 385 148 421 208
rect 455 148 491 208
rect 385 136 491 148
rect 521 208 603 220
rect 521 148 557 208
rect 591 148 603 208
rect 521 136 603 148
<< pdiff >>
rect 41 2315 123 2327
rect 41 2171 53 2315
rect 87 2171 123 2315
rect 41 2159 123 2171
rect 153 2315 219 2327
rect 153 2187 164 2315
rect 198 2187 219 2315
rect 153 2159 219 2187
rect 249 2315 331 2327
rect 249 2171 285 2315
rect 319 2171 331 2315
rect 249 2159 331 2171
<< ndiffc >>
rect 53 148 87 208
rect 189 148 223 208
rect 300 148 334 192
rect 421 148 455 208
rect 557 148 591 208
<< pdiffc >>
rect 53 2171 87 2315
rect 164 2187 198 2315
rect 285 2171 319 2315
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
rect 123 2327 153 2353
rect 219 2327 249 2353
rect 123 1596 153 2159
rect 219 1596 249 2159
rect 111 1580 165 1596
rect 111 1546 121 1580
rect 155 1546 165 1580
rect 111 1530 165 1546
rect 207 1580 261 1596
rect 207 1546 217 1580
rect 251 1546 261 1580
rect 207 1530 261 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 247 908 301 924
rect 247 874 257 908
rect 291 874 301 908
rect 247 858 301 874
rect 343 908 397 924
rect 343 874 353 908
rect 387 874 397 908
rect 343 858 397 874
rect 479 908 533 924
rect 479 874 489 908
rect 523 874 533 908
rect 479 858 533 874
rect 123 220 153 858
rect 259 220 289 858
rect 355 220 385 858
rect 491 220 521 858
rect 123 110 153 136
rect 259 110 289 136
rect 355 110 385 136
rect 491 110 521 136
<< polycont >>
rect 121 1546 155 1580
rect 217 1546 251 1580
rect 121 874 155 908
rect 257 874 291 908
rect 353 874 387 908
rect 489 874 523 908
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
rect 53 2315 87 2331
rect 164 2315 198 2390
rect 164 2171 198 2187
rect 285 2315 319 2331
rect 53 1202 87 2171
rect 53 208 87 1168
rect 121 1580 155 1596
rect 121 950 155 1546
rect 217 1580 251 1596
rect 217 1118 251 1546
rect 285 1202 319 2171
rect 251 1084 291 1118
rect 121 908 155 916
rect 121 858 155 874
rect 53 132 87 148
rect 189 208 223 1000
rect 257 908 291 1084
rect 257 858 291 874
rect 353 908 387 916
rect 353 858 387 874
rect 421 208 455 1252
rect 489 908 523 1084
rect 489 858 523 874
rect 189 132 223 148
rect 300 192 334 208
rect 300 65 334 148
rect 421 132 455 148
rect 557 208 591 1168
rect 557 132 591 148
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
rect 53 1168 87 1202
rect 285 1168 319 1202
rect 421 1252 455 1286
rect 217 1084 251 1118
rect 121 916 155 950
rect 189 1000 223 1034
rect 353 916 387 950
rect 557 1168 591 1202
rect 489 1084 523 1118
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
rect 398 1286 478 1295
rect 398 1252 421 1286
rect 455 1252 478 1286
rect 398 1243 478 1252
rect 30 1202 614 1211
rect 30 1168 53 1202
rect 87 1168 285 1202
rect 319 1168 557 1202
rect 591 1168 614 1202
rect 30 1159 614 1168
rect 194 1118 546 1127
rect 194 1084 217 1118
rect 251 1084 489 1118
rect 523 1084 546 1118
rect 194 1075 546 1084
rect 166 1034 246 1043
rect 166 1000 189 1034
rect 223 1000 246 1034
rect 166 991 246 1000
rect 98 950 410 959
rect 98 916 121 950
rect 155 916 353 950
rect 387 916 410 950
rect 98 907 410 916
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
flabel metal1 98 907 178 959 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 194 1075 274 1127 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 30 1159 110 1211 0 FreeSans 160 0 0 0 y
port 3 nsew
flabel metal1 0 2372 736 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 736 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
