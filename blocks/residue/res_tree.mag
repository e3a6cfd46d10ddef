magic
tech sky130A
magscale 1 2
timestamp 1797452991
<< checkpaint >>
rect -1260 -1260 12300 3728
<< metal1 >>
rect 0 2372 11040 2468
rect 30 1159 112 1211
rect 164 1159 614 1211
rect 766 1159 848 1211
rect 900 1159 1350 1211
rect 2238 1159 2320 1211
rect 2372 1159 2822 1211
rect 2974 1159 3056 1211
rect 3108 1159 3558 1211
rect 4446 1159 4528 1211
rect 4580 1159 5030 1211
rect 5918 1159 6000 1211
rect 6052 1159 6502 1211
rect 6654 1159 6736 1211
rect 6788 1159 7238 1211
rect 7390 1159 7472 1211
rect 7524 1159 7974 1211
rect 8862 1159 8944 1211
rect 8996 1159 9446 1211
rect 9598 1159 9680 1211
rect 9732 1159 10182 1211
rect 194 1075 296 1127
rect 348 1075 546 1127
rect 930 1075 1032 1127
rect 1084 1075 1282 1127
rect 1666 1075 1768 1127
rect 1820 1075 2033 1127
rect 2402 1075 2504 1127
rect 2556 1075 2754 1127
rect 3138 1075 3240 1127
rect 3292 1075 3490 1127
rect 3874 1075 3976 1127
rect 4028 1075 4241 1127
rect 4610 1075 4712 1127
rect 4764 1075 4962 1127
rect 5346 1075 5448 1127
rect 5500 1075 5713 1127
rect 6082 1075 6184 1127
rect 6236 1075 6434 1127
rect 6818 1075 6920 1127
rect 6972 1075 7170 1127
rect 7554 1075 7656 1127
rect 7708 1075 7906 1127
rect 8290 1075 8392 1127
rect 8444 1075 8657 1127
rect 9026 1075 9128 1127
rect 9180 1075 9378 1127
rect 9762 1075 9864 1127
rect 9916 1075 10114 1127
rect 10498 1075 10600 1127
rect 10652 1075 10865 1127
rect 1486 991 1492 1043
rect 1544 991 1897 1043
rect 3694 991 3700 1043
rect 3752 991 4105 1043
rect 5166 991 5172 1043
rect 5224 991 5577 1043
rect 8110 991 8116 1043
rect 8168 991 8521 1043
rect 10318 991 10324 1043
rect 10376 991 10729 1043
rect 98 907 204 959
rect 256 907 410 959
rect 750 907 756 959
rect 808 907 1146 959
rect 1502 907 1584 959
rect 1636 907 1829 959
rect 2222 907 2228 959
rect 2280 907 2618 959
rect 2958 907 2964 959
rect 3016 907 3354 959
rect 3710 907 3792 959
rect 3844 907 4037 959
rect 4430 907 4436 959
rect 4488 907 4826 959
rect 5182 907 5264 959
rect 5316 907 5509 959
rect 5902 907 5908 959
rect 5960 907 6298 959
rect 6638 907 6644 959
rect 6696 907 7034 959
rect 7374 907 7380 959
rect 7432 907 7770 959
rect 8126 907 8208 959
rect 8260 907 8453 959
rect 8846 907 8852 959
rect 8904 907 9242 959
rect 9582 907 9588 959
rect 9640 907 9978 959
rect 10334 907 10416 959
rect 10468 907 10661 959
rect 0 0 11040 96
<< via1 >>
rect 112 1159 164 1211
rect 848 1159 900 1211
rect 2320 1159 2372 1211
rect 3056 1159 3108 1211
rect 4528 1159 4580 1211
rect 6000 1159 6052 1211
rect 6736 1159 6788 1211
rect 7472 1159 7524 1211
rect 8944 1159 8996 1211
rect 9680 1159 9732 1211
rect 296 1075 348 1127
rect 1032 1075 1084 1127
rect 1768 1075 1820 1127
rect 2504 1075 2556 1127
rect 3240 1075 3292 1127
rect 3976 1075 4028 1127
rect 4712 1075 4764 1127
rect 5448 1075 5500 1127
rect 6184 1075 6236 1127
rect 6920 1075 6972 1127
rect 7656 1075 7708 1127
rect 8392 1075 8444 1127
rect 9128 1075 9180 1127
rect 9864 1075 9916 1127
rect 10600 1075 10652 1127
rect 1492 991 1544 1043
rect 3700 991 3752 1043
rect 5172 991 5224 1043
rect 8116 991 8168 1043
rect 10324 991 10376 1043
rect 204 907 256 959
rect 756 907 808 959
rect 1584 907 1636 959
rect 2228 907 2280 959
rect 2964 907 3016 959
rect 3792 907 3844 959
rect 4436 907 4488 959
rect 5264 907 5316 959
rect 5908 907 5960 959
rect 6644 907 6696 959
rect 7380 907 7432 959
rect 8208 907 8260 959
rect 8852 907 8904 959
rect 9588 907 9640 959
rect 10416 907 10468 959
<< metal2 >>
rect 110 1211 166 1217
rect 110 1159 112 1211
rect 164 1159 166 1211
rect 110 208 166 1159
rect 846 1211 902 1217
rect 846 1159 848 1211
rect 900 1159 902 1211
rect 294 1127 350 1133
rect 294 1075 296 1127
rect 348 1075 350 1127
rect 202 959 258 965
rect 202 907 204 959
rect 256 907 258 959
rect 202 334 258 907
rect 294 460 350 1075
rect 294 395 350 404
rect 754 959 810 965
rect 754 907 756 959
rect 808 907 810 959
rect 202 269 258 278
rect 754 334 810 907
rect 846 460 902 1159
rect 2318 1211 2374 1217
rect 2318 1159 2320 1211
rect 2372 1159 2374 1211
rect 846 395 902 404
rect 1030 1127 1086 1133
rect 1030 1075 1032 1127
rect 1084 1075 1086 1127
rect 754 269 810 278
rect 1030 334 1086 1075
rect 1766 1127 1822 1133
rect 1766 1075 1768 1127
rect 1820 1075 1822 1127
rect 1030 269 1086 278
rect 1490 1043 1546 1049
rect 1490 991 1492 1043
rect 1544 991 1546 1043
rect 110 143 166 152
rect 1490 208 1546 991
rect 1582 959 1638 965
rect 1582 907 1584 959
rect 1636 907 1638 959
rect 1582 334 1638 907
rect 1766 460 1822 1075
rect 1766 395 1822 404
rect 2226 959 2282 965
rect 2226 907 2228 959
rect 2280 907 2282 959
rect 1582 269 1638 278
rect 1490 143 1546 152
rect 2226 208 2282 907
rect 2318 460 2374 1159
rect 3054 1211 3110 1217
rect 3054 1159 3056 1211
rect 3108 1159 3110 1211
rect 2318 395 2374 404
rect 2502 1127 2558 1133
rect 2502 1075 2504 1127
rect 2556 1075 2558 1127
rect 2226 143 2282 152
rect 2502 208 2558 1075
rect 2502 143 2558 152
rect 2962 959 3018 965
rect 2962 907 2964 959
rect 3016 907 3018 959
rect 2962 208 3018 907
rect 3054 586 3110 1159
rect 4526 1211 4582 1217
rect 4526 1159 4528 1211
rect 4580 1159 4582 1211
rect 3054 521 3110 530
rect 3238 1127 3294 1133
rect 3238 1075 3240 1127
rect 3292 1075 3294 1127
rect 2962 143 3018 152
rect 3238 208 3294 1075
rect 3974 1127 4030 1133
rect 3974 1075 3976 1127
rect 4028 1075 4030 1127
rect 3698 1043 3754 1049
rect 3698 991 3700 1043
rect 3752 991 3754 1043
rect 3698 460 3754 991
rect 3698 395 3754 404
rect 3790 959 3846 965
rect 3790 907 3792 959
rect 3844 907 3846 959
rect 3238 143 3294 152
rect 3790 208 3846 907
rect 3974 586 4030 1075
rect 3974 521 4030 530
rect 4434 959 4490 965
rect 4434 907 4436 959
rect 4488 907 4490 959
rect 4434 334 4490 907
rect 4526 460 4582 1159
rect 5998 1211 6054 1217
rect 5998 1159 6000 1211
rect 6052 1159 6054 1211
rect 4526 395 4582 404
rect 4710 1127 4766 1133
rect 4710 1075 4712 1127
rect 4764 1075 4766 1127
rect 4434 269 4490 278
rect 3790 143 3846 152
rect 4710 208 4766 1075
rect 5446 1127 5502 1133
rect 5446 1075 5448 1127
rect 5500 1075 5502 1127
rect 5170 1043 5226 1049
rect 5170 991 5172 1043
rect 5224 991 5226 1043
rect 5170 460 5226 991
rect 5170 395 5226 404
rect 5262 959 5318 965
rect 5262 907 5264 959
rect 5316 907 5318 959
rect 4710 143 4766 152
rect 5262 208 5318 907
rect 5446 334 5502 1075
rect 5446 269 5502 278
rect 5906 959 5962 965
rect 5906 907 5908 959
rect 5960 907 5962 959
rect 5262 143 5318 152
rect 5906 208 5962 907
rect 5998 334 6054 1159
rect 6734 1211 6790 1217
rect 6734 1159 6736 1211
rect 6788 1159 6790 1211
rect 5998 269 6054 278
rect 6182 1127 6238 1133
rect 6182 1075 6184 1127
rect 6236 1075 6238 1127
rect 6182 334 6238 1075
rect 6642 959 6698 965
rect 6642 907 6644 959
rect 6696 907 6698 959
rect 6642 460 6698 907
rect 6734 586 6790 1159
rect 7470 1211 7526 1217
rect 7470 1159 7472 1211
rect 7524 1159 7526 1211
rect 6734 521 6790 530
rect 6918 1127 6974 1133
rect 6918 1075 6920 1127
rect 6972 1075 6974 1127
rect 6642 395 6698 404
rect 6918 460 6974 1075
rect 6918 395 6974 404
rect 7378 959 7434 965
rect 7378 907 7380 959
rect 7432 907 7434 959
rect 7378 460 7434 907
rect 7470 712 7526 1159
rect 8942 1211 8998 1217
rect 8942 1159 8944 1211
rect 8996 1159 8998 1211
rect 7470 647 7526 656
rect 7654 1127 7710 1133
rect 7654 1075 7656 1127
rect 7708 1075 7710 1127
rect 7378 395 7434 404
rect 7654 460 7710 1075
rect 8390 1127 8446 1133
rect 8390 1075 8392 1127
rect 8444 1075 8446 1127
rect 8114 1043 8170 1049
rect 8114 991 8116 1043
rect 8168 991 8170 1043
rect 8114 586 8170 991
rect 8114 521 8170 530
rect 8206 959 8262 965
rect 8206 907 8208 959
rect 8260 907 8262 959
rect 7654 395 7710 404
rect 6182 269 6238 278
rect 5906 143 5962 152
rect 8206 208 8262 907
rect 8390 712 8446 1075
rect 8390 647 8446 656
rect 8850 959 8906 965
rect 8850 907 8852 959
rect 8904 907 8906 959
rect 8206 143 8262 152
rect 8850 208 8906 907
rect 8942 460 8998 1159
rect 9678 1211 9734 1217
rect 9678 1159 9680 1211
rect 9732 1159 9734 1211
rect 8942 395 8998 404
rect 9126 1127 9182 1133
rect 9126 1075 9128 1127
rect 9180 1075 9182 1127
rect 8850 143 8906 152
rect 9126 208 9182 1075
rect 9126 143 9182 152
rect 9586 959 9642 965
rect 9586 907 9588 959
rect 9640 907 9642 959
rect 9586 208 9642 907
rect 9678 586 9734 1159
rect 9678 521 9734 530
rect 9862 1127 9918 1133
rect 9862 1075 9864 1127
rect 9916 1075 9918 1127
rect 9586 143 9642 152
rect 9862 208 9918 1075
rect 10598 1127 10654 1133
rect 10598 1075 10600 1127
rect 10652 1075 10654 1127
rect 10322 1043 10378 1049
rect 10322 991 10324 1043
rect 10376 991 10378 1043
rect 10322 460 10378 991
rect 10322 395 10378 404
rect 10414 959 10470 965
rect 10414 907 10416 959
rect 10468 907 10470 959
rect 10414 334 10470 907
rect 10598 586 10654 1075
rect 10598 521 10654 530
rect 10414 269 10470 278
rect 9862 143 9918 152
<< via2 >>
rect 294 404 350 460
rect 202 278 258 334
rect 846 404 902 460
rect 754 278 810 334
rect 1030 278 1086 334
rect 110 152 166 208
rect 1766 404 1822 460
rect 1582 278 1638 334
rect 1490 152 1546 208
rect 2318 404 2374 460
rect 2226 152 2282 208
rect 2502 152 2558 208
rect 3054 530 3110 586
rect 2962 152 3018 208
rect 3698 404 3754 460
rect 3238 152 3294 208
rect 3974 530 4030 586
rect 4526 404 4582 460
rect 4434 278 4490 334
rect 3790 152 3846 208
rect 5170 404 5226 460
rect 4710 152 4766 208
rect 5446 278 5502 334
rect 5262 152 5318 208
rect 5998 278 6054 334
rect 6734 530 6790 586
rect 6642 404 6698 460
rect 6918 404 6974 460
rect 7470 656 7526 712
rect 7378 404 7434 460
rect 8114 530 8170 586
rect 7654 404 7710 460
rect 6182 278 6238 334
rect 5906 152 5962 208
rect 8390 656 8446 712
rect 8206 152 8262 208
rect 8942 404 8998 460
rect 8850 152 8906 208
rect 9126 152 9182 208
rect 9678 530 9734 586
rect 9586 152 9642 208
rect 10322 404 10378 460
rect 10598 530 10654 586
rect 10414 278 10470 334
rect 9862 152 9918 208
<< metal3 >>
rect 7465 712 8451 717
rect 7465 656 7470 712
rect 7526 656 8390 712
rect 8446 656 8451 712
rect 7465 651 8451 656
rect 3049 586 4035 591
rect 3049 530 3054 586
rect 3110 530 3974 586
rect 4030 530 4035 586
rect 3049 525 4035 530
rect 6729 586 8175 591
rect 6729 530 6734 586
rect 6790 530 8114 586
rect 8170 530 8175 586
rect 6729 525 8175 530
rect 9673 586 10659 591
rect 9673 530 9678 586
rect 9734 530 10598 586
rect 10654 530 10659 586
rect 9673 525 10659 530
rect 289 460 449 465
rect 289 404 294 460
rect 350 404 449 460
rect 289 399 449 404
rect 841 460 1827 465
rect 841 404 846 460
rect 902 404 1766 460
rect 1822 404 1827 460
rect 841 399 1827 404
rect 2313 460 3759 465
rect 2313 404 2318 460
rect 2374 404 3698 460
rect 3754 404 3759 460
rect 2313 399 3759 404
rect 4521 460 5231 465
rect 4521 404 4526 460
rect 4582 404 5170 460
rect 5226 404 5231 460
rect 4521 399 5231 404
rect 6637 460 6797 465
rect 6637 404 6642 460
rect 6698 404 6797 460
rect 6637 399 6797 404
rect 6913 460 7073 465
rect 6913 404 6918 460
rect 6974 404 7073 460
rect 6913 399 7073 404
rect 7373 460 7533 465
rect 7373 404 7378 460
rect 7434 404 7533 460
rect 7373 399 7533 404
rect 7649 460 7809 465
rect 7649 404 7654 460
rect 7710 404 7809 460
rect 7649 399 7809 404
rect 8937 460 10383 465
rect 8937 404 8942 460
rect 8998 404 10322 460
rect 10378 404 10383 460
rect 8937 399 10383 404
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 749 334 909 339
rect 749 278 754 334
rect 810 278 909 334
rect 749 273 909 278
rect 1025 334 1185 339
rect 1025 278 1030 334
rect 1086 278 1185 334
rect 1025 273 1185 278
rect 1577 334 4495 339
rect 1577 278 1582 334
rect 1638 278 4434 334
rect 4490 278 4495 334
rect 1577 273 4495 278
rect 5441 334 6059 339
rect 5441 278 5446 334
rect 5502 278 5998 334
rect 6054 278 6059 334
rect 5441 273 6059 278
rect 6177 334 10475 339
rect 6177 278 6182 334
rect 6238 278 10414 334
rect 10470 278 10475 334
rect 6177 273 10475 278
rect 105 208 1551 213
rect 105 152 110 208
rect 166 152 1490 208
rect 1546 152 1551 208
rect 105 147 1551 152
rect 2221 208 2381 213
rect 2221 152 2226 208
rect 2282 152 2381 208
rect 2221 147 2381 152
rect 2497 208 2657 213
rect 2497 152 2502 208
rect 2558 152 2657 208
rect 2497 147 2657 152
rect 2957 208 3117 213
rect 2957 152 2962 208
rect 3018 152 3117 208
rect 2957 147 3117 152
rect 3233 208 3393 213
rect 3233 152 3238 208
rect 3294 152 3393 208
rect 3233 147 3393 152
rect 3785 208 4771 213
rect 3785 152 3790 208
rect 3846 152 4710 208
rect 4766 152 4771 208
rect 3785 147 4771 152
rect 5257 208 5417 213
rect 5257 152 5262 208
rect 5318 152 5417 208
rect 5257 147 5417 152
rect 5901 208 8267 213
rect 5901 152 5906 208
rect 5962 152 8206 208
rect 8262 152 8267 208
rect 5901 147 8267 152
rect 8845 208 9005 213
rect 8845 152 8850 208
rect 8906 152 9005 208
rect 8845 147 9005 152
rect 9121 208 9281 213
rect 9121 152 9126 208
rect 9182 152 9281 208
rect 9121 147 9281 152
rect 9581 208 9741 213
rect 9581 152 9586 208
rect 9642 152 9741 208
rect 9581 147 9741 152
rect 9857 208 10017 213
rect 9857 152 9862 208
rect 9918 152 10017 208
rect 9857 147 10017 152
use nand2s XT1_0 ../gates
timestamp 1797452982
transform 1 0 0 0 1 0
box 0 0 736 2468
use nand2s XT1_1 ../gates
timestamp 1797452982
transform 1 0 736 0 1 0
box 0 0 736 2468
use nand2s XT1_2 ../gates
timestamp 1797452982
transform 1 0 2208 0 1 0
box 0 0 736 2468
use nand2s XT1_3 ../gates
timestamp 1797452982
transform 1 0 2944 0 1 0
box 0 0 736 2468
use nand2s XT1_4 ../gates
timestamp 1797452982
transform 1 0 6624 0 1 0
box 0 0 736 2468
use nand2s XT1_5 ../gates
timestamp 1797452982
transform 1 0 7360 0 1 0
box 0 0 736 2468
use nand2s XT1_6 ../gates
timestamp 1797452982
transform 1 0 8832 0 1 0
box 0 0 736 2468
use nand2s XT1_7 ../gates
timestamp 1797452982
transform 1 0 9568 0 1 0
box 0 0 736 2468
use nor2s XT2_0 ../gates
timestamp 1797452982
transform 1 0 1472 0 1 0
box 0 0 736 2468
use nor2s XT2_1 ../gates
timestamp 1797452982
transform 1 0 3680 0 1 0
box 0 0 736 2468
use nor2s XT2_2 ../gates
timestamp 1797452982
transform 1 0 8096 0 1 0
box 0 0 736 2468
use nor2s XT2_3 ../gates
timestamp 1797452982
transform 1 0 10304 0 1 0
box 0 0 736 2468
use nand2s XT3_0 ../gates
timestamp 1797452982
transform 1 0 4416 0 1 0
box 0 0 736 2468
use nand2s XT3_1 ../gates
timestamp 1797452982
transform 1 0 5888 0 1 0
box 0 0 736 2468
use nor2s XT4 ../gates
timestamp 1797452982
transform 1 0 5152 0 1 0
box 0 0 736 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 g0
port 1 nsew
flabel metal3 289 399 369 465 0 FreeSans 160 0 0 0 g1
port 2 nsew
flabel metal3 749 273 829 339 0 FreeSans 160 0 0 0 g2
port 3 nsew
flabel metal3 1025 273 1105 339 0 FreeSans 160 0 0 0 g3
port 4 nsew
flabel metal3 2221 147 2301 213 0 FreeSans 160 0 0 0 g4
port 5 nsew
flabel metal3 2497 147 2577 213 0 FreeSans 160 0 0 0 g5
port 6 nsew
flabel metal3 2957 147 3037 213 0 FreeSans 160 0 0 0 g6
port 7 nsew
flabel metal3 3233 147 3313 213 0 FreeSans 160 0 0 0 g7
port 8 nsew
flabel metal3 6637 399 6717 465 0 FreeSans 160 0 0 0 g8
port 9 nsew
flabel metal3 6913 399 6993 465 0 FreeSans 160 0 0 0 g9
port 10 nsew
flabel metal3 7373 399 7453 465 0 FreeSans 160 0 0 0 g10
port 11 nsew
flabel metal3 7649 399 7729 465 0 FreeSans 160 0 0 0 g11
port 12 nsew
flabel metal3 8845 147 8925 213 0 FreeSans 160 0 0 0 g12
port 13 nsew
flabel metal3 9121 147 9201 213 0 FreeSans 160 0 0 0 g13
port 14 nsew
flabel metal3 9581 147 9661 213 0 FreeSans 160 0 0 0 g14
port 15 nsew
flabel metal3 9857 147 9937 213 0 FreeSans 160 0 0 0 g15
port 16 nsew
flabel metal3 5257 147 5337 213 0 FreeSans 160 0 0 0 fa
port 17 nsew
flabel metal1 0 2372 11040 2468 0 FreeSans 160 0 0 0 vdd
port 18 nsew
flabel metal1 0 0 11040 96 0 FreeSans 160 0 0 0 vss
port 19 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 h0
flabel metal3 841 399 921 465 0 FreeSans 160 0 0 0 h1
flabel metal3 2313 399 2393 465 0 FreeSans 160 0 0 0 h2
flabel metal3 3049 525 3129 591 0 FreeSans 160 0 0 0 h3
flabel metal3 6729 525 6809 591 0 FreeSans 160 0 0 0 h4
flabel metal3 7465 651 7545 717 0 FreeSans 160 0 0 0 h5
flabel metal3 8937 399 9017 465 0 FreeSans 160 0 0 0 h6
flabel metal3 9673 525 9753 591 0 FreeSans 160 0 0 0 h7
flabel metal3 1577 273 1657 339 0 FreeSans 160 0 0 0 j0
flabel metal3 3785 147 3865 213 0 FreeSans 160 0 0 0 j1
flabel metal3 5901 147 5981 213 0 FreeSans 160 0 0 0 j2
flabel metal3 6177 273 6257 339 0 FreeSans 160 0 0 0 j3
flabel metal3 4521 399 4601 465 0 FreeSans 160 0 0 0 k0
flabel metal3 5441 273 5521 339 0 FreeSans 160 0 0 0 k1
<< end >>
