magic
tech sky130A
magscale 1 2
timestamp 1797452989
<< checkpaint >>
rect -1260 -1260 3100 3728
<< metal1 >>
rect 0 2372 1840 2468
rect 534 1159 664 1211
rect 716 1159 722 1211
rect 902 1159 1032 1211
rect 1084 1159 1090 1211
rect 382 1075 388 1127
rect 440 1075 546 1127
rect 750 1075 756 1127
rect 808 1075 914 1127
rect 98 991 204 1043
rect 256 991 262 1043
rect 466 991 572 1043
rect 624 991 630 1043
rect 834 991 940 1043
rect 992 991 998 1043
rect 1118 991 1124 1043
rect 1176 991 1282 1043
rect 1486 991 1492 1043
rect 1544 991 1650 1043
rect 30 907 112 959
rect 164 907 170 959
rect 398 907 480 959
rect 532 907 538 959
rect 766 907 848 959
rect 900 907 906 959
rect 1134 907 1216 959
rect 1268 907 1274 959
rect 1502 907 1584 959
rect 1636 907 1642 959
rect 0 0 1840 96
<< via1 >>
rect 664 1159 716 1211
rect 1032 1159 1084 1211
rect 388 1075 440 1127
rect 756 1075 808 1127
rect 204 991 256 1043
rect 572 991 624 1043
rect 940 991 992 1043
rect 1124 991 1176 1043
rect 1492 991 1544 1043
rect 112 907 164 959
rect 480 907 532 959
rect 848 907 900 959
rect 1216 907 1268 959
rect 1584 907 1636 959
<< metal2 >>
rect 662 1211 718 1217
rect 662 1159 664 1211
rect 716 1159 718 1211
rect 386 1127 442 1133
rect 386 1075 388 1127
rect 440 1075 442 1127
rect 202 1043 258 1049
rect 202 991 204 1043
rect 256 991 258 1043
rect 110 959 166 965
rect 110 907 112 959
rect 164 907 166 959
rect 110 208 166 907
rect 202 334 258 991
rect 386 460 442 1075
rect 570 1043 626 1049
rect 570 991 572 1043
rect 624 991 626 1043
rect 386 395 442 404
rect 478 959 534 965
rect 478 907 480 959
rect 532 907 534 959
rect 202 269 258 278
rect 110 143 166 152
rect 478 208 534 907
rect 570 586 626 991
rect 570 521 626 530
rect 478 143 534 152
rect 662 208 718 1159
rect 1030 1211 1086 1217
rect 1030 1159 1032 1211
rect 1084 1159 1086 1211
rect 754 1127 810 1133
rect 754 1075 756 1127
rect 808 1075 810 1127
rect 754 586 810 1075
rect 938 1043 994 1049
rect 938 991 940 1043
rect 992 991 994 1043
rect 846 959 902 965
rect 846 907 848 959
rect 900 907 902 959
rect 846 712 902 907
rect 846 647 902 656
rect 754 521 810 530
rect 938 460 994 991
rect 938 395 994 404
rect 662 143 718 152
rect 1030 208 1086 1159
rect 1030 143 1086 152
rect 1122 1043 1178 1049
rect 1122 991 1124 1043
rect 1176 991 1178 1043
rect 1122 208 1178 991
rect 1490 1043 1546 1049
rect 1490 991 1492 1043
rect 1544 991 1546 1043
rect 1214 959 1270 965
rect 1214 907 1216 959
rect 1268 907 1270 959
rect 1214 334 1270 907
rect 1214 269 1270 278
rect 1490 334 1546 991
rect 1490 269 1546 278
rect 1582 959 1638 965
rect 1582 907 1584 959
rect 1636 907 1638 959
rect 1122 143 1178 152
rect 1582 208 1638 907
rect 1582 143 1638 152
<< via2 >>
rect 386 404 442 460
rect 202 278 258 334
rect 110 152 166 208
rect 570 530 626 586
rect 478 152 534 208
rect 846 656 902 712
rect 754 530 810 586
rect 938 404 994 460
rect 662 152 718 208
rect 1030 152 1086 208
rect 1214 278 1270 334
rect 1490 278 1546 334
rect 1122 152 1178 208
rect 1582 152 1638 208
<< metal3 >>
rect 841 712 1001 717
rect 841 656 846 712
rect 902 656 1001 712
rect 841 651 1001 656
rect 565 586 815 591
rect 565 530 570 586
rect 626 530 754 586
rect 810 530 815 586
rect 565 525 815 530
rect 381 460 999 465
rect 381 404 386 460
rect 442 404 938 460
rect 994 404 999 460
rect 381 399 999 404
rect 197 334 1551 339
rect 197 278 202 334
rect 258 278 1214 334
rect 1270 278 1490 334
rect 1546 278 1551 334
rect 197 273 1551 278
rect 105 208 539 213
rect 105 152 110 208
rect 166 152 478 208
rect 534 152 539 208
rect 105 147 539 152
rect 657 208 1183 213
rect 657 152 662 208
rect 718 152 1030 208
rect 1086 152 1122 208
rect 1178 152 1183 208
rect 657 147 1183 152
rect 1577 208 1737 213
rect 1577 152 1582 208
rect 1638 152 1737 208
rect 1577 147 1737 152
use inv XI1 ../gates
timestamp 1797452978
transform 1 0 1104 0 1 0
box 0 0 368 2468
use inv XI2 ../gates
timestamp 1797452978
transform 1 0 0 0 1 0
box 0 0 368 2468
use inv_x4 XO1 ../gates
timestamp 1797452979
transform 1 0 1472 0 1 0
box 0 0 368 2468
use tgate XT1 ../gates
timestamp 1797452981
transform 1 0 736 0 1 0
box 0 0 368 2468
use tgate XT2 ../gates
timestamp 1797452981
transform 1 0 368 0 1 0
box 0 0 368 2468
<< labels >>
flabel metal3 841 651 921 717 0 FreeSans 160 0 0 0 q
port 1 nsew
flabel metal3 381 399 461 465 0 FreeSans 160 0 0 0 armb
port 2 nsew
flabel metal3 565 525 645 591 0 FreeSans 160 0 0 0 arm
port 3 nsew
flabel metal3 1577 147 1657 213 0 FreeSans 160 0 0 0 ql
port 4 nsew
flabel metal1 0 2372 1840 2468 0 FreeSans 160 0 0 0 vdd
port 5 nsew
flabel metal1 0 0 1840 96 0 FreeSans 160 0 0 0 vss
port 6 nsew
flabel metal3 657 147 737 213 0 FreeSans 160 0 0 0 m
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 mb
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 mk
<< end >>
