magic
tech sky130A
magscale 1 2
timestamp 1797452985
<< checkpaint >>
rect -1260 -1260 6044 3728
<< metal1 >>
rect 0 2372 4784 2468
rect 1270 1159 1400 1211
rect 1452 1159 1458 1211
rect 2558 1159 2688 1211
rect 2740 1159 2746 1211
rect 2926 1159 3056 1211
rect 3108 1159 3114 1211
rect 4214 1159 4344 1211
rect 4396 1159 4402 1211
rect 1118 1075 1124 1127
rect 1176 1075 1282 1127
rect 1502 1075 1584 1127
rect 1636 1075 1723 1127
rect 2406 1075 2412 1127
rect 2464 1075 2570 1127
rect 2774 1075 2780 1127
rect 2832 1075 2938 1127
rect 3234 1075 3240 1127
rect 3292 1075 3417 1127
rect 4062 1075 4068 1127
rect 4120 1075 4226 1127
rect 98 991 204 1043
rect 256 991 262 1043
rect 382 991 388 1043
rect 440 991 546 1043
rect 750 991 756 1043
rect 808 991 914 1043
rect 1202 991 1308 1043
rect 1360 991 1366 1043
rect 1666 991 1768 1043
rect 1820 991 1826 1043
rect 2038 991 2044 1043
rect 2096 991 2202 1043
rect 2490 991 2596 1043
rect 2648 991 2654 1043
rect 2858 991 2964 1043
rect 3016 991 3022 1043
rect 3201 991 3332 1043
rect 3384 991 3390 1043
rect 3694 991 3700 1043
rect 3752 991 3858 1043
rect 4146 991 4252 1043
rect 4304 991 4310 1043
rect 4430 991 4436 1043
rect 4488 991 4594 1043
rect 30 907 112 959
rect 164 907 170 959
rect 398 907 480 959
rect 532 907 538 959
rect 766 907 848 959
rect 900 907 906 959
rect 1134 907 1216 959
rect 1268 907 1274 959
rect 1486 907 1492 959
rect 1544 907 1655 959
rect 2054 907 2136 959
rect 2188 907 2194 959
rect 2422 907 2504 959
rect 2556 907 2562 959
rect 2790 907 2872 959
rect 2924 907 2930 959
rect 3142 907 3148 959
rect 3200 907 3485 959
rect 3710 907 3792 959
rect 3844 907 3850 959
rect 4078 907 4160 959
rect 4212 907 4218 959
rect 4446 907 4528 959
rect 4580 907 4586 959
rect 0 0 4784 96
<< via1 >>
rect 1400 1159 1452 1211
rect 2688 1159 2740 1211
rect 3056 1159 3108 1211
rect 4344 1159 4396 1211
rect 1124 1075 1176 1127
rect 1584 1075 1636 1127
rect 2412 1075 2464 1127
rect 2780 1075 2832 1127
rect 3240 1075 3292 1127
rect 4068 1075 4120 1127
rect 204 991 256 1043
rect 388 991 440 1043
rect 756 991 808 1043
rect 1308 991 1360 1043
rect 1768 991 1820 1043
rect 2044 991 2096 1043
rect 2596 991 2648 1043
rect 2964 991 3016 1043
rect 3332 991 3384 1043
rect 3700 991 3752 1043
rect 4252 991 4304 1043
rect 4436 991 4488 1043
rect 112 907 164 959
rect 480 907 532 959
rect 848 907 900 959
rect 1216 907 1268 959
rect 1492 907 1544 959
rect 2136 907 2188 959
rect 2504 907 2556 959
rect 2872 907 2924 959
rect 3148 907 3200 959
rect 3792 907 3844 959
rect 4160 907 4212 959
rect 4528 907 4580 959
<< metal2 >>
rect 1398 1211 1454 1217
rect 1398 1159 1400 1211
rect 1452 1159 1454 1211
rect 1122 1127 1178 1133
rect 1122 1075 1124 1127
rect 1176 1075 1178 1127
rect 202 1043 258 1049
rect 202 991 204 1043
rect 256 991 258 1043
rect 110 959 166 965
rect 110 907 112 959
rect 164 907 166 959
rect 110 208 166 907
rect 202 334 258 991
rect 202 269 258 278
rect 386 1043 442 1049
rect 386 991 388 1043
rect 440 991 442 1043
rect 110 143 166 152
rect 386 208 442 991
rect 754 1043 810 1049
rect 754 991 756 1043
rect 808 991 810 1043
rect 478 959 534 965
rect 478 907 480 959
rect 532 907 534 959
rect 478 334 534 907
rect 754 460 810 991
rect 846 959 902 965
rect 846 907 848 959
rect 900 907 902 959
rect 846 586 902 907
rect 846 521 902 530
rect 754 395 810 404
rect 478 269 534 278
rect 1122 334 1178 1075
rect 1306 1043 1362 1049
rect 1306 991 1308 1043
rect 1360 991 1362 1043
rect 1214 959 1270 965
rect 1214 907 1216 959
rect 1268 907 1270 959
rect 1214 712 1270 907
rect 1214 647 1270 656
rect 1122 269 1178 278
rect 386 143 442 152
rect 1306 208 1362 991
rect 1398 838 1454 1159
rect 2686 1211 2742 1217
rect 2686 1159 2688 1211
rect 2740 1159 2742 1211
rect 1582 1127 1638 1133
rect 1582 1075 1584 1127
rect 1636 1075 1638 1127
rect 1398 773 1454 782
rect 1490 959 1546 965
rect 1490 907 1492 959
rect 1544 907 1546 959
rect 1490 838 1546 907
rect 1490 773 1546 782
rect 1582 712 1638 1075
rect 2410 1127 2466 1133
rect 2410 1075 2412 1127
rect 2464 1075 2466 1127
rect 1582 647 1638 656
rect 1766 1043 1822 1049
rect 1766 991 1768 1043
rect 1820 991 1822 1043
rect 1766 586 1822 991
rect 2042 1043 2098 1049
rect 2042 991 2044 1043
rect 2096 991 2098 1043
rect 2042 712 2098 991
rect 2042 647 2098 656
rect 2134 959 2190 965
rect 2134 907 2136 959
rect 2188 907 2190 959
rect 1766 521 1822 530
rect 2134 586 2190 907
rect 2134 521 2190 530
rect 1306 143 1362 152
rect 2410 208 2466 1075
rect 2594 1043 2650 1049
rect 2594 991 2596 1043
rect 2648 991 2650 1043
rect 2502 959 2558 965
rect 2502 907 2504 959
rect 2556 907 2558 959
rect 2502 586 2558 907
rect 2502 521 2558 530
rect 2594 334 2650 991
rect 2686 838 2742 1159
rect 3054 1211 3110 1217
rect 3054 1159 3056 1211
rect 3108 1159 3110 1211
rect 2686 773 2742 782
rect 2778 1127 2834 1133
rect 2778 1075 2780 1127
rect 2832 1075 2834 1127
rect 2594 269 2650 278
rect 2410 143 2466 152
rect 2778 208 2834 1075
rect 2962 1043 3018 1049
rect 2962 991 2964 1043
rect 3016 991 3018 1043
rect 2870 959 2926 965
rect 2870 907 2872 959
rect 2924 907 2926 959
rect 2870 712 2926 907
rect 2870 647 2926 656
rect 2962 334 3018 991
rect 3054 586 3110 1159
rect 4342 1211 4398 1217
rect 4342 1159 4344 1211
rect 4396 1159 4398 1211
rect 3238 1127 3294 1133
rect 3238 1075 3240 1127
rect 3292 1075 3294 1127
rect 3146 959 3202 965
rect 3146 907 3148 959
rect 3200 907 3202 959
rect 3146 712 3202 907
rect 3146 647 3202 656
rect 3054 521 3110 530
rect 3238 460 3294 1075
rect 4066 1127 4122 1133
rect 4066 1075 4068 1127
rect 4120 1075 4122 1127
rect 3330 1043 3386 1049
rect 3330 991 3332 1043
rect 3384 991 3386 1043
rect 3330 586 3386 991
rect 3698 1043 3754 1049
rect 3698 991 3700 1043
rect 3752 991 3754 1043
rect 3698 712 3754 991
rect 3698 647 3754 656
rect 3790 959 3846 965
rect 3790 907 3792 959
rect 3844 907 3846 959
rect 3330 521 3386 530
rect 3238 395 3294 404
rect 3790 460 3846 907
rect 3790 395 3846 404
rect 2962 269 3018 278
rect 4066 334 4122 1075
rect 4250 1043 4306 1049
rect 4250 991 4252 1043
rect 4304 991 4306 1043
rect 4158 959 4214 965
rect 4158 907 4160 959
rect 4212 907 4214 959
rect 4158 460 4214 907
rect 4158 395 4214 404
rect 4066 269 4122 278
rect 2778 143 2834 152
rect 4250 208 4306 991
rect 4342 586 4398 1159
rect 4434 1043 4490 1049
rect 4434 991 4436 1043
rect 4488 991 4490 1043
rect 4434 712 4490 991
rect 4434 647 4490 656
rect 4526 959 4582 965
rect 4526 907 4528 959
rect 4580 907 4582 959
rect 4342 521 4398 530
rect 4250 143 4306 152
rect 4526 208 4582 907
rect 4526 143 4582 152
<< via2 >>
rect 202 278 258 334
rect 110 152 166 208
rect 846 530 902 586
rect 754 404 810 460
rect 478 278 534 334
rect 1214 656 1270 712
rect 1122 278 1178 334
rect 386 152 442 208
rect 1398 782 1454 838
rect 1490 782 1546 838
rect 1582 656 1638 712
rect 2042 656 2098 712
rect 1766 530 1822 586
rect 2134 530 2190 586
rect 1306 152 1362 208
rect 2502 530 2558 586
rect 2686 782 2742 838
rect 2594 278 2650 334
rect 2410 152 2466 208
rect 2870 656 2926 712
rect 3146 656 3202 712
rect 3054 530 3110 586
rect 3698 656 3754 712
rect 3330 530 3386 586
rect 3238 404 3294 460
rect 3790 404 3846 460
rect 2962 278 3018 334
rect 4158 404 4214 460
rect 4066 278 4122 334
rect 2778 152 2834 208
rect 4434 656 4490 712
rect 4342 530 4398 586
rect 4250 152 4306 208
rect 4526 152 4582 208
<< metal3 >>
rect 1393 838 2747 843
rect 1393 782 1398 838
rect 1454 782 1490 838
rect 1546 782 2686 838
rect 2742 782 2747 838
rect 1393 777 2747 782
rect 1209 712 1369 717
rect 1209 656 1214 712
rect 1270 656 1369 712
rect 1209 651 1369 656
rect 1577 712 2931 717
rect 1577 656 1582 712
rect 1638 656 2042 712
rect 2098 656 2870 712
rect 2926 656 2931 712
rect 1577 651 2931 656
rect 3141 712 4495 717
rect 3141 656 3146 712
rect 3202 656 3698 712
rect 3754 656 4434 712
rect 4490 656 4495 712
rect 3141 651 4495 656
rect 841 586 1827 591
rect 841 530 846 586
rect 902 530 1766 586
rect 1822 530 1827 586
rect 841 525 1827 530
rect 2129 586 2563 591
rect 2129 530 2134 586
rect 2190 530 2502 586
rect 2558 530 2563 586
rect 2129 525 2563 530
rect 3049 586 4403 591
rect 3049 530 3054 586
rect 3110 530 3330 586
rect 3386 530 4342 586
rect 4398 530 4403 586
rect 3049 525 4403 530
rect 749 460 3299 465
rect 749 404 754 460
rect 810 404 3238 460
rect 3294 404 3299 460
rect 749 399 3299 404
rect 3785 460 4219 465
rect 3785 404 3790 460
rect 3846 404 4158 460
rect 4214 404 4219 460
rect 3785 399 4219 404
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 473 334 4127 339
rect 473 278 478 334
rect 534 278 1122 334
rect 1178 278 2594 334
rect 2650 278 2962 334
rect 3018 278 4066 334
rect 4122 278 4127 334
rect 473 273 4127 278
rect 105 208 4311 213
rect 105 152 110 208
rect 166 152 386 208
rect 442 152 1306 208
rect 1362 152 2410 208
rect 2466 152 2778 208
rect 2834 152 4250 208
rect 4306 152 4311 208
rect 105 147 4311 152
rect 4521 208 4681 213
rect 4521 152 4526 208
rect 4582 152 4681 208
rect 4521 147 4681 152
use inv XI0 ../gates
timestamp 1797452978
transform 1 0 736 0 1 0
box 0 0 368 2468
use inv XI1 ../gates
timestamp 1797452978
transform 1 0 0 0 1 0
box 0 0 368 2468
use inv XI2 ../gates
timestamp 1797452978
transform 1 0 368 0 1 0
box 0 0 368 2468
use inv XI3 ../gates
timestamp 1797452978
transform 1 0 2024 0 1 0
box 0 0 368 2468
use inv XI4 ../gates
timestamp 1797452978
transform 1 0 3680 0 1 0
box 0 0 368 2468
use inv XI5 ../gates
timestamp 1797452978
transform 1 0 4416 0 1 0
box 0 0 368 2468
use nand2 XR1 ../gates
timestamp 1797452979
transform 1 0 1472 0 1 0
box 0 0 552 2468
use nor2 XR2 ../gates
timestamp 1797452979
transform 1 0 3128 0 1 0
box 0 0 552 2468
use tgate XT1 ../gates
timestamp 1797452981
transform 1 0 1104 0 1 0
box 0 0 368 2468
use tgate XT2 ../gates
timestamp 1797452981
transform 1 0 2392 0 1 0
box 0 0 368 2468
use tgate XT3 ../gates
timestamp 1797452981
transform 1 0 2760 0 1 0
box 0 0 368 2468
use tgate XT4 ../gates
timestamp 1797452981
transform 1 0 4048 0 1 0
box 0 0 368 2468
<< labels >>
flabel metal3 1209 651 1289 717 0 FreeSans 160 0 0 0 d
port 1 nsew
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 ck
port 2 nsew
flabel metal3 749 399 829 465 0 FreeSans 160 0 0 0 rst
port 3 nsew
flabel metal3 3141 651 3221 717 0 FreeSans 160 0 0 0 q
port 4 nsew
flabel metal3 4521 147 4601 213 0 FreeSans 160 0 0 0 qb
port 5 nsew
flabel metal1 0 2372 4784 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 4784 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 ckb
flabel metal3 473 273 553 339 0 FreeSans 160 0 0 0 ckp
flabel metal3 1393 777 1473 843 0 FreeSans 160 0 0 0 m
flabel metal3 1577 651 1657 717 0 FreeSans 160 0 0 0 mb
flabel metal3 2129 525 2209 591 0 FreeSans 160 0 0 0 mf
flabel metal3 841 525 921 591 0 FreeSans 160 0 0 0 rstb
flabel metal3 3049 525 3129 591 0 FreeSans 160 0 0 0 s
flabel metal3 3785 399 3865 465 0 FreeSans 160 0 0 0 sf
<< end >>
