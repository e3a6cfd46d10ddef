magic
tech sky130A
magscale 1 2
timestamp 1797452984
<< checkpaint >>
rect 28 1261 3652 3728
rect -1260 -1260 3652 1261
<< nwell >>
rect 0 1591 1288 2468
<< nmos >>
rect 123 136 153 336
rect 259 136 289 336
rect 395 136 425 336
rect 531 136 561 336
rect 779 136 809 536
<< pmos >>
rect 263 2127 293 2327
rect 359 2127 389 2327
rect 607 2227 637 2327
rect 703 2227 733 2327
rect 951 2227 981 2327
rect 1047 2227 1077 2327
<< ndiff >>
rect 697 524 779 536
rect 41 324 123 336
rect 41 148 53 324
rect 87 148 123 324
rect 41 136 123 148
rect 153 324 259 336
rect 153 148 189 324
rect 223 148 259 324
rect 153 136 259 148
rect 289 324 395 336
rect 289 148 325 324
rect 359 148 395 324
rect 289 136 395 148
rect 425 324 531 336
rect 425 148 461 324
rect 495 148 531 324
rect 425 136 531 148
rect 561 324 643 336
rect 561 148 597 324
rect 631 148 643 324
rect 561 136 643 148
rect 697 148 709 524
rect 743 148 779 524
rect 697 136 779 148
rect 809 508 866 536
rect 809 148 820 508
rect 854 148 866 508
rect 809 136 866 148
<< pdiff >>
rect 181 2315 263 2327
rect 181 2139 193 2315
rect 227 2139 263 2315
rect 181 2127 263 2139
rect 293 2315 359 2327
rect 293 2155 304 2315
rect 338 2155 359 2315
rect 293 2127 359 2155
rect 389 2315 471 2327
rect 389 2139 425 2315
rect 459 2139 471 2315
rect 525 2315 607 2327
rect 525 2239 537 2315
rect 571 2239 607 2315
rect 525 2227 607 2239
rect 637 2315 703 2327
rect 637 2255 648 2315
rect 682 2255 703 2315
rect 637 2227 703 2255
rect 733 2315 815 2327
rect 733 2239 769 2315
rect 803 2239 815 2315
rect 733 2227 815 2239
rect 869 2315 951 2327
rect 869 2239 881 2315
rect 915 2239 951 2315
rect 869 2227 951 2239
rect 981 2315 1047 2327
rect 981 2255 992 2315
rect 1026 2255 1047 2315
rect 981 2227 1047 2255
rect 1077 2315 1159 2327
rect 1077 2239 1113 2315
rect 1147 2239 1159 2315
rect 1077 2227 1159 2239
rect 389 2127 471 2139
<< ndiffc >>
rect 53 148 87 324
rect 189 148 223 324
rect 325 148 359 324
rect 461 148 495 324
rect 597 148 631 324
rect 709 148 743 524
rect 820 148 854 508
<< pdiffc >>
rect 193 2139 227 2315
rect 304 2155 338 2315
rect 425 2139 459 2315
rect 537 2239 571 2315
rect 648 2255 682 2315
rect 769 2239 803 2315
rect 881 2239 915 2315
rect 992 2255 1026 2315
rect 1113 2239 1147 2315
<< psubdiff >>
rect 36 65 1252 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 535 65
rect 569 31 627 65
rect 661 31 719 65
rect 753 31 811 65
rect 845 31 903 65
rect 937 31 995 65
rect 1029 31 1087 65
rect 1121 31 1179 65
rect 1213 31 1252 65
rect 36 23 1252 31
<< nsubdiff >>
rect 36 2424 1252 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 443 2424
rect 477 2390 535 2424
rect 569 2390 627 2424
rect 661 2390 719 2424
rect 753 2390 811 2424
rect 845 2390 903 2424
rect 937 2390 995 2424
rect 1029 2390 1087 2424
rect 1121 2390 1179 2424
rect 1213 2390 1252 2424
rect 36 2382 1252 2390
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
rect 443 31 477 65
rect 535 31 569 65
rect 627 31 661 65
rect 719 31 753 65
rect 811 31 845 65
rect 903 31 937 65
rect 995 31 1029 65
rect 1087 31 1121 65
rect 1179 31 1213 65
<< nsubdiffcont >>
rect 75 2390 109 2424
rect 167 2390 201 2424
rect 259 2390 293 2424
rect 351 2390 385 2424
rect 443 2390 477 2424
rect 535 2390 569 2424
rect 627 2390 661 2424
rect 719 2390 753 2424
rect 811 2390 845 2424
rect 903 2390 937 2424
rect 995 2390 1029 2424
rect 1087 2390 1121 2424
rect 1179 2390 1213 2424
<< poly >>
rect 263 2327 293 2353
rect 359 2327 389 2353
rect 607 2327 637 2353
rect 703 2327 733 2353
rect 951 2327 981 2353
rect 1047 2327 1077 2353
rect 263 1596 293 2127
rect 359 1596 389 2127
rect 607 1596 637 2227
rect 703 1596 733 2227
rect 951 1596 981 2227
rect 1047 1596 1077 2227
rect 251 1580 305 1596
rect 251 1546 261 1580
rect 295 1546 305 1580
rect 251 1530 305 1546
rect 347 1580 401 1596
rect 347 1546 357 1580
rect 391 1546 401 1580
rect 347 1530 401 1546
rect 595 1580 649 1596
rect 595 1546 605 1580
rect 639 1546 649 1580
rect 595 1530 649 1546
rect 691 1580 745 1596
rect 691 1546 701 1580
rect 735 1546 745 1580
rect 691 1530 745 1546
rect 939 1580 993 1596
rect 939 1546 949 1580
rect 983 1546 993 1580
rect 939 1530 993 1546
rect 1035 1580 1089 1596
rect 1035 1546 1045 1580
rect 1079 1546 1089 1580
rect 1035 1530 1089 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 247 908 301 924
rect 247 874 257 908
rect 291 874 301 908
rect 247 858 301 874
rect 383 908 437 924
rect 383 874 393 908
rect 427 874 437 908
rect 383 858 437 874
rect 519 908 573 924
rect 519 874 529 908
rect 563 874 573 908
rect 519 858 573 874
rect 767 908 821 924
rect 767 874 777 908
rect 811 874 821 908
rect 767 858 821 874
rect 123 336 153 858
rect 259 336 289 858
rect 395 336 425 858
rect 531 336 561 858
rect 779 536 809 858
rect 123 110 153 136
rect 259 110 289 136
rect 395 110 425 136
rect 531 110 561 136
rect 779 110 809 136
<< polycont >>
rect 261 1546 295 1580
rect 357 1546 391 1580
rect 605 1546 639 1580
rect 701 1546 735 1580
rect 949 1546 983 1580
rect 1045 1546 1079 1580
rect 121 874 155 908
rect 257 874 291 908
rect 393 874 427 908
rect 529 874 563 908
rect 777 874 811 908
<< locali >>
rect 36 2390 75 2424
rect 109 2390 121 2424
rect 155 2390 167 2424
rect 201 2390 213 2424
rect 247 2390 259 2424
rect 293 2390 305 2424
rect 339 2390 351 2424
rect 385 2390 397 2424
rect 431 2390 443 2424
rect 477 2390 489 2424
rect 523 2390 535 2424
rect 569 2390 581 2424
rect 615 2390 627 2424
rect 661 2390 673 2424
rect 707 2390 719 2424
rect 753 2390 765 2424
rect 799 2390 811 2424
rect 845 2390 857 2424
rect 891 2390 903 2424
rect 937 2390 949 2424
rect 983 2390 995 2424
rect 1029 2390 1041 2424
rect 1075 2390 1087 2424
rect 1121 2390 1133 2424
rect 1167 2390 1179 2424
rect 1213 2390 1252 2424
rect 193 2315 227 2331
rect 304 2315 338 2390
rect 304 2139 338 2155
rect 425 2315 459 2331
rect 193 1538 227 2139
rect 261 1580 295 1596
rect 53 324 87 1504
rect 121 908 155 1252
rect 121 858 155 874
rect 53 132 87 148
rect 189 324 223 1420
rect 261 1286 295 1546
rect 357 1580 391 1596
rect 357 1538 391 1546
rect 425 1286 459 2139
rect 537 2315 571 2331
rect 648 2315 682 2390
rect 648 2239 682 2255
rect 769 2315 803 2331
rect 537 1538 571 2239
rect 563 1504 571 1538
rect 605 1580 639 1596
rect 257 908 291 916
rect 257 858 291 874
rect 189 132 223 148
rect 325 324 359 1000
rect 393 908 427 1084
rect 393 858 427 874
rect 325 132 359 148
rect 461 324 495 1168
rect 529 908 563 1504
rect 605 1370 639 1546
rect 701 1580 735 1596
rect 701 1370 735 1546
rect 769 1454 803 2239
rect 881 2315 915 2331
rect 992 2315 1026 2390
rect 992 2239 1026 2255
rect 1113 2315 1147 2331
rect 529 858 563 874
rect 461 132 495 148
rect 597 324 631 1252
rect 597 132 631 148
rect 709 524 743 1000
rect 777 908 811 1336
rect 881 1286 915 2239
rect 949 1580 983 1596
rect 949 1370 983 1546
rect 1045 1580 1079 1596
rect 1045 1370 1079 1546
rect 1113 1202 1147 2239
rect 777 858 811 874
rect 709 132 743 148
rect 820 508 854 524
rect 820 65 854 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 305 65
rect 339 31 351 65
rect 385 31 397 65
rect 431 31 443 65
rect 477 31 489 65
rect 523 31 535 65
rect 569 31 581 65
rect 615 31 627 65
rect 661 31 673 65
rect 707 31 719 65
rect 753 31 765 65
rect 799 31 811 65
rect 845 31 857 65
rect 891 31 903 65
rect 937 31 949 65
rect 983 31 995 65
rect 1029 31 1041 65
rect 1075 31 1087 65
rect 1121 31 1133 65
rect 1167 31 1179 65
rect 1213 31 1252 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 397 2390 431 2424
rect 489 2390 523 2424
rect 581 2390 615 2424
rect 673 2390 707 2424
rect 765 2390 799 2424
rect 857 2390 891 2424
rect 949 2390 983 2424
rect 1041 2390 1075 2424
rect 1133 2390 1167 2424
rect 53 1504 87 1538
rect 193 1504 227 1538
rect 189 1420 223 1454
rect 121 1252 155 1286
rect 357 1504 391 1538
rect 261 1252 295 1286
rect 425 1252 459 1286
rect 529 1504 563 1538
rect 461 1168 495 1202
rect 393 1084 427 1118
rect 325 1000 359 1034
rect 257 916 291 950
rect 605 1336 639 1370
rect 769 1420 803 1454
rect 701 1336 735 1370
rect 777 1336 811 1370
rect 597 1252 631 1286
rect 709 1000 743 1034
rect 949 1336 983 1370
rect 1045 1336 1079 1370
rect 881 1252 915 1286
rect 1113 1168 1147 1202
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
rect 489 31 523 65
rect 581 31 615 65
rect 673 31 707 65
rect 765 31 799 65
rect 857 31 891 65
rect 949 31 983 65
rect 1041 31 1075 65
rect 1133 31 1167 65
<< metal1 >>
rect 0 2424 2392 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 397 2424
rect 431 2390 489 2424
rect 523 2390 581 2424
rect 615 2390 673 2424
rect 707 2390 765 2424
rect 799 2390 857 2424
rect 891 2390 949 2424
rect 983 2390 1041 2424
rect 1075 2390 1133 2424
rect 1167 2390 2392 2424
rect 0 2372 2392 2390
rect 30 1538 572 1547
rect 30 1504 53 1538
rect 87 1504 193 1538
rect 227 1504 357 1538
rect 391 1504 529 1538
rect 563 1504 572 1538
rect 30 1495 572 1504
rect 624 1495 630 1547
rect 166 1454 826 1463
rect 166 1420 189 1454
rect 223 1420 769 1454
rect 803 1420 826 1454
rect 166 1411 826 1420
rect 474 1327 480 1379
rect 532 1370 1102 1379
rect 532 1336 605 1370
rect 639 1336 701 1370
rect 735 1336 777 1370
rect 811 1336 949 1370
rect 983 1336 1045 1370
rect 1079 1336 1102 1370
rect 532 1327 1102 1336
rect 98 1286 204 1295
rect 98 1252 121 1286
rect 155 1252 204 1286
rect 98 1243 204 1252
rect 256 1286 938 1295
rect 256 1252 261 1286
rect 295 1252 425 1286
rect 459 1252 597 1286
rect 631 1252 881 1286
rect 915 1252 938 1286
rect 256 1243 938 1252
rect 438 1202 1170 1211
rect 438 1168 461 1202
rect 495 1168 1113 1202
rect 1147 1168 1170 1202
rect 438 1159 1170 1168
rect 290 1075 296 1127
rect 348 1118 450 1127
rect 348 1084 393 1118
rect 427 1084 450 1118
rect 348 1075 450 1084
rect 1318 1075 1400 1127
rect 1452 1075 1539 1127
rect 1870 1075 1952 1127
rect 2004 1075 2091 1127
rect 302 1034 766 1043
rect 302 1000 325 1034
rect 359 1000 709 1034
rect 743 1000 766 1034
rect 302 991 766 1000
rect 1482 991 1584 1043
rect 1636 991 1642 1043
rect 2034 991 2136 1043
rect 2188 991 2194 1043
rect 106 907 112 959
rect 164 950 314 959
rect 164 916 257 950
rect 291 916 314 950
rect 164 907 314 916
rect 1302 907 1308 959
rect 1360 907 1471 959
rect 1854 907 1860 959
rect 1912 907 2023 959
rect 0 65 2392 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 489 65
rect 523 31 581 65
rect 615 31 673 65
rect 707 31 765 65
rect 799 31 857 65
rect 891 31 949 65
rect 983 31 1041 65
rect 1075 31 1133 65
rect 1167 31 2392 65
rect 0 0 2392 31
<< via1 >>
rect 572 1495 624 1547
rect 480 1327 532 1379
rect 204 1243 256 1295
rect 296 1075 348 1127
rect 1400 1075 1452 1127
rect 1952 1075 2004 1127
rect 1584 991 1636 1043
rect 2136 991 2188 1043
rect 112 907 164 959
rect 1308 907 1360 959
rect 1860 907 1912 959
<< metal2 >>
rect 570 1547 626 1553
rect 570 1495 572 1547
rect 624 1495 626 1547
rect 478 1379 534 1385
rect 478 1327 480 1379
rect 532 1327 534 1379
rect 202 1295 258 1301
rect 202 1243 204 1295
rect 256 1243 258 1295
rect 110 959 166 965
rect 110 907 112 959
rect 164 907 166 959
rect 110 208 166 907
rect 202 334 258 1243
rect 294 1127 350 1133
rect 294 1075 296 1127
rect 348 1075 350 1127
rect 294 460 350 1075
rect 294 395 350 404
rect 202 269 258 278
rect 110 143 166 152
rect 478 208 534 1327
rect 570 460 626 1495
rect 1398 1127 1454 1133
rect 1398 1075 1400 1127
rect 1452 1075 1454 1127
rect 570 395 626 404
rect 1306 959 1362 965
rect 1306 907 1308 959
rect 1360 907 1362 959
rect 1306 460 1362 907
rect 1306 395 1362 404
rect 478 143 534 152
rect 1398 208 1454 1075
rect 1950 1127 2006 1133
rect 1950 1075 1952 1127
rect 2004 1075 2006 1127
rect 1582 1043 1638 1049
rect 1582 991 1584 1043
rect 1636 991 1638 1043
rect 1582 460 1638 991
rect 1582 395 1638 404
rect 1858 959 1914 965
rect 1858 907 1860 959
rect 1912 907 1914 959
rect 1858 334 1914 907
rect 1950 460 2006 1075
rect 1950 395 2006 404
rect 2134 1043 2190 1049
rect 2134 991 2136 1043
rect 2188 991 2190 1043
rect 1858 269 1914 278
rect 1398 143 1454 152
rect 2134 208 2190 991
rect 2134 143 2190 152
<< via2 >>
rect 294 404 350 460
rect 202 278 258 334
rect 110 152 166 208
rect 570 404 626 460
rect 1306 404 1362 460
rect 478 152 534 208
rect 1582 404 1638 460
rect 1950 404 2006 460
rect 1858 278 1914 334
rect 1398 152 1454 208
rect 2134 152 2190 208
<< metal3 >>
rect 289 460 449 465
rect 289 404 294 460
rect 350 404 449 460
rect 289 399 449 404
rect 565 460 1367 465
rect 565 404 570 460
rect 626 404 1306 460
rect 1362 404 1367 460
rect 565 399 1367 404
rect 1577 460 2011 465
rect 1577 404 1582 460
rect 1638 404 1950 460
rect 2006 404 2011 460
rect 1577 399 2011 404
rect 197 334 1919 339
rect 197 278 202 334
rect 258 278 1858 334
rect 1914 278 1919 334
rect 197 273 1919 278
rect 105 208 265 213
rect 105 152 110 208
rect 166 152 265 208
rect 105 147 265 152
rect 473 208 633 213
rect 473 152 478 208
rect 534 152 633 208
rect 473 147 633 152
rect 1393 208 2195 213
rect 1393 152 1398 208
rect 1454 152 2134 208
rect 2190 152 2195 208
rect 1393 147 2195 152
use nand2 XS1 ../gates
timestamp 1797452979
transform 1 0 1288 0 1 0
box 0 0 552 2468
use nand2 XS2 ../gates
timestamp 1797452979
transform 1 0 1840 0 1 0
box 0 0 552 2468
<< labels >>
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 d
port 1 nsew
flabel metal3 289 399 369 465 0 FreeSans 160 0 0 0 db
port 2 nsew
flabel metal3 473 147 553 213 0 FreeSans 160 0 0 0 clk
port 3 nsew
flabel metal3 1393 147 1473 213 0 FreeSans 160 0 0 0 q
port 4 nsew
flabel metal3 1577 399 1657 465 0 FreeSans 160 0 0 0 qb
port 5 nsew
flabel metal1 0 2372 2392 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 2392 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
flabel metal3 565 399 645 465 0 FreeSans 160 0 0 0 sn
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 sp
<< end >>
