magic
tech sky130A
magscale 1 2
timestamp 1797452990
<< checkpaint >>
rect -1260 -1260 3100 3728
<< metal1 >>
rect 0 2372 1840 2468
rect 30 1075 112 1127
rect 164 1075 251 1127
rect 582 1075 664 1127
rect 716 1075 803 1127
rect 194 991 296 1043
rect 348 991 354 1043
rect 746 991 848 1043
rect 900 991 906 1043
rect 1118 991 1124 1043
rect 1176 991 1282 1043
rect 1486 991 1492 1043
rect 1544 991 1650 1043
rect 98 907 204 959
rect 256 907 262 959
rect 566 907 572 959
rect 624 907 735 959
rect 1134 907 1216 959
rect 1268 907 1274 959
rect 1502 907 1584 959
rect 1636 907 1642 959
rect 0 0 1840 96
<< via1 >>
rect 112 1075 164 1127
rect 664 1075 716 1127
rect 296 991 348 1043
rect 848 991 900 1043
rect 1124 991 1176 1043
rect 1492 991 1544 1043
rect 204 907 256 959
rect 572 907 624 959
rect 1216 907 1268 959
rect 1584 907 1636 959
<< metal2 >>
rect 110 1127 166 1133
rect 110 1075 112 1127
rect 164 1075 166 1127
rect 110 208 166 1075
rect 662 1127 718 1133
rect 662 1075 664 1127
rect 716 1075 718 1127
rect 294 1043 350 1049
rect 294 991 296 1043
rect 348 991 350 1043
rect 202 959 258 965
rect 202 907 204 959
rect 256 907 258 959
rect 202 334 258 907
rect 294 460 350 991
rect 294 395 350 404
rect 570 959 626 965
rect 570 907 572 959
rect 624 907 626 959
rect 202 269 258 278
rect 110 143 166 152
rect 570 208 626 907
rect 662 460 718 1075
rect 662 395 718 404
rect 846 1043 902 1049
rect 846 991 848 1043
rect 900 991 902 1043
rect 846 334 902 991
rect 846 269 902 278
rect 1122 1043 1178 1049
rect 1122 991 1124 1043
rect 1176 991 1178 1043
rect 570 143 626 152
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
rect 294 404 350 460
rect 202 278 258 334
rect 110 152 166 208
rect 662 404 718 460
rect 846 278 902 334
rect 570 152 626 208
rect 1214 278 1270 334
rect 1490 278 1546 334
rect 1122 152 1178 208
rect 1582 152 1638 208
<< metal3 >>
rect 289 460 723 465
rect 289 404 294 460
rect 350 404 662 460
rect 718 404 723 460
rect 289 399 723 404
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 841 334 1001 339
rect 841 278 846 334
rect 902 278 1001 334
rect 841 273 1001 278
rect 1209 334 1551 339
rect 1209 278 1214 334
rect 1270 278 1490 334
rect 1546 278 1551 334
rect 1209 273 1551 278
rect 105 208 1183 213
rect 105 152 110 208
rect 166 152 570 208
rect 626 152 1122 208
rect 1178 152 1183 208
rect 105 147 1183 152
rect 1577 208 1737 213
rect 1577 152 1582 208
rect 1638 152 1737 208
rect 1577 147 1737 152
use inv XB1 ../gates
timestamp 1797452978
transform 1 0 1104 0 1 0
box 0 0 368 2468
use inv_x4 XB2 ../gates
timestamp 1797452979
transform 1 0 1472 0 1 0
box 0 0 368 2468
use nand2 XL1 ../gates
timestamp 1797452979
transform 1 0 0 0 1 0
box 0 0 552 2468
use nand2 XL2 ../gates
timestamp 1797452979
transform 1 0 552 0 1 0
box 0 0 552 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 fa
port 1 nsew
flabel metal3 841 273 921 339 0 FreeSans 160 0 0 0 rstb
port 2 nsew
flabel metal3 1577 147 1657 213 0 FreeSans 160 0 0 0 out
port 3 nsew
flabel metal1 0 2372 1840 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 1840 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 q
flabel metal3 289 399 369 465 0 FreeSans 160 0 0 0 qb
flabel metal3 1209 273 1289 339 0 FreeSans 160 0 0 0 qn
<< end >>
