magic
tech sky130A
magscale 1 2
timestamp 1797452991
<< checkpaint >>
rect -1260 -1260 4204 3728
<< metal1 >>
rect 0 2446 2944 2468
rect 0 2394 296 2446
rect 348 2394 1768 2446
rect 1820 2394 2944 2446
rect 0 2372 2944 2394
rect 30 1159 112 1211
rect 164 1159 614 1211
rect 1502 1159 1584 1211
rect 1636 1159 2086 1211
rect 194 1075 296 1127
rect 348 1075 546 1127
rect 930 1075 1032 1127
rect 1084 1075 1297 1127
rect 1666 1075 1768 1127
rect 1820 1075 2018 1127
rect 2402 1075 2504 1127
rect 2556 1075 2769 1127
rect 750 991 756 1043
rect 808 991 1161 1043
rect 2222 991 2228 1043
rect 2280 991 2633 1043
rect 98 907 204 959
rect 256 907 410 959
rect 766 907 848 959
rect 900 907 1093 959
rect 1486 907 1492 959
rect 1544 907 1882 959
rect 2238 907 2320 959
rect 2372 907 2565 959
rect 0 74 2944 96
rect 0 22 1032 74
rect 1084 22 2504 74
rect 2556 22 2944 74
rect 0 0 2944 22
<< via1 >>
rect 296 2394 348 2446
rect 1768 2394 1820 2446
rect 112 1159 164 1211
rect 1584 1159 1636 1211
rect 296 1075 348 1127
rect 1032 1075 1084 1127
rect 1768 1075 1820 1127
rect 2504 1075 2556 1127
rect 756 991 808 1043
rect 2228 991 2280 1043
rect 204 907 256 959
rect 848 907 900 959
rect 1492 907 1544 959
rect 2320 907 2372 959
rect 1032 22 1084 74
rect 2504 22 2556 74
<< metal2 >>
rect 294 2446 350 2452
rect 294 2394 296 2446
rect 348 2394 350 2446
rect 110 1211 166 1217
rect 110 1159 112 1211
rect 164 1159 166 1211
rect 110 208 166 1159
rect 294 1127 350 2394
rect 1766 2446 1822 2452
rect 1766 2394 1768 2446
rect 1820 2394 1822 2446
rect 1582 1211 1638 1217
rect 1582 1159 1584 1211
rect 1636 1159 1638 1211
rect 294 1075 296 1127
rect 348 1075 350 1127
rect 294 1069 350 1075
rect 1030 1127 1086 1133
rect 1030 1075 1032 1127
rect 1084 1075 1086 1127
rect 754 1043 810 1049
rect 754 991 756 1043
rect 808 991 810 1043
rect 202 959 258 965
rect 202 907 204 959
rect 256 907 258 959
rect 202 334 258 907
rect 202 269 258 278
rect 110 143 166 152
rect 754 208 810 991
rect 846 959 902 965
rect 846 907 848 959
rect 900 907 902 959
rect 846 334 902 907
rect 846 269 902 278
rect 754 143 810 152
rect 1030 74 1086 1075
rect 1490 959 1546 965
rect 1490 907 1492 959
rect 1544 907 1546 959
rect 1490 334 1546 907
rect 1490 269 1546 278
rect 1582 208 1638 1159
rect 1766 1127 1822 2394
rect 1766 1075 1768 1127
rect 1820 1075 1822 1127
rect 1766 1069 1822 1075
rect 2502 1127 2558 1133
rect 2502 1075 2504 1127
rect 2556 1075 2558 1127
rect 1582 143 1638 152
rect 2226 1043 2282 1049
rect 2226 991 2228 1043
rect 2280 991 2282 1043
rect 2226 208 2282 991
rect 2318 959 2374 965
rect 2318 907 2320 959
rect 2372 907 2374 959
rect 2318 334 2374 907
rect 2318 269 2374 278
rect 2226 143 2282 152
rect 1030 22 1032 74
rect 1084 22 1086 74
rect 1030 16 1086 22
rect 2502 74 2558 1075
rect 2502 22 2504 74
rect 2556 22 2558 74
rect 2502 16 2558 22
<< via2 >>
rect 202 278 258 334
rect 110 152 166 208
rect 846 278 902 334
rect 754 152 810 208
rect 1490 278 1546 334
rect 1582 152 1638 208
rect 2318 278 2374 334
rect 2226 152 2282 208
<< metal3 >>
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 841 334 1551 339
rect 841 278 846 334
rect 902 278 1490 334
rect 1546 278 1551 334
rect 841 273 1551 278
rect 2313 334 2473 339
rect 2313 278 2318 334
rect 2374 278 2473 334
rect 2313 273 2473 278
rect 105 208 815 213
rect 105 152 110 208
rect 166 152 754 208
rect 810 152 815 208
rect 105 147 815 152
rect 1577 208 2287 213
rect 1577 152 1582 208
rect 1638 152 2226 208
rect 2282 152 2287 208
rect 1577 147 2287 152
use nand2s XT1 ../gates
timestamp 1797452982
transform 1 0 0 0 1 0
box 0 0 736 2468
use nor2s XT2 ../gates
timestamp 1797452982
transform 1 0 736 0 1 0
box 0 0 736 2468
use nand2s XT3 ../gates
timestamp 1797452982
transform 1 0 1472 0 1 0
box 0 0 736 2468
use nor2s XT4 ../gates
timestamp 1797452982
transform 1 0 2208 0 1 0
box 0 0 736 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 g
port 1 nsew
flabel metal3 2313 273 2393 339 0 FreeSans 160 0 0 0 fa
port 2 nsew
flabel metal1 0 2372 2944 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 2944 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 h
flabel metal3 841 273 921 339 0 FreeSans 160 0 0 0 j
flabel metal3 1577 147 1657 213 0 FreeSans 160 0 0 0 k
<< end >>
