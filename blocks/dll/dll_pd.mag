magic
tech sky130A
magscale 1 2
timestamp 1797411335
<< checkpaint >>
rect -1260 -1260 5492 3728
<< metal1 >>
rect 0 2372 4232 2468
rect 766 1075 848 1127
rect 900 1075 987 1127
rect 1686 1075 1768 1127
rect 1820 1075 1907 1127
rect 2974 1075 3056 1127
rect 3108 1075 3195 1127
rect 14 991 20 1043
rect 72 991 178 1043
rect 382 991 388 1043
rect 440 991 546 1043
rect 930 991 1032 1043
rect 1084 991 1090 1043
rect 1302 991 1308 1043
rect 1360 991 1466 1043
rect 1850 991 1952 1043
rect 2004 991 2010 1043
rect 2222 991 2228 1043
rect 2280 991 2386 1043
rect 2590 991 2596 1043
rect 2648 991 2754 1043
rect 3138 991 3240 1043
rect 3292 991 3298 1043
rect 3510 991 3516 1043
rect 3568 991 3674 1043
rect 3878 991 3884 1043
rect 3936 991 4042 1043
rect 30 907 112 959
rect 164 907 170 959
rect 398 907 480 959
rect 532 907 538 959
rect 750 907 756 959
rect 808 907 919 959
rect 1318 907 1400 959
rect 1452 907 1458 959
rect 1670 907 1676 959
rect 1728 907 1839 959
rect 2238 907 2320 959
rect 2372 907 2378 959
rect 2606 907 2688 959
rect 2740 907 2746 959
rect 2958 907 2964 959
rect 3016 907 3127 959
rect 3526 907 3608 959
rect 3660 907 3666 959
rect 3894 907 3976 959
rect 4028 907 4034 959
rect 0 0 4232 96
<< via1 >>
rect 848 1075 900 1127
rect 1768 1075 1820 1127
rect 3056 1075 3108 1127
rect 20 991 72 1043
rect 388 991 440 1043
rect 1032 991 1084 1043
rect 1308 991 1360 1043
rect 1952 991 2004 1043
rect 2228 991 2280 1043
rect 2596 991 2648 1043
rect 3240 991 3292 1043
rect 3516 991 3568 1043
rect 3884 991 3936 1043
rect 112 907 164 959
rect 480 907 532 959
rect 756 907 808 959
rect 1400 907 1452 959
rect 1676 907 1728 959
rect 2320 907 2372 959
rect 2688 907 2740 959
rect 2964 907 3016 959
rect 3608 907 3660 959
rect 3976 907 4028 959
<< metal2 >>
rect 846 1127 902 1133
rect 846 1075 848 1127
rect 900 1075 902 1127
rect 18 1043 74 1049
rect 18 991 20 1043
rect 72 991 74 1043
rect 18 208 74 991
rect 386 1043 442 1049
rect 386 991 388 1043
rect 440 991 442 1043
rect 110 959 166 965
rect 110 907 112 959
rect 164 907 166 959
rect 110 334 166 907
rect 110 269 166 278
rect 386 334 442 991
rect 386 269 442 278
rect 478 959 534 965
rect 478 907 480 959
rect 532 907 534 959
rect 18 143 74 152
rect 478 208 534 907
rect 478 143 534 152
rect 754 959 810 965
rect 754 907 756 959
rect 808 907 810 959
rect 754 208 810 907
rect 846 334 902 1075
rect 1766 1127 1822 1133
rect 1766 1075 1768 1127
rect 1820 1075 1822 1127
rect 1030 1043 1086 1049
rect 1030 991 1032 1043
rect 1084 991 1086 1043
rect 1030 460 1086 991
rect 1030 395 1086 404
rect 1306 1043 1362 1049
rect 1306 991 1308 1043
rect 1360 991 1362 1043
rect 846 269 902 278
rect 1306 334 1362 991
rect 1398 959 1454 965
rect 1398 907 1400 959
rect 1452 907 1454 959
rect 1398 586 1454 907
rect 1398 521 1454 530
rect 1674 959 1730 965
rect 1674 907 1676 959
rect 1728 907 1730 959
rect 1306 269 1362 278
rect 754 143 810 152
rect 1674 208 1730 907
rect 1766 586 1822 1075
rect 3054 1127 3110 1133
rect 3054 1075 3056 1127
rect 3108 1075 3110 1127
rect 1766 521 1822 530
rect 1950 1043 2006 1049
rect 1950 991 1952 1043
rect 2004 991 2006 1043
rect 1674 143 1730 152
rect 1950 208 2006 991
rect 2226 1043 2282 1049
rect 2226 991 2228 1043
rect 2280 991 2282 1043
rect 2226 586 2282 991
rect 2594 1043 2650 1049
rect 2594 991 2596 1043
rect 2648 991 2650 1043
rect 2318 959 2374 965
rect 2318 907 2320 959
rect 2372 907 2374 959
rect 2318 712 2374 907
rect 2318 647 2374 656
rect 2226 521 2282 530
rect 2594 460 2650 991
rect 2686 959 2742 965
rect 2686 907 2688 959
rect 2740 907 2742 959
rect 2686 586 2742 907
rect 2686 521 2742 530
rect 2962 959 3018 965
rect 2962 907 2964 959
rect 3016 907 3018 959
rect 2594 395 2650 404
rect 1950 143 2006 152
rect 2962 208 3018 907
rect 3054 460 3110 1075
rect 3054 395 3110 404
rect 3238 1043 3294 1049
rect 3238 991 3240 1043
rect 3292 991 3294 1043
rect 3238 334 3294 991
rect 3238 269 3294 278
rect 3514 1043 3570 1049
rect 3514 991 3516 1043
rect 3568 991 3570 1043
rect 3514 334 3570 991
rect 3882 1043 3938 1049
rect 3882 991 3884 1043
rect 3936 991 3938 1043
rect 3514 269 3570 278
rect 3606 959 3662 965
rect 3606 907 3608 959
rect 3660 907 3662 959
rect 2962 143 3018 152
rect 3606 208 3662 907
rect 3606 143 3662 152
rect 3882 208 3938 991
rect 3974 959 4030 965
rect 3974 907 3976 959
rect 4028 907 4030 959
rect 3974 334 4030 907
rect 3974 269 4030 278
rect 3882 143 3938 152
<< via2 >>
rect 110 278 166 334
rect 386 278 442 334
rect 18 152 74 208
rect 478 152 534 208
rect 1030 404 1086 460
rect 846 278 902 334
rect 1398 530 1454 586
rect 1306 278 1362 334
rect 754 152 810 208
rect 1766 530 1822 586
rect 1674 152 1730 208
rect 2318 656 2374 712
rect 2226 530 2282 586
rect 2686 530 2742 586
rect 2594 404 2650 460
rect 1950 152 2006 208
rect 3054 404 3110 460
rect 3238 278 3294 334
rect 3514 278 3570 334
rect 2962 152 3018 208
rect 3606 152 3662 208
rect 3974 278 4030 334
rect 3882 152 3938 208
<< metal3 >>
rect 2313 712 2473 717
rect 2313 656 2318 712
rect 2374 656 2473 712
rect 2313 651 2473 656
rect 1393 586 1553 591
rect 1393 530 1398 586
rect 1454 530 1553 586
rect 1393 525 1553 530
rect 1761 586 2287 591
rect 1761 530 1766 586
rect 1822 530 2226 586
rect 2282 530 2287 586
rect 1761 525 2287 530
rect 2681 586 2841 591
rect 2681 530 2686 586
rect 2742 530 2841 586
rect 2681 525 2841 530
rect 1025 460 3115 465
rect 1025 404 1030 460
rect 1086 404 2594 460
rect 2650 404 3054 460
rect 3110 404 3115 460
rect 1025 399 3115 404
rect 105 334 447 339
rect 105 278 110 334
rect 166 278 386 334
rect 442 278 447 334
rect 105 273 447 278
rect 841 334 3299 339
rect 841 278 846 334
rect 902 278 1306 334
rect 1362 278 3238 334
rect 3294 278 3299 334
rect 841 273 3299 278
rect 3509 334 4035 339
rect 3509 278 3514 334
rect 3570 278 3974 334
rect 4030 278 4035 334
rect 3509 273 4035 278
rect 13 208 173 213
rect 13 152 18 208
rect 74 152 173 208
rect 13 147 173 152
rect 473 208 1735 213
rect 473 152 478 208
rect 534 152 754 208
rect 810 152 1674 208
rect 1730 152 1735 208
rect 473 147 1735 152
rect 1945 208 3667 213
rect 1945 152 1950 208
rect 2006 152 2962 208
rect 3018 152 3606 208
rect 3662 152 3667 208
rect 1945 147 3667 152
rect 3877 208 4037 213
rect 3877 152 3882 208
rect 3938 152 4037 208
rect 3877 147 4037 152
use inv XA1 ../gates
timestamp 1797407604
transform 1 0 0 0 1 0
box 0 0 368 2468
use inv XA2 ../gates
timestamp 1797407604
transform 1 0 368 0 1 0
box 0 0 368 2468
use inv XB1 ../gates
timestamp 1797407604
transform 1 0 3864 0 1 0
box 0 0 368 2468
use inv XB2 ../gates
timestamp 1797407604
transform 1 0 3496 0 1 0
box 0 0 368 2468
use inv XF ../gates
timestamp 1797407604
transform 1 0 2576 0 1 0
box 0 0 368 2468
use nand2 XM1 ../gates
timestamp 1797407605
transform 1 0 736 0 1 0
box 0 0 552 2468
use nand2 XM2 ../gates
timestamp 1797407605
transform 1 0 2944 0 1 0
box 0 0 552 2468
use nand2 XN1 ../gates
timestamp 1797407605
transform 1 0 1656 0 1 0
box 0 0 552 2468
use inv XN2 ../gates
timestamp 1797407604
transform 1 0 2208 0 1 0
box 0 0 368 2468
use inv XS ../gates
timestamp 1797407604
transform 1 0 1288 0 1 0
box 0 0 368 2468
<< labels >>
flabel metal3 13 147 93 213 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal3 3877 147 3957 213 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal3 1393 525 1473 591 0 FreeSans 160 0 0 0 slow
port 3 nsew
flabel metal3 2681 525 2761 591 0 FreeSans 160 0 0 0 fast
port 4 nsew
flabel metal3 2313 651 2393 717 0 FreeSans 160 0 0 0 both
port 5 nsew
flabel metal1 0 2372 4232 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 4232 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
<< end >>
