magic
tech sky130A
magscale 1 2
timestamp 1797407606
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 736 2468
<< nmos >>
rect 123 136 153 808
rect 219 136 249 808
<< pmos >>
rect 123 1655 153 2327
rect 219 1655 249 2327
rect 355 1655 385 2327
rect 451 1655 481 2327
<< ndiff >>
rect 41 796 123 808
rect 41 148 53 796
rect 87 148 123 796
rect 41 136 123 148
rect 153 780 219 808
rect 153 148 164 780
rect 198 148 219 780
rect 153 136 219 148
rect 249 796 331 808
rect 249 148 285 796
rect 319 148 331 796
rect 249 136 331 148
<< pdiff >>
rect 41 2315 123 2327
rect 41 1667 53 2315
rect 87 1667 123 2315
rect 41 1655 123 1667
rect 153 2315 219 2327
rect 153 1683 164 2315
rect 198 1683 219 2315
rect 153 1655 219 1683
rect 249 2315 355 2327
rect 249 1667 285 2315
rect 319 1667 355 2315
rect 249 1655 355 1667
rect 385 2315 451 2327
rect 385 1683 396 2315
rect 430 1683 451 2315
rect 385 1655 451 1683
rect 481 2315 563 2327
rect 481 1667 517 2315
rect 551 1667 563 2315
rect 481 1655 563 1667
<< ndiffc >>
rect 53 148 87 796
rect 164 148 198 780
rect 285 148 319 796
<< pdiffc >>
rect 53 1667 87 2315
rect 164 1683 198 2315
rect 285 1667 319 2315
rect 396 1683 430 2315
rect 517 1667 551 2315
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
rect 355 2327 385 2353
rect 451 2327 481 2353
rect 123 1596 153 1655
rect 219 1596 249 1655
rect 355 1596 385 1655
rect 451 1596 481 1655
rect 111 1580 165 1596
rect 111 1546 121 1580
rect 155 1546 165 1580
rect 111 1530 165 1546
rect 207 1580 261 1596
rect 207 1546 217 1580
rect 251 1546 261 1580
rect 207 1530 261 1546
rect 343 1580 397 1596
rect 343 1546 353 1580
rect 387 1546 397 1580
rect 343 1530 397 1546
rect 439 1580 493 1596
rect 439 1546 449 1580
rect 483 1546 493 1580
rect 439 1530 493 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 207 908 261 924
rect 207 874 217 908
rect 251 874 261 908
rect 207 858 261 874
rect 123 808 153 858
rect 219 808 249 858
rect 123 110 153 136
rect 219 110 249 136
<< polycont >>
rect 121 1546 155 1580
rect 217 1546 251 1580
rect 353 1546 387 1580
rect 449 1546 483 1580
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
rect 53 2315 87 2331
rect 164 2315 198 2390
rect 164 1667 198 1683
rect 285 2315 319 2331
rect 396 2315 430 2390
rect 396 1667 430 1683
rect 517 2315 551 2331
rect 53 950 87 1667
rect 53 796 87 916
rect 121 1580 155 1596
rect 121 1034 155 1546
rect 121 908 155 1000
rect 121 858 155 874
rect 217 1580 251 1596
rect 217 1034 251 1546
rect 217 908 251 1000
rect 217 858 251 874
rect 285 950 319 1667
rect 353 1580 387 1596
rect 353 1034 387 1546
rect 449 1580 483 1596
rect 449 1034 483 1546
rect 517 950 551 1667
rect 285 796 319 916
rect 53 132 87 148
rect 164 780 198 796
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
rect 53 916 87 950
rect 121 1000 155 1034
rect 217 1000 251 1034
rect 353 1000 387 1034
rect 449 1000 483 1034
rect 285 916 319 950
rect 517 916 551 950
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
rect 98 1034 506 1043
rect 98 1000 121 1034
rect 155 1000 217 1034
rect 251 1000 353 1034
rect 387 1000 449 1034
rect 483 1000 506 1034
rect 98 991 506 1000
rect 30 950 574 959
rect 30 916 53 950
rect 87 916 285 950
rect 319 916 517 950
rect 551 916 574 950
rect 30 907 574 916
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
flabel metal1 98 991 178 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2372 736 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 736 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
