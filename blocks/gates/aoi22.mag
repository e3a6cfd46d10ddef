magic
tech sky130A
magscale 1 2
timestamp 1797444017
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 828 2468
<< nmos >>
rect 123 136 153 304
rect 259 136 289 304
rect 355 136 385 304
rect 491 136 521 304
<< pmos >>
rect 193 1991 223 2327
rect 289 1991 319 2327
rect 425 1991 455 2327
rect 561 1991 591 2327
<< ndiff >>
rect 41 292 123 304
rect 41 148 53 292
rect 87 148 123 292
rect 41 136 123 148
rect 153 292 259 304
rect 153 148 189 292
rect 223 148 259 292
rect 153 136 259 148
rect 289 276 355 304
rect 289 148 300 276
rect 334 148 355 276
rect 289 136 355 148
rect 385 292 491 304
rect 385 148 421 292
rect 455 148 491 292
rect 385 136 491 148
rect 521 292 603 304
rect 521 148 557 292
rect 591 148 603 292
rect 521 136 603 148
<< pdiff >>
rect 111 2315 193 2327
rect 111 2003 123 2315
rect 157 2003 193 2315
rect 111 1991 193 2003
rect 223 2315 289 2327
rect 223 2019 234 2315
rect 268 2019 289 2315
rect 223 1991 289 2019
rect 319 2315 425 2327
rect 319 2003 355 2315
rect 389 2003 425 2315
rect 319 1991 425 2003
rect 455 2315 561 2327
rect 455 2003 491 2315
rect 525 2003 561 2315
rect 455 1991 561 2003
rect 591 2315 673 2327
rect 591 2003 627 2315
rect 661 2003 673 2315
rect 591 1991 673 2003
<< ndiffc >>
rect 53 148 87 292
rect 189 148 223 292
rect 300 148 334 276
rect 421 148 455 292
rect 557 148 591 292
<< pdiffc >>
rect 123 2003 157 2315
rect 234 2019 268 2315
rect 355 2003 389 2315
rect 491 2003 525 2315
rect 627 2003 661 2315
<< psubdiff >>
rect 36 65 792 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 535 65
rect 569 31 627 65
rect 661 31 719 65
rect 753 31 792 65
rect 36 23 792 31
<< nsubdiff >>
rect 36 2424 792 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 443 2424
rect 477 2390 535 2424
rect 569 2390 627 2424
rect 661 2390 719 2424
rect 753 2390 792 2424
rect 36 2382 792 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
rect 443 31 477 65
rect 535 31 569 65
rect 627 31 661 65
rect 719 31 753 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
rect 351 2390 385 2424
rect 443 2390 477 2424
rect 535 2390 569 2424
rect 627 2390 661 2424
rect 719 2390 753 2424
<< poly >>
rect 193 2327 223 2353
rect 289 2327 319 2353
rect 425 2327 455 2353
rect 561 2327 591 2353
rect 193 1596 223 1991
rect 289 1596 319 1991
rect 425 1596 455 1991
rect 561 1596 591 1991
rect 181 1580 235 1596
rect 181 1546 191 1580
rect 225 1546 235 1580
rect 181 1530 235 1546
rect 277 1580 331 1596
rect 277 1546 287 1580
rect 321 1546 331 1580
rect 277 1530 331 1546
rect 413 1580 467 1596
rect 413 1546 423 1580
rect 457 1546 467 1580
rect 413 1530 467 1546
rect 549 1580 603 1596
rect 549 1546 559 1580
rect 593 1546 603 1580
rect 549 1530 603 1546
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
rect 123 304 153 858
rect 259 304 289 858
rect 355 304 385 858
rect 491 304 521 858
rect 123 110 153 136
rect 259 110 289 136
rect 355 110 385 136
rect 491 110 521 136
<< polycont >>
rect 191 1546 225 1580
rect 287 1546 321 1580
rect 423 1546 457 1580
rect 559 1546 593 1580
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
rect 661 2390 673 2424
rect 707 2390 719 2424
rect 753 2390 792 2424
rect 123 2315 157 2331
rect 234 2315 268 2390
rect 234 2003 268 2019
rect 355 2315 389 2331
rect 123 1538 157 2003
rect 191 1580 225 1596
rect 191 1454 225 1546
rect 155 1420 225 1454
rect 287 1580 321 1596
rect 53 292 87 1168
rect 121 908 155 1420
rect 287 1370 321 1546
rect 355 1538 389 2003
rect 491 2315 525 2331
rect 423 1580 457 1596
rect 291 1336 321 1370
rect 121 858 155 874
rect 53 132 87 148
rect 189 292 223 916
rect 257 908 291 1336
rect 257 858 291 874
rect 353 908 387 1252
rect 423 1118 457 1546
rect 491 1202 525 2003
rect 627 2315 661 2331
rect 559 1580 593 1596
rect 559 1286 593 1546
rect 627 1538 661 2003
rect 525 1168 591 1202
rect 457 1084 523 1118
rect 353 858 387 874
rect 421 292 455 1000
rect 489 908 523 1084
rect 489 858 523 874
rect 189 132 223 148
rect 300 276 334 292
rect 300 65 334 148
rect 421 132 455 148
rect 557 292 591 1168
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
rect 661 31 673 65
rect 707 31 719 65
rect 753 31 792 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 397 2390 431 2424
rect 489 2390 523 2424
rect 581 2390 615 2424
rect 673 2390 707 2424
rect 123 1504 157 1538
rect 121 1420 155 1454
rect 53 1168 87 1202
rect 355 1504 389 1538
rect 257 1336 291 1370
rect 189 916 223 950
rect 353 1252 387 1286
rect 627 1504 661 1538
rect 559 1252 593 1286
rect 491 1168 525 1202
rect 423 1084 457 1118
rect 421 1000 455 1034
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
rect 489 31 523 65
rect 581 31 615 65
rect 673 31 707 65
<< metal1 >>
rect 0 2424 828 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 397 2424
rect 431 2390 489 2424
rect 523 2390 581 2424
rect 615 2390 673 2424
rect 707 2390 828 2424
rect 0 2372 828 2390
rect 100 1538 684 1547
rect 100 1504 123 1538
rect 157 1504 355 1538
rect 389 1504 627 1538
rect 661 1504 684 1538
rect 100 1495 684 1504
rect 98 1454 248 1463
rect 98 1420 121 1454
rect 155 1420 248 1454
rect 98 1411 248 1420
rect 234 1370 344 1379
rect 234 1336 257 1370
rect 291 1336 344 1370
rect 234 1327 344 1336
rect 330 1286 616 1295
rect 330 1252 353 1286
rect 387 1252 559 1286
rect 593 1252 616 1286
rect 330 1243 616 1252
rect 30 1202 614 1211
rect 30 1168 53 1202
rect 87 1168 491 1202
rect 525 1168 614 1202
rect 30 1159 614 1168
rect 400 1118 546 1127
rect 400 1084 423 1118
rect 457 1084 546 1118
rect 400 1075 546 1084
rect 398 1034 478 1043
rect 398 1000 421 1034
rect 455 1000 478 1034
rect 398 991 478 1000
rect 166 950 246 959
rect 166 916 189 950
rect 223 916 246 950
rect 166 907 246 916
rect 0 65 828 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 489 65
rect 523 31 581 65
rect 615 31 673 65
rect 707 31 828 65
rect 0 0 828 31
<< labels >>
flabel metal1 98 1411 178 1463 0 FreeSans 160 0 0 0 a1
port 1 nsew
flabel metal1 234 1327 314 1379 0 FreeSans 160 0 0 0 a2
port 2 nsew
flabel metal1 400 1075 480 1127 0 FreeSans 160 0 0 0 b1
port 3 nsew
flabel metal1 330 1243 410 1295 0 FreeSans 160 0 0 0 b2
port 4 nsew
flabel metal1 30 1159 110 1211 0 FreeSans 160 0 0 0 y
port 5 nsew
flabel metal1 0 2372 828 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 828 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
<< end >>
