magic
tech sky130A
magscale 1 2
timestamp 1797406470
<< checkpaint >>
rect -1260 -1260 6044 3980
<< metal1 >>
rect 0 2624 4784 2720
rect 1210 1075 1216 1127
rect 1268 1075 1274 1127
rect 2498 1075 2504 1127
rect 2556 1075 2562 1127
rect 2866 1075 2872 1127
rect 2924 1075 2930 1127
rect 4154 1075 4160 1127
rect 4212 1075 4218 1127
rect 106 991 112 1043
rect 164 991 170 1043
rect 474 991 480 1043
rect 532 991 538 1043
rect 842 991 848 1043
rect 900 991 906 1043
rect 1302 991 1308 1043
rect 1360 991 1366 1043
rect 1578 991 1584 1043
rect 1636 991 1642 1043
rect 1762 991 1768 1043
rect 1820 991 1826 1043
rect 2130 991 2136 1043
rect 2188 991 2194 1043
rect 2590 991 2596 1043
rect 2648 991 2654 1043
rect 2958 991 2964 1043
rect 3016 991 3022 1043
rect 3326 991 3332 1043
rect 3384 991 3390 1043
rect 3786 991 3792 1043
rect 3844 991 3850 1043
rect 4246 991 4252 1043
rect 4304 991 4310 1043
rect 4522 991 4528 1043
rect 4580 991 4586 1043
rect 14 907 20 959
rect 72 907 78 959
rect 382 907 388 959
rect 440 907 446 959
rect 750 907 756 959
rect 808 907 814 959
rect 1118 907 1124 959
rect 1176 907 1182 959
rect 1394 907 1400 959
rect 1452 907 1458 959
rect 1486 907 1492 959
rect 1544 907 1550 959
rect 2038 907 2044 959
rect 2096 907 2102 959
rect 2406 907 2412 959
rect 2464 907 2470 959
rect 2682 907 2688 959
rect 2740 907 2746 959
rect 2774 907 2780 959
rect 2832 907 2838 959
rect 3050 907 3056 959
rect 3108 907 3114 959
rect 3234 907 3240 959
rect 3292 907 3298 959
rect 3418 907 3424 959
rect 3476 907 3482 959
rect 3694 907 3700 959
rect 3752 907 3758 959
rect 4062 907 4068 959
rect 4120 907 4126 959
rect 4338 907 4344 959
rect 4396 907 4402 959
rect 4430 907 4436 959
rect 4488 907 4494 959
rect 0 0 4784 96
<< via1 >>
rect 1216 1075 1268 1127
rect 2504 1075 2556 1127
rect 2872 1075 2924 1127
rect 4160 1075 4212 1127
rect 112 991 164 1043
rect 480 991 532 1043
rect 848 991 900 1043
rect 1308 991 1360 1043
rect 1584 991 1636 1043
rect 1768 991 1820 1043
rect 2136 991 2188 1043
rect 2596 991 2648 1043
rect 2964 991 3016 1043
rect 3332 991 3384 1043
rect 3792 991 3844 1043
rect 4252 991 4304 1043
rect 4528 991 4580 1043
rect 20 907 72 959
rect 388 907 440 959
rect 756 907 808 959
rect 1124 907 1176 959
rect 1400 907 1452 959
rect 1492 907 1544 959
rect 2044 907 2096 959
rect 2412 907 2464 959
rect 2688 907 2740 959
rect 2780 907 2832 959
rect 3056 907 3108 959
rect 3240 907 3292 959
rect 3424 907 3476 959
rect 3700 907 3752 959
rect 4068 907 4120 959
rect 4344 907 4396 959
rect 4436 907 4488 959
<< metal2 >>
rect 1214 1127 1270 1133
rect 1214 1075 1216 1127
rect 1268 1075 1270 1127
rect 110 1043 166 1049
rect 110 991 112 1043
rect 164 991 166 1043
rect 18 959 74 965
rect 18 907 20 959
rect 72 907 74 959
rect 18 208 74 907
rect 110 334 166 991
rect 478 1043 534 1049
rect 478 991 480 1043
rect 532 991 534 1043
rect 110 269 166 278
rect 386 959 442 965
rect 386 907 388 959
rect 440 907 442 959
rect 386 334 442 907
rect 386 269 442 278
rect 18 143 74 152
rect 478 208 534 991
rect 846 1043 902 1049
rect 846 991 848 1043
rect 900 991 902 1043
rect 754 959 810 965
rect 754 907 756 959
rect 808 907 810 959
rect 754 460 810 907
rect 846 586 902 991
rect 1122 959 1178 965
rect 1122 907 1124 959
rect 1176 907 1178 959
rect 1122 712 1178 907
rect 1122 647 1178 656
rect 846 521 902 530
rect 754 395 810 404
rect 1214 334 1270 1075
rect 2502 1127 2558 1133
rect 2502 1075 2504 1127
rect 2556 1075 2558 1127
rect 1214 269 1270 278
rect 1306 1043 1362 1049
rect 1306 991 1308 1043
rect 1360 991 1362 1043
rect 478 143 534 152
rect 1306 208 1362 991
rect 1582 1043 1638 1049
rect 1582 991 1584 1043
rect 1636 991 1638 1043
rect 1398 959 1454 965
rect 1398 907 1400 959
rect 1452 907 1454 959
rect 1398 712 1454 907
rect 1490 959 1546 965
rect 1490 907 1492 959
rect 1544 907 1546 959
rect 1490 838 1546 907
rect 1490 773 1546 782
rect 1398 647 1454 656
rect 1582 712 1638 991
rect 1582 647 1638 656
rect 1766 1043 1822 1049
rect 1766 991 1768 1043
rect 1820 991 1822 1043
rect 1766 460 1822 991
rect 2134 1043 2190 1049
rect 2134 991 2136 1043
rect 2188 991 2190 1043
rect 1766 395 1822 404
rect 2042 959 2098 965
rect 2042 907 2044 959
rect 2096 907 2098 959
rect 2042 460 2098 907
rect 2134 838 2190 991
rect 2134 773 2190 782
rect 2410 959 2466 965
rect 2410 907 2412 959
rect 2464 907 2466 959
rect 2042 395 2098 404
rect 2410 460 2466 907
rect 2410 395 2466 404
rect 1306 143 1362 152
rect 2502 208 2558 1075
rect 2870 1127 2926 1133
rect 2870 1075 2872 1127
rect 2924 1075 2926 1127
rect 2594 1043 2650 1049
rect 2594 991 2596 1043
rect 2648 991 2650 1043
rect 2594 334 2650 991
rect 2686 959 2742 965
rect 2686 907 2688 959
rect 2740 907 2742 959
rect 2686 712 2742 907
rect 2778 959 2834 965
rect 2778 907 2780 959
rect 2832 907 2834 959
rect 2778 838 2834 907
rect 2778 773 2834 782
rect 2686 647 2742 656
rect 2594 269 2650 278
rect 2502 143 2558 152
rect 2870 208 2926 1075
rect 4158 1127 4214 1133
rect 4158 1075 4160 1127
rect 4212 1075 4214 1127
rect 2962 1043 3018 1049
rect 2962 991 2964 1043
rect 3016 991 3018 1043
rect 2962 334 3018 991
rect 3330 1043 3386 1049
rect 3330 991 3332 1043
rect 3384 991 3386 1043
rect 3054 959 3110 965
rect 3054 907 3056 959
rect 3108 907 3110 959
rect 3054 460 3110 907
rect 3054 395 3110 404
rect 3238 959 3294 965
rect 3238 907 3240 959
rect 3292 907 3294 959
rect 3238 460 3294 907
rect 3330 712 3386 991
rect 3790 1043 3846 1049
rect 3790 991 3792 1043
rect 3844 991 3846 1043
rect 3330 647 3386 656
rect 3422 959 3478 965
rect 3422 907 3424 959
rect 3476 907 3478 959
rect 3422 586 3478 907
rect 3422 521 3478 530
rect 3698 959 3754 965
rect 3698 907 3700 959
rect 3752 907 3754 959
rect 3698 586 3754 907
rect 3790 712 3846 991
rect 3790 647 3846 656
rect 4066 959 4122 965
rect 4066 907 4068 959
rect 4120 907 4122 959
rect 3698 521 3754 530
rect 4066 586 4122 907
rect 4066 521 4122 530
rect 3238 395 3294 404
rect 2962 269 3018 278
rect 4158 334 4214 1075
rect 4158 269 4214 278
rect 4250 1043 4306 1049
rect 4250 991 4252 1043
rect 4304 991 4306 1043
rect 2870 143 2926 152
rect 4250 208 4306 991
rect 4526 1043 4582 1049
rect 4526 991 4528 1043
rect 4580 991 4582 1043
rect 4342 959 4398 965
rect 4342 907 4344 959
rect 4396 907 4398 959
rect 4342 460 4398 907
rect 4342 395 4398 404
rect 4434 959 4490 965
rect 4434 907 4436 959
rect 4488 907 4490 959
rect 4250 143 4306 152
rect 4434 208 4490 907
rect 4526 712 4582 991
rect 4526 647 4582 656
rect 4434 143 4490 152
<< via2 >>
rect 110 278 166 334
rect 386 278 442 334
rect 18 152 74 208
rect 1122 656 1178 712
rect 846 530 902 586
rect 754 404 810 460
rect 1214 278 1270 334
rect 478 152 534 208
rect 1490 782 1546 838
rect 1398 656 1454 712
rect 1582 656 1638 712
rect 1766 404 1822 460
rect 2134 782 2190 838
rect 2042 404 2098 460
rect 2410 404 2466 460
rect 1306 152 1362 208
rect 2778 782 2834 838
rect 2686 656 2742 712
rect 2594 278 2650 334
rect 2502 152 2558 208
rect 3054 404 3110 460
rect 3330 656 3386 712
rect 3422 530 3478 586
rect 3790 656 3846 712
rect 3698 530 3754 586
rect 4066 530 4122 586
rect 3238 404 3294 460
rect 2962 278 3018 334
rect 4158 278 4214 334
rect 2870 152 2926 208
rect 4342 404 4398 460
rect 4250 152 4306 208
rect 4526 656 4582 712
rect 4434 152 4490 208
<< metal3 >>
rect 1485 838 2839 843
rect 1485 782 1490 838
rect 1546 782 2134 838
rect 2190 782 2778 838
rect 2834 782 2839 838
rect 1485 777 2839 782
rect 1117 712 1277 717
rect 1117 656 1122 712
rect 1178 656 1277 712
rect 1117 651 1277 656
rect 1393 712 2747 717
rect 1393 656 1398 712
rect 1454 656 1582 712
rect 1638 656 2686 712
rect 2742 656 2747 712
rect 1393 651 2747 656
rect 3325 712 4587 717
rect 3325 656 3330 712
rect 3386 656 3790 712
rect 3846 656 4526 712
rect 4582 656 4587 712
rect 3325 651 4587 656
rect 841 586 3483 591
rect 841 530 846 586
rect 902 530 3422 586
rect 3478 530 3483 586
rect 841 525 3483 530
rect 3693 586 4127 591
rect 3693 530 3698 586
rect 3754 530 4066 586
rect 4122 530 4127 586
rect 3693 525 4127 530
rect 749 460 1827 465
rect 749 404 754 460
rect 810 404 1766 460
rect 1822 404 1827 460
rect 749 399 1827 404
rect 2037 460 2471 465
rect 2037 404 2042 460
rect 2098 404 2410 460
rect 2466 404 2471 460
rect 2037 399 2471 404
rect 3049 460 4403 465
rect 3049 404 3054 460
rect 3110 404 3238 460
rect 3294 404 4342 460
rect 4398 404 4403 460
rect 3049 399 4403 404
rect 105 334 265 339
rect 105 278 110 334
rect 166 278 265 334
rect 105 273 265 278
rect 381 334 4219 339
rect 381 278 386 334
rect 442 278 1214 334
rect 1270 278 2594 334
rect 2650 278 2962 334
rect 3018 278 4158 334
rect 4214 278 4219 334
rect 381 273 4219 278
rect 13 208 4311 213
rect 13 152 18 208
rect 74 152 478 208
rect 534 152 1306 208
rect 1362 152 2502 208
rect 2558 152 2870 208
rect 2926 152 4250 208
rect 4306 152 4311 208
rect 13 147 4311 152
rect 4429 208 4589 213
rect 4429 152 4434 208
rect 4490 152 4589 208
rect 4429 147 4589 152
use inv XI0 ../gates
timestamp 1797406464
transform 1 0 736 0 1 0
box 0 0 368 2720
use inv XI1 ../gates
timestamp 1797406464
transform 1 0 0 0 1 0
box 0 0 368 2720
use inv XI2 ../gates
timestamp 1797406464
transform 1 0 368 0 1 0
box 0 0 368 2720
use inv XI3 ../gates
timestamp 1797406464
transform 1 0 2024 0 1 0
box 0 0 368 2720
use inv XI4 ../gates
timestamp 1797406464
transform 1 0 3680 0 1 0
box 0 0 368 2720
use inv XI5 ../gates
timestamp 1797406464
transform 1 0 4416 0 1 0
box 0 0 368 2720
use nand2 XR1 ../gates
timestamp 1797406465
transform 1 0 1472 0 1 0
box 0 0 552 2720
use nor2 XR2 ../gates
timestamp 1797406466
transform 1 0 3128 0 1 0
box 0 0 552 2720
use tgate XT1 ../gates
timestamp 1797406466
transform 1 0 1104 0 1 0
box 0 0 368 2720
use tgate XT2 ../gates
timestamp 1797406466
transform 1 0 2392 0 1 0
box 0 0 368 2720
use tgate XT3 ../gates
timestamp 1797406466
transform 1 0 2760 0 1 0
box 0 0 368 2720
use tgate XT4 ../gates
timestamp 1797406466
transform 1 0 4048 0 1 0
box 0 0 368 2720
<< labels >>
flabel metal3 1117 651 1197 717 0 FreeSans 160 0 0 0 d
port 1 nsew
flabel metal3 105 273 185 339 0 FreeSans 160 0 0 0 ck
port 2 nsew
flabel metal3 841 525 921 591 0 FreeSans 160 0 0 0 rst
port 3 nsew
flabel metal3 3325 651 3405 717 0 FreeSans 160 0 0 0 q
port 4 nsew
flabel metal3 4429 147 4509 213 0 FreeSans 160 0 0 0 qb
port 5 nsew
flabel metal1 0 2624 4784 2720 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 4784 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
<< end >>
