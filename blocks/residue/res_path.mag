magic
tech sky130A
magscale 1 2
timestamp 1797452989
<< checkpaint >>
rect -1260 -1260 4112 3728
<< metal1 >>
rect 0 2372 2852 2468
rect 2330 1075 2412 1127
rect 2464 1075 2551 1127
rect 113 991 204 1043
rect 256 991 262 1043
rect 474 991 480 1043
rect 532 991 653 1043
rect 934 991 940 1043
rect 992 991 1113 1043
rect 1394 991 1400 1043
rect 1452 991 1573 1043
rect 1854 991 1860 1043
rect 1912 991 2033 1043
rect 2494 991 2596 1043
rect 2648 991 2654 1043
rect 30 907 112 959
rect 164 907 170 959
rect 490 907 572 959
rect 624 907 630 959
rect 950 907 1032 959
rect 1084 907 1090 959
rect 1410 907 1492 959
rect 1544 907 1550 959
rect 1870 907 1952 959
rect 2004 907 2010 959
rect 2314 907 2320 959
rect 2372 907 2483 959
rect 0 0 2852 96
<< via1 >>
rect 2412 1075 2464 1127
rect 204 991 256 1043
rect 480 991 532 1043
rect 940 991 992 1043
rect 1400 991 1452 1043
rect 1860 991 1912 1043
rect 2596 991 2648 1043
rect 112 907 164 959
rect 572 907 624 959
rect 1032 907 1084 959
rect 1492 907 1544 959
rect 1952 907 2004 959
rect 2320 907 2372 959
<< metal2 >>
rect 2410 1127 2466 1133
rect 2410 1075 2412 1127
rect 2464 1075 2466 1127
rect 202 1043 258 1049
rect 202 991 204 1043
rect 256 991 258 1043
rect 110 959 166 965
rect 110 907 112 959
rect 164 907 166 959
rect 110 208 166 907
rect 202 334 258 991
rect 202 269 258 278
rect 478 1043 534 1049
rect 478 991 480 1043
rect 532 991 534 1043
rect 110 143 166 152
rect 478 208 534 991
rect 938 1043 994 1049
rect 938 991 940 1043
rect 992 991 994 1043
rect 570 959 626 965
rect 570 907 572 959
rect 624 907 626 959
rect 570 334 626 907
rect 570 269 626 278
rect 938 334 994 991
rect 1398 1043 1454 1049
rect 1398 991 1400 1043
rect 1452 991 1454 1043
rect 938 269 994 278
rect 1030 959 1086 965
rect 1030 907 1032 959
rect 1084 907 1086 959
rect 478 143 534 152
rect 1030 208 1086 907
rect 1030 143 1086 152
rect 1398 208 1454 991
rect 1858 1043 1914 1049
rect 1858 991 1860 1043
rect 1912 991 1914 1043
rect 1490 959 1546 965
rect 1490 907 1492 959
rect 1544 907 1546 959
rect 1490 334 1546 907
rect 1490 269 1546 278
rect 1858 334 1914 991
rect 1858 269 1914 278
rect 1950 959 2006 965
rect 1950 907 1952 959
rect 2004 907 2006 959
rect 1398 143 1454 152
rect 1950 208 2006 907
rect 1950 143 2006 152
rect 2318 959 2374 965
rect 2318 907 2320 959
rect 2372 907 2374 959
rect 2318 208 2374 907
rect 2410 334 2466 1075
rect 2410 269 2466 278
rect 2594 1043 2650 1049
rect 2594 991 2596 1043
rect 2648 991 2650 1043
rect 2318 143 2374 152
rect 2594 208 2650 991
rect 2594 143 2650 152
<< via2 >>
rect 202 278 258 334
rect 110 152 166 208
rect 570 278 626 334
rect 938 278 994 334
rect 478 152 534 208
rect 1030 152 1086 208
rect 1490 278 1546 334
rect 1858 278 1914 334
rect 1398 152 1454 208
rect 1950 152 2006 208
rect 2410 278 2466 334
rect 2318 152 2374 208
rect 2594 152 2650 208
<< metal3 >>
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 565 334 999 339
rect 565 278 570 334
rect 626 278 938 334
rect 994 278 999 334
rect 565 273 999 278
rect 1485 334 1919 339
rect 1485 278 1490 334
rect 1546 278 1858 334
rect 1914 278 1919 334
rect 1485 273 1919 278
rect 2405 334 2565 339
rect 2405 278 2410 334
rect 2466 278 2565 334
rect 2405 273 2565 278
rect 105 208 539 213
rect 105 152 110 208
rect 166 152 478 208
rect 534 152 539 208
rect 105 147 539 152
rect 1025 208 1459 213
rect 1025 152 1030 208
rect 1086 152 1398 208
rect 1454 152 1459 208
rect 1025 147 1459 152
rect 1945 208 2379 213
rect 1945 152 1950 208
rect 2006 152 2318 208
rect 2374 152 2379 208
rect 1945 147 2379 152
rect 2589 208 2749 213
rect 2589 152 2594 208
rect 2650 152 2749 208
rect 2589 147 2749 152
use inv_d XD1 ../gates
timestamp 1797452983
transform 1 0 0 0 1 0
box 0 0 460 2468
use inv_d XD2 ../gates
timestamp 1797452983
transform 1 0 460 0 1 0
box 0 0 460 2468
use inv_d XD3 ../gates
timestamp 1797452983
transform 1 0 920 0 1 0
box 0 0 460 2468
use inv_d XD4 ../gates
timestamp 1797452983
transform 1 0 1380 0 1 0
box 0 0 460 2468
use inv_d XD5 ../gates
timestamp 1797452983
transform 1 0 1840 0 1 0
box 0 0 460 2468
use nand2 XG ../gates
timestamp 1797452979
transform 1 0 2300 0 1 0
box 0 0 552 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 pb
port 1 nsew
flabel metal3 2589 147 2669 213 0 FreeSans 160 0 0 0 sel
port 2 nsew
flabel metal3 2405 273 2485 339 0 FreeSans 160 0 0 0 g
port 3 nsew
flabel metal1 0 2372 2852 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 2852 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 d1
flabel metal3 565 273 645 339 0 FreeSans 160 0 0 0 d2
flabel metal3 1025 147 1105 213 0 FreeSans 160 0 0 0 d3
flabel metal3 1485 273 1565 339 0 FreeSans 160 0 0 0 d4
flabel metal3 1945 147 2025 213 0 FreeSans 160 0 0 0 dph
<< end >>
