magic
tech sky130A
magscale 1 2
timestamp 1797452988
<< checkpaint >>
rect -1260 -1260 25548 3728
<< metal1 >>
rect 0 2372 24288 2468
rect 8478 1243 8484 1295
rect 8536 1243 8617 1295
rect 9214 1243 9220 1295
rect 9272 1243 9353 1295
rect 9950 1243 9956 1295
rect 10008 1243 10089 1295
rect 18782 1243 18788 1295
rect 18840 1243 18921 1295
rect 19518 1243 19524 1295
rect 19576 1243 19657 1295
rect 20254 1243 20260 1295
rect 20312 1243 20393 1295
rect 20990 1243 20996 1295
rect 21048 1243 21129 1295
rect 21726 1243 21732 1295
rect 21784 1243 21865 1295
rect 474 1159 480 1211
rect 532 1159 657 1211
rect 1486 1159 1492 1211
rect 1544 1159 1669 1211
rect 2498 1159 2504 1211
rect 2556 1159 2681 1211
rect 3510 1159 3516 1211
rect 3568 1159 3693 1211
rect 4522 1159 4528 1211
rect 4580 1159 4705 1211
rect 5534 1159 5540 1211
rect 5592 1159 5717 1211
rect 6546 1159 6552 1211
rect 6604 1159 6729 1211
rect 7558 1159 7564 1211
rect 7616 1159 7741 1211
rect 8169 1159 8392 1211
rect 8444 1159 8450 1211
rect 8905 1159 9128 1211
rect 9180 1159 9186 1211
rect 9641 1159 9864 1211
rect 9916 1159 9922 1211
rect 10778 1159 10784 1211
rect 10836 1159 10961 1211
rect 11790 1159 11796 1211
rect 11848 1159 11973 1211
rect 12802 1159 12808 1211
rect 12860 1159 12985 1211
rect 13814 1159 13820 1211
rect 13872 1159 13997 1211
rect 14826 1159 14832 1211
rect 14884 1159 15009 1211
rect 15838 1159 15844 1211
rect 15896 1159 16021 1211
rect 16850 1159 16856 1211
rect 16908 1159 17033 1211
rect 17862 1159 17868 1211
rect 17920 1159 18045 1211
rect 18473 1159 18696 1211
rect 18748 1159 18754 1211
rect 19209 1159 19432 1211
rect 19484 1159 19490 1211
rect 19945 1159 20168 1211
rect 20220 1159 20226 1211
rect 20681 1159 20904 1211
rect 20956 1159 20962 1211
rect 21417 1159 21640 1211
rect 21692 1159 21698 1211
rect 382 1075 388 1127
rect 440 1075 541 1127
rect 1453 1075 1584 1127
rect 1636 1075 1642 1127
rect 2465 1075 2596 1127
rect 2648 1075 2654 1127
rect 3477 1075 3608 1127
rect 3660 1075 3666 1127
rect 4489 1075 4620 1127
rect 4672 1075 4678 1127
rect 5501 1075 5632 1127
rect 5684 1075 5690 1127
rect 6513 1075 6644 1127
rect 6696 1075 6702 1127
rect 7525 1075 7656 1127
rect 7708 1075 7714 1127
rect 8202 1075 8208 1127
rect 8260 1075 8425 1127
rect 8938 1075 8944 1127
rect 8996 1075 9161 1127
rect 9674 1075 9680 1127
rect 9732 1075 9897 1127
rect 10745 1075 10876 1127
rect 10928 1075 10934 1127
rect 11757 1075 11888 1127
rect 11940 1075 11946 1127
rect 12769 1075 12900 1127
rect 12952 1075 12958 1127
rect 13781 1075 13912 1127
rect 13964 1075 13970 1127
rect 14793 1075 14924 1127
rect 14976 1075 14982 1127
rect 15805 1075 15936 1127
rect 15988 1075 15994 1127
rect 16817 1075 16948 1127
rect 17000 1075 17006 1127
rect 17829 1075 17960 1127
rect 18012 1075 18018 1127
rect 18506 1075 18512 1127
rect 18564 1075 18729 1127
rect 19242 1075 19248 1127
rect 19300 1075 19465 1127
rect 19978 1075 19984 1127
rect 20036 1075 20201 1127
rect 20714 1075 20720 1127
rect 20772 1075 20937 1127
rect 21450 1075 21456 1127
rect 21508 1075 21673 1127
rect 22110 1075 22192 1127
rect 22244 1075 22331 1127
rect 22662 1075 22744 1127
rect 22796 1075 22883 1127
rect 23214 1075 23296 1127
rect 23348 1075 23435 1127
rect 23766 1075 23848 1127
rect 23900 1075 23987 1127
rect 98 991 204 1043
rect 256 991 262 1043
rect 1026 991 1032 1043
rect 1084 991 1190 1043
rect 1394 991 1400 1043
rect 1452 991 1833 1043
rect 2038 991 2044 1043
rect 2096 991 2202 1043
rect 2406 991 2412 1043
rect 2464 991 2845 1043
rect 3050 991 3056 1043
rect 3108 991 3214 1043
rect 3418 991 3424 1043
rect 3476 991 3857 1043
rect 4062 991 4068 1043
rect 4120 991 4226 1043
rect 4430 991 4436 1043
rect 4488 991 4869 1043
rect 5074 991 5080 1043
rect 5132 991 5238 1043
rect 5442 991 5448 1043
rect 5500 991 5881 1043
rect 6086 991 6092 1043
rect 6144 991 6250 1043
rect 6454 991 6460 1043
rect 6512 991 6893 1043
rect 7098 991 7104 1043
rect 7156 991 7262 1043
rect 7466 991 7472 1043
rect 7524 991 7905 1043
rect 8294 991 8300 1043
rect 8352 991 8521 1043
rect 9030 991 9036 1043
rect 9088 991 9257 1043
rect 9766 991 9772 1043
rect 9824 991 9993 1043
rect 10318 991 10324 1043
rect 10376 991 10482 1043
rect 10686 991 10692 1043
rect 10744 991 11125 1043
rect 11330 991 11336 1043
rect 11388 991 11494 1043
rect 11698 991 11704 1043
rect 11756 991 12137 1043
rect 12342 991 12348 1043
rect 12400 991 12506 1043
rect 12710 991 12716 1043
rect 12768 991 13149 1043
rect 13354 991 13360 1043
rect 13412 991 13518 1043
rect 13722 991 13728 1043
rect 13780 991 14161 1043
rect 14366 991 14372 1043
rect 14424 991 14530 1043
rect 14734 991 14740 1043
rect 14792 991 15173 1043
rect 15378 991 15384 1043
rect 15436 991 15542 1043
rect 15746 991 15752 1043
rect 15804 991 16185 1043
rect 16390 991 16396 1043
rect 16448 991 16554 1043
rect 16758 991 16764 1043
rect 16816 991 17197 1043
rect 17402 991 17408 1043
rect 17460 991 17566 1043
rect 17770 991 17776 1043
rect 17828 991 18209 1043
rect 18598 991 18604 1043
rect 18656 991 18825 1043
rect 19334 991 19340 1043
rect 19392 991 19561 1043
rect 20070 991 20076 1043
rect 20128 991 20297 1043
rect 20806 991 20812 1043
rect 20864 991 21033 1043
rect 21542 991 21548 1043
rect 21600 991 21769 1043
rect 22274 991 22376 1043
rect 22428 991 22434 1043
rect 22826 991 22928 1043
rect 22980 991 22986 1043
rect 23378 991 23480 1043
rect 23532 991 23538 1043
rect 23930 991 24032 1043
rect 24084 991 24090 1043
rect 30 907 112 959
rect 164 907 170 959
rect 566 907 572 959
rect 624 907 753 959
rect 1042 907 1124 959
rect 1176 907 1182 959
rect 1665 907 1768 959
rect 1820 907 1826 959
rect 2054 907 2136 959
rect 2188 907 2194 959
rect 2677 907 2780 959
rect 2832 907 2838 959
rect 3066 907 3148 959
rect 3200 907 3206 959
rect 3689 907 3792 959
rect 3844 907 3850 959
rect 4078 907 4160 959
rect 4212 907 4218 959
rect 4701 907 4804 959
rect 4856 907 4862 959
rect 5090 907 5172 959
rect 5224 907 5230 959
rect 5713 907 5816 959
rect 5868 907 5874 959
rect 6102 907 6184 959
rect 6236 907 6242 959
rect 6725 907 6828 959
rect 6880 907 6886 959
rect 7114 907 7196 959
rect 7248 907 7254 959
rect 7737 907 7840 959
rect 7892 907 7898 959
rect 8110 907 8116 959
rect 8168 907 8685 959
rect 8846 907 8852 959
rect 8904 907 9421 959
rect 9582 907 9588 959
rect 9640 907 10157 959
rect 10334 907 10416 959
rect 10468 907 10474 959
rect 10957 907 11060 959
rect 11112 907 11118 959
rect 11346 907 11428 959
rect 11480 907 11486 959
rect 11969 907 12072 959
rect 12124 907 12130 959
rect 12358 907 12440 959
rect 12492 907 12498 959
rect 12981 907 13084 959
rect 13136 907 13142 959
rect 13370 907 13452 959
rect 13504 907 13510 959
rect 13993 907 14096 959
rect 14148 907 14154 959
rect 14382 907 14464 959
rect 14516 907 14522 959
rect 15005 907 15108 959
rect 15160 907 15166 959
rect 15394 907 15476 959
rect 15528 907 15534 959
rect 16017 907 16120 959
rect 16172 907 16178 959
rect 16406 907 16488 959
rect 16540 907 16546 959
rect 17029 907 17132 959
rect 17184 907 17190 959
rect 17418 907 17500 959
rect 17552 907 17558 959
rect 18041 907 18144 959
rect 18196 907 18202 959
rect 18414 907 18420 959
rect 18472 907 18989 959
rect 19150 907 19156 959
rect 19208 907 19725 959
rect 19886 907 19892 959
rect 19944 907 20461 959
rect 20622 907 20628 959
rect 20680 907 21197 959
rect 21358 907 21364 959
rect 21416 907 21933 959
rect 22094 907 22100 959
rect 22152 907 22263 959
rect 22646 907 22652 959
rect 22704 907 22815 959
rect 23198 907 23204 959
rect 23256 907 23367 959
rect 23750 907 23756 959
rect 23808 907 23919 959
rect 0 74 24288 96
rect 0 22 388 74
rect 440 22 18144 74
rect 18196 22 24288 74
rect 0 0 24288 22
<< via1 >>
rect 8484 1243 8536 1295
rect 9220 1243 9272 1295
rect 9956 1243 10008 1295
rect 18788 1243 18840 1295
rect 19524 1243 19576 1295
rect 20260 1243 20312 1295
rect 20996 1243 21048 1295
rect 21732 1243 21784 1295
rect 480 1159 532 1211
rect 1492 1159 1544 1211
rect 2504 1159 2556 1211
rect 3516 1159 3568 1211
rect 4528 1159 4580 1211
rect 5540 1159 5592 1211
rect 6552 1159 6604 1211
rect 7564 1159 7616 1211
rect 8392 1159 8444 1211
rect 9128 1159 9180 1211
rect 9864 1159 9916 1211
rect 10784 1159 10836 1211
rect 11796 1159 11848 1211
rect 12808 1159 12860 1211
rect 13820 1159 13872 1211
rect 14832 1159 14884 1211
rect 15844 1159 15896 1211
rect 16856 1159 16908 1211
rect 17868 1159 17920 1211
rect 18696 1159 18748 1211
rect 19432 1159 19484 1211
rect 20168 1159 20220 1211
rect 20904 1159 20956 1211
rect 21640 1159 21692 1211
rect 388 1075 440 1127
rect 1584 1075 1636 1127
rect 2596 1075 2648 1127
rect 3608 1075 3660 1127
rect 4620 1075 4672 1127
rect 5632 1075 5684 1127
rect 6644 1075 6696 1127
rect 7656 1075 7708 1127
rect 8208 1075 8260 1127
rect 8944 1075 8996 1127
rect 9680 1075 9732 1127
rect 10876 1075 10928 1127
rect 11888 1075 11940 1127
rect 12900 1075 12952 1127
rect 13912 1075 13964 1127
rect 14924 1075 14976 1127
rect 15936 1075 15988 1127
rect 16948 1075 17000 1127
rect 17960 1075 18012 1127
rect 18512 1075 18564 1127
rect 19248 1075 19300 1127
rect 19984 1075 20036 1127
rect 20720 1075 20772 1127
rect 21456 1075 21508 1127
rect 22192 1075 22244 1127
rect 22744 1075 22796 1127
rect 23296 1075 23348 1127
rect 23848 1075 23900 1127
rect 204 991 256 1043
rect 1032 991 1084 1043
rect 1400 991 1452 1043
rect 2044 991 2096 1043
rect 2412 991 2464 1043
rect 3056 991 3108 1043
rect 3424 991 3476 1043
rect 4068 991 4120 1043
rect 4436 991 4488 1043
rect 5080 991 5132 1043
rect 5448 991 5500 1043
rect 6092 991 6144 1043
rect 6460 991 6512 1043
rect 7104 991 7156 1043
rect 7472 991 7524 1043
rect 8300 991 8352 1043
rect 9036 991 9088 1043
rect 9772 991 9824 1043
rect 10324 991 10376 1043
rect 10692 991 10744 1043
rect 11336 991 11388 1043
rect 11704 991 11756 1043
rect 12348 991 12400 1043
rect 12716 991 12768 1043
rect 13360 991 13412 1043
rect 13728 991 13780 1043
rect 14372 991 14424 1043
rect 14740 991 14792 1043
rect 15384 991 15436 1043
rect 15752 991 15804 1043
rect 16396 991 16448 1043
rect 16764 991 16816 1043
rect 17408 991 17460 1043
rect 17776 991 17828 1043
rect 18604 991 18656 1043
rect 19340 991 19392 1043
rect 20076 991 20128 1043
rect 20812 991 20864 1043
rect 21548 991 21600 1043
rect 22376 991 22428 1043
rect 22928 991 22980 1043
rect 23480 991 23532 1043
rect 24032 991 24084 1043
rect 112 907 164 959
rect 572 907 624 959
rect 1124 907 1176 959
rect 1768 907 1820 959
rect 2136 907 2188 959
rect 2780 907 2832 959
rect 3148 907 3200 959
rect 3792 907 3844 959
rect 4160 907 4212 959
rect 4804 907 4856 959
rect 5172 907 5224 959
rect 5816 907 5868 959
rect 6184 907 6236 959
rect 6828 907 6880 959
rect 7196 907 7248 959
rect 7840 907 7892 959
rect 8116 907 8168 959
rect 8852 907 8904 959
rect 9588 907 9640 959
rect 10416 907 10468 959
rect 11060 907 11112 959
rect 11428 907 11480 959
rect 12072 907 12124 959
rect 12440 907 12492 959
rect 13084 907 13136 959
rect 13452 907 13504 959
rect 14096 907 14148 959
rect 14464 907 14516 959
rect 15108 907 15160 959
rect 15476 907 15528 959
rect 16120 907 16172 959
rect 16488 907 16540 959
rect 17132 907 17184 959
rect 17500 907 17552 959
rect 18144 907 18196 959
rect 18420 907 18472 959
rect 19156 907 19208 959
rect 19892 907 19944 959
rect 20628 907 20680 959
rect 21364 907 21416 959
rect 22100 907 22152 959
rect 22652 907 22704 959
rect 23204 907 23256 959
rect 23756 907 23808 959
rect 388 22 440 74
rect 18144 22 18196 74
<< metal2 >>
rect 17498 1720 17554 1729
rect 16486 1594 16542 1603
rect 6182 1468 6238 1477
rect 5170 1342 5226 1351
rect 478 1211 534 1217
rect 478 1159 480 1211
rect 532 1159 534 1211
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
rect 202 269 258 278
rect 110 143 166 152
rect 386 74 442 1075
rect 478 208 534 1159
rect 1490 1211 1546 1217
rect 1490 1159 1492 1211
rect 1544 1159 1546 1211
rect 1030 1043 1086 1049
rect 1030 991 1032 1043
rect 1084 991 1086 1043
rect 570 959 626 965
rect 570 907 572 959
rect 624 907 626 959
rect 570 334 626 907
rect 570 269 626 278
rect 1030 334 1086 991
rect 1398 1043 1454 1049
rect 1398 991 1400 1043
rect 1452 991 1454 1043
rect 1122 959 1178 965
rect 1122 907 1124 959
rect 1176 907 1178 959
rect 1122 460 1178 907
rect 1122 395 1178 404
rect 1030 269 1086 278
rect 1398 334 1454 991
rect 1490 460 1546 1159
rect 2502 1211 2558 1217
rect 2502 1159 2504 1211
rect 2556 1159 2558 1211
rect 1490 395 1546 404
rect 1582 1127 1638 1133
rect 1582 1075 1584 1127
rect 1636 1075 1638 1127
rect 1398 269 1454 278
rect 478 143 534 152
rect 1582 208 1638 1075
rect 2042 1043 2098 1049
rect 2042 991 2044 1043
rect 2096 991 2098 1043
rect 1582 143 1638 152
rect 1766 959 1822 965
rect 1766 907 1768 959
rect 1820 907 1822 959
rect 1766 208 1822 907
rect 1766 143 1822 152
rect 2042 208 2098 991
rect 2410 1043 2466 1049
rect 2410 991 2412 1043
rect 2464 991 2466 1043
rect 2134 959 2190 965
rect 2134 907 2136 959
rect 2188 907 2190 959
rect 2134 586 2190 907
rect 2134 521 2190 530
rect 2042 143 2098 152
rect 2410 208 2466 991
rect 2502 586 2558 1159
rect 3514 1211 3570 1217
rect 3514 1159 3516 1211
rect 3568 1159 3570 1211
rect 2502 521 2558 530
rect 2594 1127 2650 1133
rect 2594 1075 2596 1127
rect 2648 1075 2650 1127
rect 2594 460 2650 1075
rect 3054 1043 3110 1049
rect 3054 991 3056 1043
rect 3108 991 3110 1043
rect 2594 395 2650 404
rect 2778 959 2834 965
rect 2778 907 2780 959
rect 2832 907 2834 959
rect 2778 460 2834 907
rect 2778 395 2834 404
rect 3054 460 3110 991
rect 3422 1043 3478 1049
rect 3422 991 3424 1043
rect 3476 991 3478 1043
rect 3146 959 3202 965
rect 3146 907 3148 959
rect 3200 907 3202 959
rect 3146 712 3202 907
rect 3146 647 3202 656
rect 3054 395 3110 404
rect 3422 460 3478 991
rect 3514 712 3570 1159
rect 4526 1211 4582 1217
rect 4526 1159 4528 1211
rect 4580 1159 4582 1211
rect 3514 647 3570 656
rect 3606 1127 3662 1133
rect 3606 1075 3608 1127
rect 3660 1075 3662 1127
rect 3606 586 3662 1075
rect 4066 1043 4122 1049
rect 4066 991 4068 1043
rect 4120 991 4122 1043
rect 3606 521 3662 530
rect 3790 959 3846 965
rect 3790 907 3792 959
rect 3844 907 3846 959
rect 3790 586 3846 907
rect 3790 521 3846 530
rect 4066 586 4122 991
rect 4434 1043 4490 1049
rect 4434 991 4436 1043
rect 4488 991 4490 1043
rect 4158 959 4214 965
rect 4158 907 4160 959
rect 4212 907 4214 959
rect 4158 838 4214 907
rect 4158 773 4214 782
rect 4066 521 4122 530
rect 4434 586 4490 991
rect 4526 838 4582 1159
rect 4526 773 4582 782
rect 4618 1127 4674 1133
rect 4618 1075 4620 1127
rect 4672 1075 4674 1127
rect 4618 712 4674 1075
rect 5078 1043 5134 1049
rect 5078 991 5080 1043
rect 5132 991 5134 1043
rect 4618 647 4674 656
rect 4802 959 4858 965
rect 4802 907 4804 959
rect 4856 907 4858 959
rect 4802 712 4858 907
rect 4802 647 4858 656
rect 5078 712 5134 991
rect 5170 959 5226 1286
rect 5538 1342 5594 1351
rect 5538 1211 5594 1286
rect 5538 1159 5540 1211
rect 5592 1159 5594 1211
rect 5538 1153 5594 1159
rect 5630 1127 5686 1133
rect 5630 1075 5632 1127
rect 5684 1075 5686 1127
rect 5170 907 5172 959
rect 5224 907 5226 959
rect 5170 901 5226 907
rect 5446 1043 5502 1049
rect 5446 991 5448 1043
rect 5500 991 5502 1043
rect 5078 647 5134 656
rect 5446 712 5502 991
rect 5630 838 5686 1075
rect 6090 1043 6146 1049
rect 6090 991 6092 1043
rect 6144 991 6146 1043
rect 5630 773 5686 782
rect 5814 959 5870 965
rect 5814 907 5816 959
rect 5868 907 5870 959
rect 5814 838 5870 907
rect 5814 773 5870 782
rect 6090 838 6146 991
rect 6182 959 6238 1412
rect 6550 1468 6606 1477
rect 6550 1211 6606 1412
rect 7654 1468 7710 1477
rect 6550 1159 6552 1211
rect 6604 1159 6606 1211
rect 6550 1153 6606 1159
rect 6642 1342 6698 1351
rect 6642 1127 6698 1286
rect 7194 1342 7250 1351
rect 6642 1075 6644 1127
rect 6696 1075 6698 1127
rect 6642 1069 6698 1075
rect 6826 1216 6882 1225
rect 6182 907 6184 959
rect 6236 907 6238 959
rect 6182 901 6238 907
rect 6458 1043 6514 1049
rect 6458 991 6460 1043
rect 6512 991 6514 1043
rect 6090 773 6146 782
rect 6458 838 6514 991
rect 6826 959 6882 1160
rect 7102 1216 7158 1225
rect 7102 1043 7158 1160
rect 7102 991 7104 1043
rect 7156 991 7158 1043
rect 7102 985 7158 991
rect 6826 907 6828 959
rect 6880 907 6882 959
rect 6826 901 6882 907
rect 7194 959 7250 1286
rect 7562 1342 7618 1351
rect 7562 1211 7618 1286
rect 7562 1159 7564 1211
rect 7616 1159 7618 1211
rect 7562 1153 7618 1159
rect 7654 1127 7710 1412
rect 13450 1468 13506 1477
rect 10874 1342 10930 1351
rect 8482 1295 8538 1301
rect 8482 1243 8484 1295
rect 8536 1243 8538 1295
rect 7654 1075 7656 1127
rect 7708 1075 7710 1127
rect 7654 1069 7710 1075
rect 7838 1216 7894 1225
rect 7194 907 7196 959
rect 7248 907 7250 959
rect 7194 901 7250 907
rect 7470 1043 7526 1049
rect 7470 991 7472 1043
rect 7524 991 7526 1043
rect 7470 964 7526 991
rect 7470 899 7526 908
rect 7838 959 7894 1160
rect 8390 1211 8446 1217
rect 8390 1159 8392 1211
rect 8444 1159 8446 1211
rect 8206 1127 8262 1133
rect 7838 907 7840 959
rect 7892 907 7894 959
rect 7838 901 7894 907
rect 8114 1090 8170 1099
rect 8114 959 8170 1034
rect 8114 907 8116 959
rect 8168 907 8170 959
rect 8114 901 8170 907
rect 8206 1075 8208 1127
rect 8260 1075 8262 1127
rect 6458 773 6514 782
rect 5446 647 5502 656
rect 4434 521 4490 530
rect 3422 395 3478 404
rect 8206 460 8262 1075
rect 8298 1043 8354 1049
rect 8298 991 8300 1043
rect 8352 991 8354 1043
rect 8298 712 8354 991
rect 8298 647 8354 656
rect 8206 395 8262 404
rect 8390 334 8446 1159
rect 8482 964 8538 1243
rect 9218 1295 9274 1301
rect 9218 1243 9220 1295
rect 9272 1243 9274 1295
rect 9126 1211 9182 1217
rect 9126 1159 9128 1211
rect 9180 1159 9182 1211
rect 8942 1127 8998 1133
rect 8942 1075 8944 1127
rect 8996 1075 8998 1127
rect 8482 899 8538 908
rect 8850 959 8906 965
rect 8850 907 8852 959
rect 8904 907 8906 959
rect 8390 269 8446 278
rect 8850 334 8906 907
rect 8942 460 8998 1075
rect 9034 1043 9090 1049
rect 9034 991 9036 1043
rect 9088 991 9090 1043
rect 9034 838 9090 991
rect 9034 773 9090 782
rect 8942 395 8998 404
rect 8850 269 8906 278
rect 2410 143 2466 152
rect 9126 208 9182 1159
rect 9218 964 9274 1243
rect 9954 1295 10010 1301
rect 9954 1243 9956 1295
rect 10008 1243 10010 1295
rect 9862 1211 9918 1217
rect 9862 1159 9864 1211
rect 9916 1159 9918 1211
rect 9678 1127 9734 1133
rect 9678 1075 9680 1127
rect 9732 1075 9734 1127
rect 9218 899 9274 908
rect 9586 959 9642 965
rect 9586 907 9588 959
rect 9640 907 9642 959
rect 9126 143 9182 152
rect 9586 208 9642 907
rect 9678 712 9734 1075
rect 9770 1043 9826 1049
rect 9770 991 9772 1043
rect 9824 991 9826 1043
rect 9770 838 9826 991
rect 9770 773 9826 782
rect 9678 647 9734 656
rect 9862 586 9918 1159
rect 9954 964 10010 1243
rect 10322 1216 10378 1225
rect 10322 1043 10378 1160
rect 10782 1211 10838 1217
rect 10782 1159 10784 1211
rect 10836 1159 10838 1211
rect 10322 991 10324 1043
rect 10376 991 10378 1043
rect 10322 985 10378 991
rect 10690 1043 10746 1049
rect 10690 991 10692 1043
rect 10744 991 10746 1043
rect 9954 899 10010 908
rect 10414 959 10470 965
rect 10414 907 10416 959
rect 10468 907 10470 959
rect 9862 521 9918 530
rect 10414 460 10470 907
rect 10690 586 10746 991
rect 10690 521 10746 530
rect 10414 395 10470 404
rect 10782 460 10838 1159
rect 10874 1127 10930 1286
rect 12438 1342 12494 1351
rect 10874 1075 10876 1127
rect 10928 1075 10930 1127
rect 10874 1069 10930 1075
rect 11794 1211 11850 1217
rect 11794 1159 11796 1211
rect 11848 1159 11850 1211
rect 11334 1043 11390 1049
rect 11334 991 11336 1043
rect 11388 991 11390 1043
rect 11058 959 11114 965
rect 11058 907 11060 959
rect 11112 907 11114 959
rect 11058 712 11114 907
rect 11058 647 11114 656
rect 11334 712 11390 991
rect 11702 1043 11758 1049
rect 11702 991 11704 1043
rect 11756 991 11758 1043
rect 11426 959 11482 965
rect 11426 907 11428 959
rect 11480 907 11482 959
rect 11426 838 11482 907
rect 11426 773 11482 782
rect 11334 647 11390 656
rect 11702 712 11758 991
rect 11794 838 11850 1159
rect 11794 773 11850 782
rect 11886 1127 11942 1133
rect 11886 1075 11888 1127
rect 11940 1075 11942 1127
rect 11702 647 11758 656
rect 10782 395 10838 404
rect 11886 460 11942 1075
rect 12346 1043 12402 1049
rect 12346 991 12348 1043
rect 12400 991 12402 1043
rect 11886 395 11942 404
rect 12070 959 12126 965
rect 12070 907 12072 959
rect 12124 907 12126 959
rect 12070 460 12126 907
rect 12070 395 12126 404
rect 12346 460 12402 991
rect 12438 959 12494 1286
rect 12806 1342 12862 1351
rect 12806 1211 12862 1286
rect 12806 1159 12808 1211
rect 12860 1159 12862 1211
rect 12806 1153 12862 1159
rect 12898 1127 12954 1133
rect 12898 1075 12900 1127
rect 12952 1075 12954 1127
rect 12438 907 12440 959
rect 12492 907 12494 959
rect 12438 901 12494 907
rect 12714 1043 12770 1049
rect 12714 991 12716 1043
rect 12768 991 12770 1043
rect 12346 395 12402 404
rect 12714 460 12770 991
rect 12898 838 12954 1075
rect 13358 1043 13414 1049
rect 13358 991 13360 1043
rect 13412 991 13414 1043
rect 12898 773 12954 782
rect 13082 959 13138 965
rect 13082 907 13084 959
rect 13136 907 13138 959
rect 13082 838 13138 907
rect 13082 773 13138 782
rect 13358 838 13414 991
rect 13450 959 13506 1412
rect 13818 1468 13874 1477
rect 13818 1211 13874 1412
rect 14922 1468 14978 1477
rect 13818 1159 13820 1211
rect 13872 1159 13874 1211
rect 13818 1153 13874 1159
rect 13910 1342 13966 1351
rect 13910 1127 13966 1286
rect 14462 1342 14518 1351
rect 13910 1075 13912 1127
rect 13964 1075 13966 1127
rect 13910 1069 13966 1075
rect 14094 1216 14150 1225
rect 13450 907 13452 959
rect 13504 907 13506 959
rect 13450 901 13506 907
rect 13726 1043 13782 1049
rect 13726 991 13728 1043
rect 13780 991 13782 1043
rect 13358 773 13414 782
rect 13726 838 13782 991
rect 14094 959 14150 1160
rect 14370 1216 14426 1225
rect 14370 1043 14426 1160
rect 14370 991 14372 1043
rect 14424 991 14426 1043
rect 14370 985 14426 991
rect 14094 907 14096 959
rect 14148 907 14150 959
rect 14094 901 14150 907
rect 14462 959 14518 1286
rect 14830 1342 14886 1351
rect 14830 1211 14886 1286
rect 14830 1159 14832 1211
rect 14884 1159 14886 1211
rect 14830 1153 14886 1159
rect 14922 1127 14978 1412
rect 15474 1468 15530 1477
rect 14922 1075 14924 1127
rect 14976 1075 14978 1127
rect 14922 1069 14978 1075
rect 15106 1216 15162 1225
rect 14462 907 14464 959
rect 14516 907 14518 959
rect 14462 901 14518 907
rect 14738 1043 14794 1049
rect 14738 991 14740 1043
rect 14792 991 14794 1043
rect 14738 964 14794 991
rect 14738 899 14794 908
rect 15106 959 15162 1160
rect 15382 1216 15438 1225
rect 15382 1043 15438 1160
rect 15382 991 15384 1043
rect 15436 991 15438 1043
rect 15382 985 15438 991
rect 15106 907 15108 959
rect 15160 907 15162 959
rect 15106 901 15162 907
rect 15474 959 15530 1412
rect 15842 1468 15898 1477
rect 15750 1216 15806 1225
rect 15750 1043 15806 1160
rect 15842 1211 15898 1412
rect 15842 1159 15844 1211
rect 15896 1159 15898 1211
rect 15842 1153 15898 1159
rect 15934 1342 15990 1351
rect 15934 1127 15990 1286
rect 15934 1075 15936 1127
rect 15988 1075 15990 1127
rect 15934 1069 15990 1075
rect 16118 1342 16174 1351
rect 15750 991 15752 1043
rect 15804 991 15806 1043
rect 15750 985 15806 991
rect 15474 907 15476 959
rect 15528 907 15530 959
rect 15474 901 15530 907
rect 16118 959 16174 1286
rect 16394 1342 16450 1351
rect 16394 1043 16450 1286
rect 16394 991 16396 1043
rect 16448 991 16450 1043
rect 16394 985 16450 991
rect 16118 907 16120 959
rect 16172 907 16174 959
rect 16118 901 16174 907
rect 16486 959 16542 1538
rect 16854 1594 16910 1603
rect 16762 1342 16818 1351
rect 16762 1043 16818 1286
rect 16854 1211 16910 1538
rect 16854 1159 16856 1211
rect 16908 1159 16910 1211
rect 16854 1153 16910 1159
rect 16946 1468 17002 1477
rect 16946 1127 17002 1412
rect 16946 1075 16948 1127
rect 17000 1075 17002 1127
rect 16946 1069 17002 1075
rect 17130 1468 17186 1477
rect 16762 991 16764 1043
rect 16816 991 16818 1043
rect 16762 985 16818 991
rect 16486 907 16488 959
rect 16540 907 16542 959
rect 16486 901 16542 907
rect 17130 959 17186 1412
rect 17406 1468 17462 1477
rect 17406 1043 17462 1412
rect 17406 991 17408 1043
rect 17460 991 17462 1043
rect 17406 985 17462 991
rect 17130 907 17132 959
rect 17184 907 17186 959
rect 17130 901 17186 907
rect 17498 959 17554 1664
rect 17866 1720 17922 1729
rect 17774 1468 17830 1477
rect 17774 1043 17830 1412
rect 17866 1211 17922 1664
rect 17866 1159 17868 1211
rect 17920 1159 17922 1211
rect 17866 1153 17922 1159
rect 17958 1594 18014 1603
rect 17958 1127 18014 1538
rect 17958 1075 17960 1127
rect 18012 1075 18014 1127
rect 17958 1069 18014 1075
rect 18418 1594 18474 1603
rect 17774 991 17776 1043
rect 17828 991 17830 1043
rect 17774 985 17830 991
rect 17498 907 17500 959
rect 17552 907 17554 959
rect 17498 901 17554 907
rect 18142 959 18198 965
rect 18142 907 18144 959
rect 18196 907 18198 959
rect 13726 773 13782 782
rect 12714 395 12770 404
rect 9586 143 9642 152
rect 386 22 388 74
rect 440 22 442 74
rect 386 16 442 22
rect 18142 74 18198 907
rect 18418 959 18474 1538
rect 23754 1594 23810 1603
rect 19522 1468 19578 1477
rect 18786 1295 18842 1301
rect 18786 1243 18788 1295
rect 18840 1243 18842 1295
rect 18694 1211 18750 1217
rect 18694 1159 18696 1211
rect 18748 1159 18750 1211
rect 18418 907 18420 959
rect 18472 907 18474 959
rect 18418 901 18474 907
rect 18510 1127 18566 1133
rect 18510 1075 18512 1127
rect 18564 1075 18566 1127
rect 18510 712 18566 1075
rect 18510 647 18566 656
rect 18602 1043 18658 1049
rect 18602 991 18604 1043
rect 18656 991 18658 1043
rect 18602 460 18658 991
rect 18694 586 18750 1159
rect 18786 838 18842 1243
rect 19522 1295 19578 1412
rect 20258 1468 20314 1477
rect 19522 1243 19524 1295
rect 19576 1243 19578 1295
rect 19522 1237 19578 1243
rect 20074 1342 20130 1351
rect 19338 1216 19394 1225
rect 19246 1127 19302 1133
rect 19246 1075 19248 1127
rect 19300 1075 19302 1127
rect 18786 773 18842 782
rect 19154 959 19210 965
rect 19154 907 19156 959
rect 19208 907 19210 959
rect 18694 521 18750 530
rect 19154 586 19210 907
rect 19246 838 19302 1075
rect 19338 1043 19394 1160
rect 19338 991 19340 1043
rect 19392 991 19394 1043
rect 19338 985 19394 991
rect 19430 1211 19486 1217
rect 19430 1159 19432 1211
rect 19484 1159 19486 1211
rect 19246 773 19302 782
rect 19430 712 19486 1159
rect 19982 1127 20038 1133
rect 19982 1075 19984 1127
rect 20036 1075 20038 1127
rect 19430 647 19486 656
rect 19890 959 19946 965
rect 19890 907 19892 959
rect 19944 907 19946 959
rect 19890 712 19946 907
rect 19982 838 20038 1075
rect 20074 1043 20130 1286
rect 20258 1295 20314 1412
rect 20994 1468 21050 1477
rect 20258 1243 20260 1295
rect 20312 1243 20314 1295
rect 20258 1237 20314 1243
rect 20810 1342 20866 1351
rect 20074 991 20076 1043
rect 20128 991 20130 1043
rect 20074 985 20130 991
rect 20166 1211 20222 1217
rect 20166 1159 20168 1211
rect 20220 1159 20222 1211
rect 19982 773 20038 782
rect 19890 647 19946 656
rect 19154 521 19210 530
rect 18602 395 18658 404
rect 20166 460 20222 1159
rect 20718 1216 20774 1225
rect 20718 1127 20774 1160
rect 20718 1075 20720 1127
rect 20772 1075 20774 1127
rect 20718 1069 20774 1075
rect 20810 1043 20866 1286
rect 20994 1295 21050 1412
rect 21730 1468 21786 1477
rect 20994 1243 20996 1295
rect 21048 1243 21050 1295
rect 20994 1237 21050 1243
rect 21546 1342 21602 1351
rect 20810 991 20812 1043
rect 20864 991 20866 1043
rect 20810 985 20866 991
rect 20902 1211 20958 1217
rect 20902 1159 20904 1211
rect 20956 1159 20958 1211
rect 20166 395 20222 404
rect 20626 959 20682 965
rect 20626 907 20628 959
rect 20680 907 20682 959
rect 20626 460 20682 907
rect 20902 964 20958 1159
rect 21454 1216 21510 1225
rect 21454 1127 21510 1160
rect 21454 1075 21456 1127
rect 21508 1075 21510 1127
rect 21454 1069 21510 1075
rect 21546 1043 21602 1286
rect 21730 1295 21786 1412
rect 21730 1243 21732 1295
rect 21784 1243 21786 1295
rect 21730 1237 21786 1243
rect 21546 991 21548 1043
rect 21600 991 21602 1043
rect 21546 985 21602 991
rect 21638 1211 21694 1217
rect 21638 1159 21640 1211
rect 21692 1159 21694 1211
rect 20902 899 20958 908
rect 21362 959 21418 965
rect 21362 907 21364 959
rect 21416 907 21418 959
rect 21362 838 21418 907
rect 21638 964 21694 1159
rect 22190 1127 22246 1133
rect 21638 899 21694 908
rect 22098 1090 22154 1099
rect 22098 959 22154 1034
rect 22098 907 22100 959
rect 22152 907 22154 959
rect 22098 901 22154 907
rect 22190 1075 22192 1127
rect 22244 1075 22246 1127
rect 22190 964 22246 1075
rect 22742 1127 22798 1133
rect 22742 1075 22744 1127
rect 22796 1075 22798 1127
rect 22190 899 22246 908
rect 22374 1043 22430 1049
rect 22374 991 22376 1043
rect 22428 991 22430 1043
rect 21362 773 21418 782
rect 22374 586 22430 991
rect 22374 521 22430 530
rect 22650 959 22706 965
rect 22650 907 22652 959
rect 22704 907 22706 959
rect 20626 395 20682 404
rect 22650 334 22706 907
rect 22742 586 22798 1075
rect 23294 1127 23350 1133
rect 23294 1075 23296 1127
rect 23348 1075 23350 1127
rect 22926 1043 22982 1049
rect 22926 991 22928 1043
rect 22980 991 22982 1043
rect 22926 712 22982 991
rect 22926 647 22982 656
rect 23202 959 23258 965
rect 23202 907 23204 959
rect 23256 907 23258 959
rect 22742 521 22798 530
rect 22650 269 22706 278
rect 23202 208 23258 907
rect 23294 334 23350 1075
rect 23478 1043 23534 1049
rect 23478 991 23480 1043
rect 23532 991 23534 1043
rect 23478 460 23534 991
rect 23754 959 23810 1538
rect 23754 907 23756 959
rect 23808 907 23810 959
rect 23754 901 23810 907
rect 23846 1127 23902 1133
rect 23846 1075 23848 1127
rect 23900 1075 23902 1127
rect 23478 395 23534 404
rect 23294 269 23350 278
rect 23202 143 23258 152
rect 23846 208 23902 1075
rect 24030 1043 24086 1049
rect 24030 991 24032 1043
rect 24084 991 24086 1043
rect 24030 838 24086 991
rect 24030 773 24086 782
rect 23846 143 23902 152
rect 18142 22 18144 74
rect 18196 22 18198 74
rect 18142 16 18198 22
<< via2 >>
rect 17498 1664 17554 1720
rect 16486 1538 16542 1594
rect 6182 1412 6238 1468
rect 5170 1286 5226 1342
rect 202 278 258 334
rect 110 152 166 208
rect 570 278 626 334
rect 1122 404 1178 460
rect 1030 278 1086 334
rect 1490 404 1546 460
rect 1398 278 1454 334
rect 478 152 534 208
rect 1582 152 1638 208
rect 1766 152 1822 208
rect 2134 530 2190 586
rect 2042 152 2098 208
rect 2502 530 2558 586
rect 2594 404 2650 460
rect 2778 404 2834 460
rect 3146 656 3202 712
rect 3054 404 3110 460
rect 3514 656 3570 712
rect 3606 530 3662 586
rect 3790 530 3846 586
rect 4158 782 4214 838
rect 4066 530 4122 586
rect 4526 782 4582 838
rect 4618 656 4674 712
rect 4802 656 4858 712
rect 5538 1286 5594 1342
rect 5078 656 5134 712
rect 5630 782 5686 838
rect 5814 782 5870 838
rect 6550 1412 6606 1468
rect 7654 1412 7710 1468
rect 6642 1286 6698 1342
rect 7194 1286 7250 1342
rect 6826 1160 6882 1216
rect 6090 782 6146 838
rect 7102 1160 7158 1216
rect 7562 1286 7618 1342
rect 13450 1412 13506 1468
rect 7838 1160 7894 1216
rect 7470 908 7526 964
rect 8114 1034 8170 1090
rect 6458 782 6514 838
rect 5446 656 5502 712
rect 4434 530 4490 586
rect 3422 404 3478 460
rect 8298 656 8354 712
rect 8206 404 8262 460
rect 8482 908 8538 964
rect 8390 278 8446 334
rect 9034 782 9090 838
rect 8942 404 8998 460
rect 8850 278 8906 334
rect 2410 152 2466 208
rect 9218 908 9274 964
rect 9126 152 9182 208
rect 9770 782 9826 838
rect 9678 656 9734 712
rect 10874 1286 10930 1342
rect 10322 1160 10378 1216
rect 9954 908 10010 964
rect 9862 530 9918 586
rect 10690 530 10746 586
rect 10414 404 10470 460
rect 12438 1286 12494 1342
rect 11058 656 11114 712
rect 11426 782 11482 838
rect 11334 656 11390 712
rect 11794 782 11850 838
rect 11702 656 11758 712
rect 10782 404 10838 460
rect 11886 404 11942 460
rect 12070 404 12126 460
rect 12806 1286 12862 1342
rect 12346 404 12402 460
rect 12898 782 12954 838
rect 13082 782 13138 838
rect 13818 1412 13874 1468
rect 14922 1412 14978 1468
rect 13910 1286 13966 1342
rect 14462 1286 14518 1342
rect 14094 1160 14150 1216
rect 13358 782 13414 838
rect 14370 1160 14426 1216
rect 14830 1286 14886 1342
rect 15474 1412 15530 1468
rect 15106 1160 15162 1216
rect 14738 908 14794 964
rect 15382 1160 15438 1216
rect 15842 1412 15898 1468
rect 15750 1160 15806 1216
rect 15934 1286 15990 1342
rect 16118 1286 16174 1342
rect 16394 1286 16450 1342
rect 16854 1538 16910 1594
rect 16762 1286 16818 1342
rect 16946 1412 17002 1468
rect 17130 1412 17186 1468
rect 17406 1412 17462 1468
rect 17866 1664 17922 1720
rect 17774 1412 17830 1468
rect 17958 1538 18014 1594
rect 18418 1538 18474 1594
rect 13726 782 13782 838
rect 12714 404 12770 460
rect 9586 152 9642 208
rect 23754 1538 23810 1594
rect 19522 1412 19578 1468
rect 18510 656 18566 712
rect 20258 1412 20314 1468
rect 20074 1286 20130 1342
rect 19338 1160 19394 1216
rect 18786 782 18842 838
rect 18694 530 18750 586
rect 19246 782 19302 838
rect 19430 656 19486 712
rect 20994 1412 21050 1468
rect 20810 1286 20866 1342
rect 19982 782 20038 838
rect 19890 656 19946 712
rect 19154 530 19210 586
rect 18602 404 18658 460
rect 20718 1160 20774 1216
rect 21730 1412 21786 1468
rect 21546 1286 21602 1342
rect 20166 404 20222 460
rect 21454 1160 21510 1216
rect 20902 908 20958 964
rect 21638 908 21694 964
rect 22098 1034 22154 1090
rect 22190 908 22246 964
rect 21362 782 21418 838
rect 22374 530 22430 586
rect 20626 404 20682 460
rect 22926 656 22982 712
rect 22742 530 22798 586
rect 22650 278 22706 334
rect 23478 404 23534 460
rect 23294 278 23350 334
rect 23202 152 23258 208
rect 24030 782 24086 838
rect 23846 152 23902 208
<< metal3 >>
rect 17493 1720 17927 1725
rect 17493 1664 17498 1720
rect 17554 1664 17866 1720
rect 17922 1664 17927 1720
rect 17493 1659 17927 1664
rect 16481 1594 18019 1599
rect 16481 1538 16486 1594
rect 16542 1538 16854 1594
rect 16910 1538 17958 1594
rect 18014 1538 18019 1594
rect 16481 1533 18019 1538
rect 18413 1594 23815 1599
rect 18413 1538 18418 1594
rect 18474 1538 23754 1594
rect 23810 1538 23815 1594
rect 18413 1533 23815 1538
rect 6177 1468 7715 1473
rect 6177 1412 6182 1468
rect 6238 1412 6550 1468
rect 6606 1412 7654 1468
rect 7710 1412 7715 1468
rect 6177 1407 7715 1412
rect 13445 1468 14983 1473
rect 13445 1412 13450 1468
rect 13506 1412 13818 1468
rect 13874 1412 14922 1468
rect 14978 1412 14983 1468
rect 13445 1407 14983 1412
rect 15469 1468 17007 1473
rect 15469 1412 15474 1468
rect 15530 1412 15842 1468
rect 15898 1412 16946 1468
rect 17002 1412 17007 1468
rect 15469 1407 17007 1412
rect 17125 1468 17467 1473
rect 17125 1412 17130 1468
rect 17186 1412 17406 1468
rect 17462 1412 17467 1468
rect 17125 1407 17467 1412
rect 17769 1468 21791 1473
rect 17769 1412 17774 1468
rect 17830 1412 19522 1468
rect 19578 1412 20258 1468
rect 20314 1412 20994 1468
rect 21050 1412 21730 1468
rect 21786 1412 21791 1468
rect 17769 1407 21791 1412
rect 5165 1342 6703 1347
rect 5165 1286 5170 1342
rect 5226 1286 5538 1342
rect 5594 1286 6642 1342
rect 6698 1286 6703 1342
rect 5165 1281 6703 1286
rect 7189 1342 10935 1347
rect 7189 1286 7194 1342
rect 7250 1286 7562 1342
rect 7618 1286 10874 1342
rect 10930 1286 10935 1342
rect 7189 1281 10935 1286
rect 12433 1342 13971 1347
rect 12433 1286 12438 1342
rect 12494 1286 12806 1342
rect 12862 1286 13910 1342
rect 13966 1286 13971 1342
rect 12433 1281 13971 1286
rect 14457 1342 15995 1347
rect 14457 1286 14462 1342
rect 14518 1286 14830 1342
rect 14886 1286 15934 1342
rect 15990 1286 15995 1342
rect 14457 1281 15995 1286
rect 16113 1342 16455 1347
rect 16113 1286 16118 1342
rect 16174 1286 16394 1342
rect 16450 1286 16455 1342
rect 16113 1281 16455 1286
rect 16757 1342 21607 1347
rect 16757 1286 16762 1342
rect 16818 1286 20074 1342
rect 20130 1286 20810 1342
rect 20866 1286 21546 1342
rect 21602 1286 21607 1342
rect 16757 1281 21607 1286
rect 6821 1216 7163 1221
rect 6821 1160 6826 1216
rect 6882 1160 7102 1216
rect 7158 1160 7163 1216
rect 6821 1155 7163 1160
rect 7833 1216 10383 1221
rect 7833 1160 7838 1216
rect 7894 1160 10322 1216
rect 10378 1160 10383 1216
rect 7833 1155 10383 1160
rect 14089 1216 14431 1221
rect 14089 1160 14094 1216
rect 14150 1160 14370 1216
rect 14426 1160 14431 1216
rect 14089 1155 14431 1160
rect 15101 1216 15443 1221
rect 15101 1160 15106 1216
rect 15162 1160 15382 1216
rect 15438 1160 15443 1216
rect 15101 1155 15443 1160
rect 15745 1216 21515 1221
rect 15745 1160 15750 1216
rect 15806 1160 19338 1216
rect 19394 1160 20718 1216
rect 20774 1160 21454 1216
rect 21510 1160 21515 1216
rect 15745 1155 21515 1160
rect 8109 1090 22159 1095
rect 8109 1034 8114 1090
rect 8170 1034 22098 1090
rect 22154 1034 22159 1090
rect 8109 1029 22159 1034
rect 7465 964 10015 969
rect 7465 908 7470 964
rect 7526 908 8482 964
rect 8538 908 9218 964
rect 9274 908 9954 964
rect 10010 908 10015 964
rect 7465 903 10015 908
rect 14733 964 21699 969
rect 14733 908 14738 964
rect 14794 908 20902 964
rect 20958 908 21638 964
rect 21694 908 21699 964
rect 14733 903 21699 908
rect 22185 964 22345 969
rect 22185 908 22190 964
rect 22246 908 22345 964
rect 22185 903 22345 908
rect 4153 838 5691 843
rect 4153 782 4158 838
rect 4214 782 4526 838
rect 4582 782 5630 838
rect 5686 782 5691 838
rect 4153 777 5691 782
rect 5809 838 6151 843
rect 5809 782 5814 838
rect 5870 782 6090 838
rect 6146 782 6151 838
rect 5809 777 6151 782
rect 6453 838 9831 843
rect 6453 782 6458 838
rect 6514 782 9034 838
rect 9090 782 9770 838
rect 9826 782 9831 838
rect 6453 777 9831 782
rect 11421 838 12959 843
rect 11421 782 11426 838
rect 11482 782 11794 838
rect 11850 782 12898 838
rect 12954 782 12959 838
rect 11421 777 12959 782
rect 13077 838 13419 843
rect 13077 782 13082 838
rect 13138 782 13358 838
rect 13414 782 13419 838
rect 13077 777 13419 782
rect 13721 838 20043 843
rect 13721 782 13726 838
rect 13782 782 18786 838
rect 18842 782 19246 838
rect 19302 782 19982 838
rect 20038 782 20043 838
rect 13721 777 20043 782
rect 21357 838 24091 843
rect 21357 782 21362 838
rect 21418 782 24030 838
rect 24086 782 24091 838
rect 21357 777 24091 782
rect 3141 712 4679 717
rect 3141 656 3146 712
rect 3202 656 3514 712
rect 3570 656 4618 712
rect 4674 656 4679 712
rect 3141 651 4679 656
rect 4797 712 5139 717
rect 4797 656 4802 712
rect 4858 656 5078 712
rect 5134 656 5139 712
rect 4797 651 5139 656
rect 5441 712 9739 717
rect 5441 656 5446 712
rect 5502 656 8298 712
rect 8354 656 9678 712
rect 9734 656 9739 712
rect 5441 651 9739 656
rect 11053 712 11395 717
rect 11053 656 11058 712
rect 11114 656 11334 712
rect 11390 656 11395 712
rect 11053 651 11395 656
rect 11697 712 19491 717
rect 11697 656 11702 712
rect 11758 656 18510 712
rect 18566 656 19430 712
rect 19486 656 19491 712
rect 11697 651 19491 656
rect 19885 712 22987 717
rect 19885 656 19890 712
rect 19946 656 22926 712
rect 22982 656 22987 712
rect 19885 651 22987 656
rect 2129 586 3667 591
rect 2129 530 2134 586
rect 2190 530 2502 586
rect 2558 530 3606 586
rect 3662 530 3667 586
rect 2129 525 3667 530
rect 3785 586 4127 591
rect 3785 530 3790 586
rect 3846 530 4066 586
rect 4122 530 4127 586
rect 3785 525 4127 530
rect 4429 586 9923 591
rect 4429 530 4434 586
rect 4490 530 9862 586
rect 9918 530 9923 586
rect 4429 525 9923 530
rect 10685 586 18755 591
rect 10685 530 10690 586
rect 10746 530 18694 586
rect 18750 530 18755 586
rect 10685 525 18755 530
rect 19149 586 22435 591
rect 19149 530 19154 586
rect 19210 530 22374 586
rect 22430 530 22435 586
rect 19149 525 22435 530
rect 22737 586 22897 591
rect 22737 530 22742 586
rect 22798 530 22897 586
rect 22737 525 22897 530
rect 1117 460 2655 465
rect 1117 404 1122 460
rect 1178 404 1490 460
rect 1546 404 2594 460
rect 2650 404 2655 460
rect 1117 399 2655 404
rect 2773 460 3115 465
rect 2773 404 2778 460
rect 2834 404 3054 460
rect 3110 404 3115 460
rect 2773 399 3115 404
rect 3417 460 9003 465
rect 3417 404 3422 460
rect 3478 404 8206 460
rect 8262 404 8942 460
rect 8998 404 9003 460
rect 3417 399 9003 404
rect 10409 460 11947 465
rect 10409 404 10414 460
rect 10470 404 10782 460
rect 10838 404 11886 460
rect 11942 404 11947 460
rect 10409 399 11947 404
rect 12065 460 12407 465
rect 12065 404 12070 460
rect 12126 404 12346 460
rect 12402 404 12407 460
rect 12065 399 12407 404
rect 12709 460 20227 465
rect 12709 404 12714 460
rect 12770 404 18602 460
rect 18658 404 20166 460
rect 20222 404 20227 460
rect 12709 399 20227 404
rect 20621 460 23539 465
rect 20621 404 20626 460
rect 20682 404 23478 460
rect 23534 404 23539 460
rect 20621 399 23539 404
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 565 334 1091 339
rect 565 278 570 334
rect 626 278 1030 334
rect 1086 278 1091 334
rect 565 273 1091 278
rect 1393 334 8451 339
rect 1393 278 1398 334
rect 1454 278 8390 334
rect 8446 278 8451 334
rect 1393 273 8451 278
rect 8845 334 22711 339
rect 8845 278 8850 334
rect 8906 278 22650 334
rect 22706 278 22711 334
rect 8845 273 22711 278
rect 23289 334 23449 339
rect 23289 278 23294 334
rect 23350 278 23449 334
rect 23289 273 23449 278
rect 105 208 1643 213
rect 105 152 110 208
rect 166 152 478 208
rect 534 152 1582 208
rect 1638 152 1643 208
rect 105 147 1643 152
rect 1761 208 2103 213
rect 1761 152 1766 208
rect 1822 152 2042 208
rect 2098 152 2103 208
rect 1761 147 2103 152
rect 2405 208 9187 213
rect 2405 152 2410 208
rect 2466 152 9126 208
rect 9182 152 9187 208
rect 2405 147 9187 152
rect 9581 208 23263 213
rect 9581 152 9586 208
rect 9642 152 23202 208
rect 23258 152 23263 208
rect 9581 147 23263 152
rect 23841 208 24001 213
rect 23841 152 23846 208
rect 23902 152 24001 208
rect 23841 147 24001 152
use nor4 XB0A ../gates
timestamp 1797452980
transform 1 0 8096 0 1 0
box 0 0 736 2468
use nor4 XB0B ../gates
timestamp 1797452980
transform 1 0 19136 0 1 0
box 0 0 736 2468
use nand2 XB0C ../gates
timestamp 1797452979
transform 1 0 22080 0 1 0
box 0 0 552 2468
use nor4 XB1A ../gates
timestamp 1797452980
transform 1 0 8832 0 1 0
box 0 0 736 2468
use nor4 XB1B ../gates
timestamp 1797452980
transform 1 0 19872 0 1 0
box 0 0 736 2468
use nand2 XB1C ../gates
timestamp 1797452979
transform 1 0 22632 0 1 0
box 0 0 552 2468
use nor4 XB2A ../gates
timestamp 1797452980
transform 1 0 9568 0 1 0
box 0 0 736 2468
use nor4 XB2B ../gates
timestamp 1797452980
transform 1 0 20608 0 1 0
box 0 0 736 2468
use nand2 XB2C ../gates
timestamp 1797452979
transform 1 0 23184 0 1 0
box 0 0 552 2468
use nor4 XB3A ../gates
timestamp 1797452980
transform 1 0 18400 0 1 0
box 0 0 736 2468
use nor4 XB3B ../gates
timestamp 1797452980
transform 1 0 21344 0 1 0
box 0 0 736 2468
use nand2 XB3C ../gates
timestamp 1797452979
transform 1 0 23736 0 1 0
box 0 0 552 2468
use inv XI01 ../gates
timestamp 1797452978
transform 1 0 0 0 1 0
box 0 0 368 2468
use inv XI02 ../gates
timestamp 1797452978
transform 1 0 1012 0 1 0
box 0 0 368 2468
use inv XI03 ../gates
timestamp 1797452978
transform 1 0 2024 0 1 0
box 0 0 368 2468
use inv XI04 ../gates
timestamp 1797452978
transform 1 0 3036 0 1 0
box 0 0 368 2468
use inv XI05 ../gates
timestamp 1797452978
transform 1 0 4048 0 1 0
box 0 0 368 2468
use inv XI06 ../gates
timestamp 1797452978
transform 1 0 5060 0 1 0
box 0 0 368 2468
use inv XI07 ../gates
timestamp 1797452978
transform 1 0 6072 0 1 0
box 0 0 368 2468
use inv XI08 ../gates
timestamp 1797452978
transform 1 0 7084 0 1 0
box 0 0 368 2468
use inv XI09 ../gates
timestamp 1797452978
transform 1 0 10304 0 1 0
box 0 0 368 2468
use inv XI10 ../gates
timestamp 1797452978
transform 1 0 11316 0 1 0
box 0 0 368 2468
use inv XI11 ../gates
timestamp 1797452978
transform 1 0 12328 0 1 0
box 0 0 368 2468
use inv XI12 ../gates
timestamp 1797452978
transform 1 0 13340 0 1 0
box 0 0 368 2468
use inv XI13 ../gates
timestamp 1797452978
transform 1 0 14352 0 1 0
box 0 0 368 2468
use inv XI14 ../gates
timestamp 1797452978
transform 1 0 15364 0 1 0
box 0 0 368 2468
use inv XI15 ../gates
timestamp 1797452978
transform 1 0 16376 0 1 0
box 0 0 368 2468
use inv XI16 ../gates
timestamp 1797452978
transform 1 0 17388 0 1 0
box 0 0 368 2468
use nor3 XT01 ../gates
timestamp 1797452980
transform 1 0 368 0 1 0
box 0 0 644 2468
use nor3 XT02 ../gates
timestamp 1797452980
transform 1 0 1380 0 1 0
box 0 0 644 2468
use nor3 XT03 ../gates
timestamp 1797452980
transform 1 0 2392 0 1 0
box 0 0 644 2468
use nor3 XT04 ../gates
timestamp 1797452980
transform 1 0 3404 0 1 0
box 0 0 644 2468
use nor3 XT05 ../gates
timestamp 1797452980
transform 1 0 4416 0 1 0
box 0 0 644 2468
use nor3 XT06 ../gates
timestamp 1797452980
transform 1 0 5428 0 1 0
box 0 0 644 2468
use nor3 XT07 ../gates
timestamp 1797452980
transform 1 0 6440 0 1 0
box 0 0 644 2468
use nor3 XT08 ../gates
timestamp 1797452980
transform 1 0 7452 0 1 0
box 0 0 644 2468
use nor3 XT09 ../gates
timestamp 1797452980
transform 1 0 10672 0 1 0
box 0 0 644 2468
use nor3 XT10 ../gates
timestamp 1797452980
transform 1 0 11684 0 1 0
box 0 0 644 2468
use nor3 XT11 ../gates
timestamp 1797452980
transform 1 0 12696 0 1 0
box 0 0 644 2468
use nor3 XT12 ../gates
timestamp 1797452980
transform 1 0 13708 0 1 0
box 0 0 644 2468
use nor3 XT13 ../gates
timestamp 1797452980
transform 1 0 14720 0 1 0
box 0 0 644 2468
use nor3 XT14 ../gates
timestamp 1797452980
transform 1 0 15732 0 1 0
box 0 0 644 2468
use nor3 XT15 ../gates
timestamp 1797452980
transform 1 0 16744 0 1 0
box 0 0 644 2468
use nor3 XT16 ../gates
timestamp 1797452980
transform 1 0 17756 0 1 0
box 0 0 644 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 a1
port 1 nsew
flabel metal3 565 273 645 339 0 FreeSans 160 0 0 0 a2
port 2 nsew
flabel metal3 1761 147 1841 213 0 FreeSans 160 0 0 0 a3
port 3 nsew
flabel metal3 2773 399 2853 465 0 FreeSans 160 0 0 0 a4
port 4 nsew
flabel metal3 3785 525 3865 591 0 FreeSans 160 0 0 0 a5
port 5 nsew
flabel metal3 4797 651 4877 717 0 FreeSans 160 0 0 0 a6
port 6 nsew
flabel metal3 5809 777 5889 843 0 FreeSans 160 0 0 0 a7
port 7 nsew
flabel metal3 6821 1155 6901 1221 0 FreeSans 160 0 0 0 a8
port 8 nsew
flabel metal3 7833 1155 7913 1221 0 FreeSans 160 0 0 0 a9
port 9 nsew
flabel metal3 11053 651 11133 717 0 FreeSans 160 0 0 0 a10
port 10 nsew
flabel metal3 12065 399 12145 465 0 FreeSans 160 0 0 0 a11
port 11 nsew
flabel metal3 13077 777 13157 843 0 FreeSans 160 0 0 0 a12
port 12 nsew
flabel metal3 14089 1155 14169 1221 0 FreeSans 160 0 0 0 a13
port 13 nsew
flabel metal3 15101 1155 15181 1221 0 FreeSans 160 0 0 0 a14
port 14 nsew
flabel metal3 16113 1281 16193 1347 0 FreeSans 160 0 0 0 a15
port 15 nsew
flabel metal3 17125 1407 17205 1473 0 FreeSans 160 0 0 0 a16
port 16 nsew
flabel metal3 22185 903 22265 969 0 FreeSans 160 0 0 0 c0
port 17 nsew
flabel metal3 22737 525 22817 591 0 FreeSans 160 0 0 0 c1
port 18 nsew
flabel metal3 23289 273 23369 339 0 FreeSans 160 0 0 0 c2
port 19 nsew
flabel metal3 23841 147 23921 213 0 FreeSans 160 0 0 0 c3
port 20 nsew
flabel metal1 0 2372 24288 2468 0 FreeSans 160 0 0 0 vdd
port 21 nsew
flabel metal1 0 0 24288 96 0 FreeSans 160 0 0 0 vss
port 22 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 an1
flabel metal3 11421 777 11501 843 0 FreeSans 160 0 0 0 an10
flabel metal3 12433 1281 12513 1347 0 FreeSans 160 0 0 0 an11
flabel metal3 13445 1407 13525 1473 0 FreeSans 160 0 0 0 an12
flabel metal3 14457 1281 14537 1347 0 FreeSans 160 0 0 0 an13
flabel metal3 15469 1407 15549 1473 0 FreeSans 160 0 0 0 an14
flabel metal3 16481 1533 16561 1599 0 FreeSans 160 0 0 0 an15
flabel metal3 17493 1659 17573 1725 0 FreeSans 160 0 0 0 an16
flabel metal3 1117 399 1197 465 0 FreeSans 160 0 0 0 an2
flabel metal3 2129 525 2209 591 0 FreeSans 160 0 0 0 an3
flabel metal3 3141 651 3221 717 0 FreeSans 160 0 0 0 an4
flabel metal3 4153 777 4233 843 0 FreeSans 160 0 0 0 an5
flabel metal3 5165 1281 5245 1347 0 FreeSans 160 0 0 0 an6
flabel metal3 6177 1407 6257 1473 0 FreeSans 160 0 0 0 an7
flabel metal3 7189 1281 7269 1347 0 FreeSans 160 0 0 0 an8
flabel metal3 10409 399 10489 465 0 FreeSans 160 0 0 0 an9
flabel metal3 8109 1029 8189 1095 0 FreeSans 160 0 0 0 o0a
flabel metal3 19149 525 19229 591 0 FreeSans 160 0 0 0 o0b
flabel metal3 8845 273 8925 339 0 FreeSans 160 0 0 0 o1a
flabel metal3 19885 651 19965 717 0 FreeSans 160 0 0 0 o1b
flabel metal3 9581 147 9661 213 0 FreeSans 160 0 0 0 o2a
flabel metal3 20621 399 20701 465 0 FreeSans 160 0 0 0 o2b
flabel metal3 18413 1533 18493 1599 0 FreeSans 160 0 0 0 o3a
flabel metal3 21357 777 21437 843 0 FreeSans 160 0 0 0 o3b
flabel metal3 11697 651 11777 717 0 FreeSans 160 0 0 0 t10
flabel metal3 12709 399 12789 465 0 FreeSans 160 0 0 0 t11
flabel metal3 13721 777 13801 843 0 FreeSans 160 0 0 0 t12
flabel metal3 14733 903 14813 969 0 FreeSans 160 0 0 0 t13
flabel metal3 15745 1155 15825 1221 0 FreeSans 160 0 0 0 t14
flabel metal3 16757 1281 16837 1347 0 FreeSans 160 0 0 0 t15
flabel metal3 17769 1407 17849 1473 0 FreeSans 160 0 0 0 t16
flabel metal3 1393 273 1473 339 0 FreeSans 160 0 0 0 t2
flabel metal3 2405 147 2485 213 0 FreeSans 160 0 0 0 t3
flabel metal3 3417 399 3497 465 0 FreeSans 160 0 0 0 t4
flabel metal3 4429 525 4509 591 0 FreeSans 160 0 0 0 t5
flabel metal3 5441 651 5521 717 0 FreeSans 160 0 0 0 t6
flabel metal3 6453 777 6533 843 0 FreeSans 160 0 0 0 t7
flabel metal3 7465 903 7545 969 0 FreeSans 160 0 0 0 t8
flabel metal3 10685 525 10765 591 0 FreeSans 160 0 0 0 t9
<< end >>
