magic
tech sky130A
magscale 1 2
timestamp 1797452987
<< checkpaint >>
rect -1260 -1260 5941 3728
<< nwell >>
rect 1656 1591 2024 2468
<< psubdiff >>
rect 1692 65 1988 73
rect 1692 31 1731 65
rect 1765 31 1823 65
rect 1857 31 1915 65
rect 1949 31 1988 65
rect 1692 23 1988 31
<< nsubdiff >>
rect 1692 2424 1988 2432
rect 1692 2390 1731 2424
rect 1765 2390 1823 2424
rect 1857 2390 1915 2424
rect 1949 2390 1988 2424
rect 1692 2382 1988 2390
<< psubdiffcont >>
rect 1731 31 1765 65
rect 1823 31 1857 65
rect 1915 31 1949 65
<< nsubdiffcont >>
rect 1731 2390 1765 2424
rect 1823 2390 1857 2424
rect 1915 2390 1949 2424
<< locali >>
rect 1692 2390 1731 2424
rect 1765 2390 1777 2424
rect 1811 2390 1823 2424
rect 1857 2390 1869 2424
rect 1903 2390 1915 2424
rect 1949 2390 1988 2424
rect 1692 31 1731 65
rect 1765 31 1777 65
rect 1811 31 1823 65
rect 1857 31 1869 65
rect 1903 31 1915 65
rect 1949 31 1988 65
<< viali >>
rect 1777 2390 1811 2424
rect 1869 2390 1903 2424
rect 1777 31 1811 65
rect 1869 31 1903 65
<< metal1 >>
rect 0 2424 4600 2468
rect 0 2390 1777 2424
rect 1811 2390 1869 2424
rect 1903 2390 4600 2424
rect 0 2372 4600 2390
rect 766 1075 848 1127
rect 900 1075 987 1127
rect 2054 1075 2136 1127
rect 2188 1075 2275 1127
rect 3613 1075 3700 1127
rect 3752 1075 3834 1127
rect 98 991 204 1043
rect 256 991 262 1043
rect 382 991 388 1043
rect 440 991 546 1043
rect 930 991 1032 1043
rect 1084 991 1090 1043
rect 1302 991 1308 1043
rect 1360 991 1466 1043
rect 2218 991 2320 1043
rect 2372 991 2378 1043
rect 2590 991 2596 1043
rect 2648 991 2754 1043
rect 3134 991 3240 1043
rect 3292 991 3298 1043
rect 3545 991 3608 1043
rect 3660 991 3670 1043
rect 4054 991 4160 1043
rect 4212 991 4218 1043
rect 4338 991 4344 1043
rect 4396 991 4502 1043
rect 30 907 112 959
rect 164 907 170 959
rect 398 907 480 959
rect 532 907 538 959
rect 750 907 756 959
rect 808 907 919 959
rect 1318 907 1400 959
rect 1452 907 1458 959
rect 2038 907 2044 959
rect 2096 907 2207 959
rect 2606 907 2688 959
rect 2740 907 2746 959
rect 3142 907 3148 959
rect 3200 907 3282 959
rect 3681 907 3792 959
rect 3844 907 3850 959
rect 4062 907 4068 959
rect 4120 907 4202 959
rect 4430 907 4436 959
rect 4488 907 4570 959
rect 0 65 4600 96
rect 0 31 1777 65
rect 1811 31 1869 65
rect 1903 31 4600 65
rect 0 0 4600 31
<< via1 >>
rect 848 1075 900 1127
rect 2136 1075 2188 1127
rect 3700 1075 3752 1127
rect 204 991 256 1043
rect 388 991 440 1043
rect 1032 991 1084 1043
rect 1308 991 1360 1043
rect 2320 991 2372 1043
rect 2596 991 2648 1043
rect 3240 991 3292 1043
rect 3608 991 3660 1043
rect 4160 991 4212 1043
rect 4344 991 4396 1043
rect 112 907 164 959
rect 480 907 532 959
rect 756 907 808 959
rect 1400 907 1452 959
rect 2044 907 2096 959
rect 2688 907 2740 959
rect 3148 907 3200 959
rect 3792 907 3844 959
rect 4068 907 4120 959
rect 4436 907 4488 959
<< metal2 >>
rect 1030 1468 1086 1477
rect 478 1216 534 1225
rect 202 1043 258 1049
rect 202 991 204 1043
rect 256 991 258 1043
rect 110 959 166 965
rect 110 907 112 959
rect 164 907 166 959
rect 110 208 166 907
rect 202 460 258 991
rect 202 395 258 404
rect 386 1043 442 1049
rect 386 991 388 1043
rect 440 991 442 1043
rect 110 143 166 152
rect 386 208 442 991
rect 478 959 534 1160
rect 478 907 480 959
rect 532 907 534 959
rect 478 901 534 907
rect 754 1216 810 1225
rect 754 959 810 1160
rect 754 907 756 959
rect 808 907 810 959
rect 754 901 810 907
rect 846 1127 902 1133
rect 846 1075 848 1127
rect 900 1075 902 1127
rect 846 712 902 1075
rect 1030 1043 1086 1412
rect 3238 1468 3294 1477
rect 2042 1216 2098 1225
rect 1030 991 1032 1043
rect 1084 991 1086 1043
rect 1030 985 1086 991
rect 1306 1043 1362 1049
rect 1306 991 1308 1043
rect 1360 991 1362 1043
rect 846 647 902 656
rect 1306 712 1362 991
rect 1306 647 1362 656
rect 1398 959 1454 965
rect 1398 907 1400 959
rect 1452 907 1454 959
rect 386 143 442 152
rect 1398 208 1454 907
rect 2042 959 2098 1160
rect 2318 1216 2374 1225
rect 2042 907 2044 959
rect 2096 907 2098 959
rect 2042 901 2098 907
rect 2134 1127 2190 1133
rect 2134 1075 2136 1127
rect 2188 1075 2190 1127
rect 1398 143 1454 152
rect 2134 208 2190 1075
rect 2318 1043 2374 1160
rect 2318 991 2320 1043
rect 2372 991 2374 1043
rect 2318 985 2374 991
rect 2594 1043 2650 1049
rect 2594 991 2596 1043
rect 2648 991 2650 1043
rect 2134 143 2190 152
rect 2594 208 2650 991
rect 3238 1043 3294 1412
rect 3698 1468 3754 1477
rect 3698 1127 3754 1412
rect 3698 1075 3700 1127
rect 3752 1075 3754 1127
rect 3698 1069 3754 1075
rect 3790 1216 3846 1225
rect 3238 991 3240 1043
rect 3292 991 3294 1043
rect 3238 985 3294 991
rect 3606 1043 3662 1049
rect 3606 991 3608 1043
rect 3660 991 3662 1043
rect 2686 959 2742 965
rect 2686 907 2688 959
rect 2740 907 2742 959
rect 2686 334 2742 907
rect 2686 269 2742 278
rect 3146 959 3202 965
rect 3146 907 3148 959
rect 3200 907 3202 959
rect 2594 143 2650 152
rect 3146 208 3202 907
rect 3606 712 3662 991
rect 3790 959 3846 1160
rect 3790 907 3792 959
rect 3844 907 3846 959
rect 3790 901 3846 907
rect 4066 1216 4122 1225
rect 4066 959 4122 1160
rect 4066 907 4068 959
rect 4120 907 4122 959
rect 4066 901 4122 907
rect 4158 1043 4214 1049
rect 4158 991 4160 1043
rect 4212 991 4214 1043
rect 3606 647 3662 656
rect 3146 143 3202 152
rect 4158 208 4214 991
rect 4342 1043 4398 1049
rect 4342 991 4344 1043
rect 4396 991 4398 1043
rect 4342 460 4398 991
rect 4342 395 4398 404
rect 4434 959 4490 965
rect 4434 907 4436 959
rect 4488 907 4490 959
rect 4158 143 4214 152
rect 4434 208 4490 907
rect 4434 143 4490 152
<< via2 >>
rect 1030 1412 1086 1468
rect 478 1160 534 1216
rect 202 404 258 460
rect 110 152 166 208
rect 754 1160 810 1216
rect 3238 1412 3294 1468
rect 2042 1160 2098 1216
rect 846 656 902 712
rect 1306 656 1362 712
rect 386 152 442 208
rect 2318 1160 2374 1216
rect 1398 152 1454 208
rect 2134 152 2190 208
rect 3698 1412 3754 1468
rect 3790 1160 3846 1216
rect 2686 278 2742 334
rect 2594 152 2650 208
rect 4066 1160 4122 1216
rect 3606 656 3662 712
rect 3146 152 3202 208
rect 4342 404 4398 460
rect 4158 152 4214 208
rect 4434 152 4490 208
<< metal3 >>
rect 1025 1468 3759 1473
rect 1025 1412 1030 1468
rect 1086 1412 3238 1468
rect 3294 1412 3698 1468
rect 3754 1412 3759 1468
rect 1025 1407 3759 1412
rect 373 1216 2103 1221
rect 373 1160 478 1216
rect 534 1160 754 1216
rect 810 1160 2042 1216
rect 2098 1160 2103 1216
rect 373 1155 2103 1160
rect 2313 1216 4127 1221
rect 2313 1160 2318 1216
rect 2374 1160 3790 1216
rect 3846 1160 4066 1216
rect 4122 1160 4127 1216
rect 2313 1155 4127 1160
rect 831 712 3667 717
rect 831 656 846 712
rect 902 656 1306 712
rect 1362 656 3606 712
rect 3662 656 3667 712
rect 831 651 3667 656
rect 197 460 357 465
rect 197 404 202 460
rect 258 404 357 460
rect 197 399 357 404
rect 4337 460 4497 465
rect 4337 404 4342 460
rect 4398 404 4497 460
rect 4337 399 4497 404
rect 2681 334 2841 339
rect 2681 278 2686 334
rect 2742 278 2841 334
rect 2681 273 2841 278
rect 105 208 447 213
rect 105 152 110 208
rect 166 152 386 208
rect 442 152 447 208
rect 105 147 447 152
rect 1393 208 1553 213
rect 1393 152 1398 208
rect 1454 152 1553 208
rect 1393 147 1553 152
rect 2129 208 2655 213
rect 2129 152 2134 208
rect 2190 152 2594 208
rect 2650 152 2655 208
rect 2129 147 2655 152
rect 3141 208 3301 213
rect 3141 152 3146 208
rect 3202 152 3301 208
rect 3141 147 3301 152
rect 4153 208 4495 213
rect 4153 152 4158 208
rect 4214 152 4434 208
rect 4490 152 4495 208
rect 4153 147 4495 152
use dll_trim_inv XA1 ../dll
timestamp 1797452987
transform 1 0 0 0 1 0
box 0 0 368 2468
use inv XA2 ../gates
timestamp 1797452978
transform 1 0 368 0 1 0
box 0 0 368 2468
use inv XB1 ../gates
timestamp 1797452978
transform -1 0 4600 0 1 0
box 0 0 368 2468
use inv XB2 ../gates
timestamp 1797452978
transform -1 0 4232 0 1 0
box 0 0 368 2468
use inv XF ../gates
timestamp 1797452978
transform -1 0 3312 0 1 0
box 0 0 368 2468
use nand2 XM1 ../gates
timestamp 1797452979
transform 1 0 736 0 1 0
box 0 0 552 2468
use nand2 XM2 ../gates
timestamp 1797452979
transform -1 0 3864 0 1 0
box 0 0 552 2468
use nand2 XN1 ../gates
timestamp 1797452979
transform 1 0 2024 0 1 0
box 0 0 552 2468
use inv XN2 ../gates
timestamp 1797452978
transform 1 0 2576 0 1 0
box 0 0 368 2468
use inv XS ../gates
timestamp 1797452978
transform 1 0 1288 0 1 0
box 0 0 368 2468
<< labels >>
flabel metal3 197 399 277 465 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal3 4337 399 4417 465 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal3 1393 147 1473 213 0 FreeSans 160 0 0 0 slow
port 3 nsew
flabel metal3 3141 147 3221 213 0 FreeSans 160 0 0 0 fast
port 4 nsew
flabel metal3 2681 273 2761 339 0 FreeSans 160 0 0 0 both
port 5 nsew
flabel metal1 0 2372 4600 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 4600 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
flabel metal3 373 1155 453 1221 0 FreeSans 160 0 0 0 ab
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 an
flabel metal3 2313 1155 2393 1221 0 FreeSans 160 0 0 0 bb
flabel metal3 4153 147 4233 213 0 FreeSans 160 0 0 0 bn
flabel metal3 2129 147 2209 213 0 FreeSans 160 0 0 0 nb
flabel metal3 831 651 911 717 0 FreeSans 160 0 0 0 o1
flabel metal3 1025 1407 1105 1473 0 FreeSans 160 0 0 0 o2
<< end >>
