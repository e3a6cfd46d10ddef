magic
tech sky130A
magscale 1 2
timestamp 1797452988
<< checkpaint >>
rect -1260 -1260 8252 3728
<< metal1 >>
rect 0 2446 6992 2468
rect 0 2394 940 2446
rect 992 2394 1400 2446
rect 1452 2394 6992 2446
rect 0 2372 6992 2394
rect 902 1159 1032 1211
rect 1084 1159 1090 1211
rect 750 1075 756 1127
rect 808 1075 914 1127
rect 1134 1075 1216 1127
rect 1268 1075 1355 1127
rect 2422 1075 2504 1127
rect 2556 1075 2643 1127
rect 98 991 204 1043
rect 256 991 262 1043
rect 382 991 388 1043
rect 440 991 546 1043
rect 834 991 940 1043
rect 992 991 998 1043
rect 1298 991 1400 1043
rect 1452 991 1458 1043
rect 1670 991 1676 1043
rect 1728 991 1834 1043
rect 2038 991 2044 1043
rect 2096 991 2202 1043
rect 2586 991 2688 1043
rect 2740 991 2746 1043
rect 2958 991 2964 1043
rect 3016 991 3122 1043
rect 3326 991 3332 1043
rect 3384 991 3490 1043
rect 3694 991 3700 1043
rect 3752 991 3858 1043
rect 4062 991 4068 1043
rect 4120 991 4226 1043
rect 4430 991 4436 1043
rect 4488 991 4594 1043
rect 4798 991 4804 1043
rect 4856 991 4962 1043
rect 5166 991 5172 1043
rect 5224 991 5330 1043
rect 5534 991 5540 1043
rect 5592 991 5698 1043
rect 5902 991 5908 1043
rect 5960 991 6066 1043
rect 6270 991 6276 1043
rect 6328 991 6434 1043
rect 6638 991 6644 1043
rect 6696 991 6802 1043
rect 30 907 112 959
rect 164 907 170 959
rect 398 907 480 959
rect 532 907 538 959
rect 766 907 848 959
rect 900 907 906 959
rect 1118 907 1124 959
rect 1176 907 1287 959
rect 1686 907 1768 959
rect 1820 907 1826 959
rect 2054 907 2136 959
rect 2188 907 2194 959
rect 2406 907 2412 959
rect 2464 907 2575 959
rect 2974 907 3056 959
rect 3108 907 3114 959
rect 3342 907 3424 959
rect 3476 907 3482 959
rect 3710 907 3792 959
rect 3844 907 3850 959
rect 4078 907 4160 959
rect 4212 907 4218 959
rect 4446 907 4528 959
rect 4580 907 4586 959
rect 4814 907 4896 959
rect 4948 907 4954 959
rect 5182 907 5264 959
rect 5316 907 5322 959
rect 5550 907 5632 959
rect 5684 907 5690 959
rect 5918 907 6000 959
rect 6052 907 6058 959
rect 6286 907 6368 959
rect 6420 907 6426 959
rect 6654 907 6736 959
rect 6788 907 6794 959
rect 0 74 6992 96
rect 0 22 756 74
rect 808 22 6992 74
rect 0 0 6992 22
<< via1 >>
rect 940 2394 992 2446
rect 1400 2394 1452 2446
rect 1032 1159 1084 1211
rect 756 1075 808 1127
rect 1216 1075 1268 1127
rect 2504 1075 2556 1127
rect 204 991 256 1043
rect 388 991 440 1043
rect 940 991 992 1043
rect 1400 991 1452 1043
rect 1676 991 1728 1043
rect 2044 991 2096 1043
rect 2688 991 2740 1043
rect 2964 991 3016 1043
rect 3332 991 3384 1043
rect 3700 991 3752 1043
rect 4068 991 4120 1043
rect 4436 991 4488 1043
rect 4804 991 4856 1043
rect 5172 991 5224 1043
rect 5540 991 5592 1043
rect 5908 991 5960 1043
rect 6276 991 6328 1043
rect 6644 991 6696 1043
rect 112 907 164 959
rect 480 907 532 959
rect 848 907 900 959
rect 1124 907 1176 959
rect 1768 907 1820 959
rect 2136 907 2188 959
rect 2412 907 2464 959
rect 3056 907 3108 959
rect 3424 907 3476 959
rect 3792 907 3844 959
rect 4160 907 4212 959
rect 4528 907 4580 959
rect 4896 907 4948 959
rect 5264 907 5316 959
rect 5632 907 5684 959
rect 6000 907 6052 959
rect 6368 907 6420 959
rect 6736 907 6788 959
rect 756 22 808 74
<< metal2 >>
rect 938 2446 994 2452
rect 938 2394 940 2446
rect 992 2394 994 2446
rect 754 1127 810 1133
rect 754 1075 756 1127
rect 808 1075 810 1127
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
rect 386 334 442 991
rect 386 269 442 278
rect 478 959 534 965
rect 478 907 480 959
rect 532 907 534 959
rect 110 143 166 152
rect 478 208 534 907
rect 478 143 534 152
rect 754 74 810 1075
rect 938 1043 994 2394
rect 1398 2446 1454 2452
rect 1398 2394 1400 2446
rect 1452 2394 1454 2446
rect 938 991 940 1043
rect 992 991 994 1043
rect 938 985 994 991
rect 1030 1211 1086 1217
rect 1030 1159 1032 1211
rect 1084 1159 1086 1211
rect 846 959 902 965
rect 846 907 848 959
rect 900 907 902 959
rect 846 208 902 907
rect 1030 334 1086 1159
rect 1214 1127 1270 1133
rect 1214 1075 1216 1127
rect 1268 1075 1270 1127
rect 1030 269 1086 278
rect 1122 959 1178 965
rect 1122 907 1124 959
rect 1176 907 1178 959
rect 1122 334 1178 907
rect 1214 460 1270 1075
rect 1398 1043 1454 2394
rect 2502 1127 2558 1133
rect 2502 1075 2504 1127
rect 2556 1075 2558 1127
rect 1398 991 1400 1043
rect 1452 991 1454 1043
rect 1398 985 1454 991
rect 1674 1043 1730 1049
rect 1674 991 1676 1043
rect 1728 991 1730 1043
rect 1214 395 1270 404
rect 1674 460 1730 991
rect 2042 1043 2098 1049
rect 2042 991 2044 1043
rect 2096 991 2098 1043
rect 1674 395 1730 404
rect 1766 959 1822 965
rect 1766 907 1768 959
rect 1820 907 1822 959
rect 1122 269 1178 278
rect 1766 334 1822 907
rect 1766 269 1822 278
rect 846 143 902 152
rect 2042 208 2098 991
rect 2134 959 2190 965
rect 2134 907 2136 959
rect 2188 907 2190 959
rect 2134 334 2190 907
rect 2134 269 2190 278
rect 2410 959 2466 965
rect 2410 907 2412 959
rect 2464 907 2466 959
rect 2410 334 2466 907
rect 2410 269 2466 278
rect 2042 143 2098 152
rect 2502 208 2558 1075
rect 2686 1043 2742 1049
rect 2686 991 2688 1043
rect 2740 991 2742 1043
rect 2686 460 2742 991
rect 2686 395 2742 404
rect 2962 1043 3018 1049
rect 2962 991 2964 1043
rect 3016 991 3018 1043
rect 2502 143 2558 152
rect 2962 208 3018 991
rect 3330 1043 3386 1049
rect 3330 991 3332 1043
rect 3384 991 3386 1043
rect 3054 959 3110 965
rect 3054 907 3056 959
rect 3108 907 3110 959
rect 3054 586 3110 907
rect 3054 521 3110 530
rect 3330 334 3386 991
rect 3698 1043 3754 1049
rect 3698 991 3700 1043
rect 3752 991 3754 1043
rect 3330 269 3386 278
rect 3422 959 3478 965
rect 3422 907 3424 959
rect 3476 907 3478 959
rect 2962 143 3018 152
rect 3422 208 3478 907
rect 3422 143 3478 152
rect 3698 208 3754 991
rect 4066 1043 4122 1049
rect 4066 991 4068 1043
rect 4120 991 4122 1043
rect 3790 959 3846 965
rect 3790 907 3792 959
rect 3844 907 3846 959
rect 3790 334 3846 907
rect 3790 269 3846 278
rect 4066 334 4122 991
rect 4434 1043 4490 1049
rect 4434 991 4436 1043
rect 4488 991 4490 1043
rect 4066 269 4122 278
rect 4158 959 4214 965
rect 4158 907 4160 959
rect 4212 907 4214 959
rect 3698 143 3754 152
rect 4158 208 4214 907
rect 4158 143 4214 152
rect 4434 208 4490 991
rect 4802 1043 4858 1049
rect 4802 991 4804 1043
rect 4856 991 4858 1043
rect 4526 959 4582 965
rect 4526 907 4528 959
rect 4580 907 4582 959
rect 4526 334 4582 907
rect 4526 269 4582 278
rect 4802 334 4858 991
rect 5170 1043 5226 1049
rect 5170 991 5172 1043
rect 5224 991 5226 1043
rect 4802 269 4858 278
rect 4894 959 4950 965
rect 4894 907 4896 959
rect 4948 907 4950 959
rect 4434 143 4490 152
rect 4894 208 4950 907
rect 4894 143 4950 152
rect 5170 208 5226 991
rect 5538 1043 5594 1049
rect 5538 991 5540 1043
rect 5592 991 5594 1043
rect 5262 959 5318 965
rect 5262 907 5264 959
rect 5316 907 5318 959
rect 5262 334 5318 907
rect 5262 269 5318 278
rect 5538 334 5594 991
rect 5906 1043 5962 1049
rect 5906 991 5908 1043
rect 5960 991 5962 1043
rect 5538 269 5594 278
rect 5630 959 5686 965
rect 5630 907 5632 959
rect 5684 907 5686 959
rect 5170 143 5226 152
rect 5630 208 5686 907
rect 5906 334 5962 991
rect 6274 1043 6330 1049
rect 6274 991 6276 1043
rect 6328 991 6330 1043
rect 5906 269 5962 278
rect 5998 959 6054 965
rect 5998 907 6000 959
rect 6052 907 6054 959
rect 5630 143 5686 152
rect 5998 208 6054 907
rect 5998 143 6054 152
rect 6274 208 6330 991
rect 6642 1043 6698 1049
rect 6642 991 6644 1043
rect 6696 991 6698 1043
rect 6366 959 6422 965
rect 6366 907 6368 959
rect 6420 907 6422 959
rect 6366 334 6422 907
rect 6366 269 6422 278
rect 6642 334 6698 991
rect 6734 959 6790 965
rect 6734 907 6736 959
rect 6788 907 6790 959
rect 6734 460 6790 907
rect 6734 395 6790 404
rect 6642 269 6698 278
rect 6274 143 6330 152
rect 754 22 756 74
rect 808 22 810 74
rect 754 16 810 22
<< via2 >>
rect 202 278 258 334
rect 386 278 442 334
rect 110 152 166 208
rect 478 152 534 208
rect 1030 278 1086 334
rect 1214 404 1270 460
rect 1674 404 1730 460
rect 1122 278 1178 334
rect 1766 278 1822 334
rect 846 152 902 208
rect 2134 278 2190 334
rect 2410 278 2466 334
rect 2042 152 2098 208
rect 2686 404 2742 460
rect 2502 152 2558 208
rect 3054 530 3110 586
rect 3330 278 3386 334
rect 2962 152 3018 208
rect 3422 152 3478 208
rect 3790 278 3846 334
rect 4066 278 4122 334
rect 3698 152 3754 208
rect 4158 152 4214 208
rect 4526 278 4582 334
rect 4802 278 4858 334
rect 4434 152 4490 208
rect 4894 152 4950 208
rect 5262 278 5318 334
rect 5538 278 5594 334
rect 5170 152 5226 208
rect 5906 278 5962 334
rect 5630 152 5686 208
rect 5998 152 6054 208
rect 6366 278 6422 334
rect 6734 404 6790 460
rect 6642 278 6698 334
rect 6274 152 6330 208
<< metal3 >>
rect 3049 586 3209 591
rect 3049 530 3054 586
rect 3110 530 3209 586
rect 3049 525 3209 530
rect 1209 460 1735 465
rect 1209 404 1214 460
rect 1270 404 1674 460
rect 1730 404 1735 460
rect 1209 399 1735 404
rect 2681 460 6795 465
rect 2681 404 2686 460
rect 2742 404 6734 460
rect 6790 404 6795 460
rect 2681 399 6795 404
rect 197 334 447 339
rect 197 278 202 334
rect 258 278 386 334
rect 442 278 447 334
rect 197 273 447 278
rect 1025 334 1185 339
rect 1025 278 1030 334
rect 1086 278 1122 334
rect 1178 278 1185 334
rect 1025 273 1185 278
rect 1761 334 1921 339
rect 1761 278 1766 334
rect 1822 278 1921 334
rect 1761 273 1921 278
rect 2129 334 3391 339
rect 2129 278 2134 334
rect 2190 278 2410 334
rect 2466 278 3330 334
rect 3386 278 3391 334
rect 2129 273 3391 278
rect 3785 334 4127 339
rect 3785 278 3790 334
rect 3846 278 4066 334
rect 4122 278 4127 334
rect 3785 273 4127 278
rect 4521 334 4863 339
rect 4521 278 4526 334
rect 4582 278 4802 334
rect 4858 278 4863 334
rect 4521 273 4863 278
rect 5257 334 5967 339
rect 5257 278 5262 334
rect 5318 278 5538 334
rect 5594 278 5906 334
rect 5962 278 5967 334
rect 5257 273 5967 278
rect 6361 334 6703 339
rect 6361 278 6366 334
rect 6422 278 6642 334
rect 6698 278 6703 334
rect 6361 273 6703 278
rect 105 208 265 213
rect 105 152 110 208
rect 166 152 265 208
rect 105 147 265 152
rect 473 208 2103 213
rect 473 152 478 208
rect 534 152 846 208
rect 902 152 2042 208
rect 2098 152 2103 208
rect 473 147 2103 152
rect 2497 208 3023 213
rect 2497 152 2502 208
rect 2558 152 2962 208
rect 3018 152 3023 208
rect 2497 147 3023 152
rect 3417 208 3759 213
rect 3417 152 3422 208
rect 3478 152 3698 208
rect 3754 152 3759 208
rect 3417 147 3759 152
rect 4153 208 4495 213
rect 4153 152 4158 208
rect 4214 152 4434 208
rect 4490 152 4495 208
rect 4153 147 4495 152
rect 4889 208 5231 213
rect 4889 152 4894 208
rect 4950 152 5170 208
rect 5226 152 5231 208
rect 4889 147 5231 152
rect 5625 208 5785 213
rect 5625 152 5630 208
rect 5686 152 5785 208
rect 5625 147 5785 152
rect 5993 208 6335 213
rect 5993 152 5998 208
rect 6054 152 6274 208
rect 6330 152 6335 208
rect 5993 147 6335 152
use inv XC1 ../gates
timestamp 1797452978
transform 1 0 368 0 1 0
box 0 0 368 2468
use inv XC2 ../gates
timestamp 1797452978
transform 1 0 2024 0 1 0
box 0 0 368 2468
use inv XC3 ../gates
timestamp 1797452978
transform 1 0 3312 0 1 0
box 0 0 368 2468
use inv XC4 ../gates
timestamp 1797452978
transform 1 0 3680 0 1 0
box 0 0 368 2468
use inv XC5 ../gates
timestamp 1797452978
transform 1 0 4048 0 1 0
box 0 0 368 2468
use inv XC6 ../gates
timestamp 1797452978
transform 1 0 4416 0 1 0
box 0 0 368 2468
use inv XC7 ../gates
timestamp 1797452978
transform 1 0 4784 0 1 0
box 0 0 368 2468
use inv XC8 ../gates
timestamp 1797452978
transform 1 0 5152 0 1 0
box 0 0 368 2468
use inv XC9 ../gates
timestamp 1797452978
transform 1 0 5888 0 1 0
box 0 0 368 2468
use inv XC10 ../gates
timestamp 1797452978
transform 1 0 6624 0 1 0
box 0 0 368 2468
use inv_x4 XD1 ../gates
timestamp 1797452979
transform 1 0 1656 0 1 0
box 0 0 368 2468
use inv_x4 XD2 ../gates
timestamp 1797452979
transform 1 0 5520 0 1 0
box 0 0 368 2468
use inv_x4 XD3 ../gates
timestamp 1797452979
transform 1 0 6256 0 1 0
box 0 0 368 2468
use inv_x4 XD4 ../gates
timestamp 1797452979
transform 1 0 2944 0 1 0
box 0 0 368 2468
use nand2 XG1 ../gates
timestamp 1797452979
transform 1 0 2392 0 1 0
box 0 0 552 2468
use nand2 XG2 ../gates
timestamp 1797452979
transform 1 0 1104 0 1 0
box 0 0 552 2468
use inv_x4 XR1 ../gates
timestamp 1797452979
transform 1 0 0 0 1 0
box 0 0 368 2468
use tgate XT1 ../gates
timestamp 1797452981
transform 1 0 736 0 1 0
box 0 0 368 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 start
port 1 nsew
flabel metal3 3049 525 3129 591 0 FreeSans 160 0 0 0 in2p
port 2 nsew
flabel metal3 1761 273 1841 339 0 FreeSans 160 0 0 0 in2n
port 3 nsew
flabel metal3 5625 147 5705 213 0 FreeSans 160 0 0 0 s
port 4 nsew
flabel metal3 6361 273 6441 339 0 FreeSans 160 0 0 0 sn
port 5 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 rst
port 6 nsew
flabel metal1 0 2372 6992 2468 0 FreeSans 160 0 0 0 vdd
port 7 nsew
flabel metal1 0 0 6992 96 0 FreeSans 160 0 0 0 vss
port 8 nsew
flabel metal3 1209 399 1289 465 0 FreeSans 160 0 0 0 in2nb
flabel metal3 2497 147 2577 213 0 FreeSans 160 0 0 0 in2pb
flabel metal3 473 147 553 213 0 FreeSans 160 0 0 0 s1
flabel metal3 1025 273 1105 339 0 FreeSans 160 0 0 0 s1t
flabel metal3 2129 273 2209 339 0 FreeSans 160 0 0 0 s2
flabel metal3 3417 147 3497 213 0 FreeSans 160 0 0 0 s3
flabel metal3 3785 273 3865 339 0 FreeSans 160 0 0 0 s4
flabel metal3 4153 147 4233 213 0 FreeSans 160 0 0 0 s5
flabel metal3 4521 273 4601 339 0 FreeSans 160 0 0 0 s6
flabel metal3 4889 147 4969 213 0 FreeSans 160 0 0 0 s7
flabel metal3 5257 273 5337 339 0 FreeSans 160 0 0 0 s8
flabel metal3 5993 147 6073 213 0 FreeSans 160 0 0 0 s9
flabel metal3 2681 399 2761 465 0 FreeSans 160 0 0 0 sx
<< end >>
