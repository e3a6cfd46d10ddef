magic
tech sky130A
magscale 1 2
timestamp 1797406470
<< checkpaint >>
rect 396 1261 4020 3980
rect -1260 -1260 4020 1261
<< nwell >>
rect 0 1843 1656 2720
<< nmos >>
rect 169 136 199 336
rect 353 136 383 336
rect 537 136 567 336
rect 721 136 751 336
rect 1089 136 1119 536
<< pmos >>
rect 169 2379 199 2579
rect 353 2379 383 2579
rect 721 2479 751 2579
rect 905 2479 935 2579
rect 1273 2479 1303 2579
rect 1457 2479 1487 2579
<< ndiff >>
rect 983 524 1089 536
rect 63 324 169 336
rect 63 148 75 324
rect 109 148 169 324
rect 63 136 169 148
rect 199 324 353 336
rect 199 148 259 324
rect 293 148 353 324
rect 199 136 353 148
rect 383 324 537 336
rect 383 148 443 324
rect 477 148 537 324
rect 383 136 537 148
rect 567 324 721 336
rect 567 148 627 324
rect 661 148 721 324
rect 567 136 721 148
rect 751 324 857 336
rect 751 148 811 324
rect 845 148 857 324
rect 751 136 857 148
rect 983 148 995 524
rect 1029 148 1089 524
rect 983 136 1089 148
rect 1119 524 1225 536
rect 1119 148 1179 524
rect 1213 148 1225 524
rect 1119 136 1225 148
<< pdiff >>
rect 63 2567 169 2579
rect 63 2391 75 2567
rect 109 2391 169 2567
rect 63 2379 169 2391
rect 199 2567 353 2579
rect 199 2391 259 2567
rect 293 2391 353 2567
rect 199 2379 353 2391
rect 383 2567 489 2579
rect 383 2391 443 2567
rect 477 2391 489 2567
rect 615 2567 721 2579
rect 615 2491 627 2567
rect 661 2491 721 2567
rect 615 2479 721 2491
rect 751 2567 905 2579
rect 751 2491 811 2567
rect 845 2491 905 2567
rect 751 2479 905 2491
rect 935 2567 1041 2579
rect 935 2491 995 2567
rect 1029 2491 1041 2567
rect 935 2479 1041 2491
rect 1167 2567 1273 2579
rect 1167 2491 1179 2567
rect 1213 2491 1273 2567
rect 1167 2479 1273 2491
rect 1303 2567 1457 2579
rect 1303 2491 1363 2567
rect 1397 2491 1457 2567
rect 1303 2479 1457 2491
rect 1487 2567 1593 2579
rect 1487 2491 1547 2567
rect 1581 2491 1593 2567
rect 1487 2479 1593 2491
rect 383 2379 489 2391
<< ndiffc >>
rect 75 148 109 324
rect 259 148 293 324
rect 443 148 477 324
rect 627 148 661 324
rect 811 148 845 324
rect 995 148 1029 524
rect 1179 148 1213 524
<< pdiffc >>
rect 75 2391 109 2567
rect 259 2391 293 2567
rect 443 2391 477 2567
rect 627 2491 661 2567
rect 811 2491 845 2567
rect 995 2491 1029 2567
rect 1179 2491 1213 2567
rect 1363 2491 1397 2567
rect 1547 2491 1581 2567
<< psubdiff >>
rect 36 65 1620 73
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
rect 1213 31 1271 65
rect 1305 31 1363 65
rect 1397 31 1455 65
rect 1489 31 1547 65
rect 1581 31 1620 65
rect 36 23 1620 31
<< nsubdiff >>
rect 36 2676 1620 2684
rect 36 2642 75 2676
rect 109 2642 167 2676
rect 201 2642 259 2676
rect 293 2642 351 2676
rect 385 2642 443 2676
rect 477 2642 535 2676
rect 569 2642 627 2676
rect 661 2642 719 2676
rect 753 2642 811 2676
rect 845 2642 903 2676
rect 937 2642 995 2676
rect 1029 2642 1087 2676
rect 1121 2642 1179 2676
rect 1213 2642 1271 2676
rect 1305 2642 1363 2676
rect 1397 2642 1455 2676
rect 1489 2642 1547 2676
rect 1581 2642 1620 2676
rect 36 2634 1620 2642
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
rect 1271 31 1305 65
rect 1363 31 1397 65
rect 1455 31 1489 65
rect 1547 31 1581 65
<< nsubdiffcont >>
rect 75 2642 109 2676
rect 167 2642 201 2676
rect 259 2642 293 2676
rect 351 2642 385 2676
rect 443 2642 477 2676
rect 535 2642 569 2676
rect 627 2642 661 2676
rect 719 2642 753 2676
rect 811 2642 845 2676
rect 903 2642 937 2676
rect 995 2642 1029 2676
rect 1087 2642 1121 2676
rect 1179 2642 1213 2676
rect 1271 2642 1305 2676
rect 1363 2642 1397 2676
rect 1455 2642 1489 2676
rect 1547 2642 1581 2676
<< poly >>
rect 169 2579 199 2605
rect 353 2579 383 2605
rect 721 2579 751 2605
rect 905 2579 935 2605
rect 1273 2579 1303 2605
rect 1457 2579 1487 2605
rect 169 1848 199 2379
rect 353 1848 383 2379
rect 721 1848 751 2479
rect 905 1848 935 2479
rect 1273 1848 1303 2479
rect 1457 1848 1487 2479
rect 157 1832 211 1848
rect 157 1798 167 1832
rect 201 1798 211 1832
rect 157 1782 211 1798
rect 341 1832 395 1848
rect 341 1798 351 1832
rect 385 1798 395 1832
rect 341 1782 395 1798
rect 709 1832 763 1848
rect 709 1798 719 1832
rect 753 1798 763 1832
rect 709 1782 763 1798
rect 893 1832 947 1848
rect 893 1798 903 1832
rect 937 1798 947 1832
rect 893 1782 947 1798
rect 1261 1832 1315 1848
rect 1261 1798 1271 1832
rect 1305 1798 1315 1832
rect 1261 1782 1315 1798
rect 1445 1832 1499 1848
rect 1445 1798 1455 1832
rect 1489 1798 1499 1832
rect 1445 1782 1499 1798
rect 157 908 211 924
rect 157 874 167 908
rect 201 874 211 908
rect 157 858 211 874
rect 341 908 395 924
rect 341 874 351 908
rect 385 874 395 908
rect 341 858 395 874
rect 525 908 579 924
rect 525 874 535 908
rect 569 874 579 908
rect 525 858 579 874
rect 709 908 763 924
rect 709 874 719 908
rect 753 874 763 908
rect 709 858 763 874
rect 1077 908 1131 924
rect 1077 874 1087 908
rect 1121 874 1131 908
rect 1077 858 1131 874
rect 169 336 199 858
rect 353 336 383 858
rect 537 336 567 858
rect 721 336 751 858
rect 1089 536 1119 858
rect 169 110 199 136
rect 353 110 383 136
rect 537 110 567 136
rect 721 110 751 136
rect 1089 110 1119 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 719 1798 753 1832
rect 903 1798 937 1832
rect 1271 1798 1305 1832
rect 1455 1798 1489 1832
rect 167 874 201 908
rect 351 874 385 908
rect 535 874 569 908
rect 719 874 753 908
rect 1087 874 1121 908
<< locali >>
rect 36 2642 75 2676
rect 109 2642 121 2676
rect 155 2642 167 2676
rect 201 2642 213 2676
rect 247 2642 259 2676
rect 293 2642 305 2676
rect 339 2642 351 2676
rect 385 2642 397 2676
rect 431 2642 443 2676
rect 477 2642 489 2676
rect 523 2642 535 2676
rect 569 2642 581 2676
rect 615 2642 627 2676
rect 661 2642 673 2676
rect 707 2642 719 2676
rect 753 2642 765 2676
rect 799 2642 811 2676
rect 845 2642 857 2676
rect 891 2642 903 2676
rect 937 2642 949 2676
rect 983 2642 995 2676
rect 1029 2642 1041 2676
rect 1075 2642 1087 2676
rect 1121 2642 1133 2676
rect 1167 2642 1179 2676
rect 1213 2642 1225 2676
rect 1259 2642 1271 2676
rect 1305 2642 1317 2676
rect 1351 2642 1363 2676
rect 1397 2642 1409 2676
rect 1443 2642 1455 2676
rect 1489 2642 1501 2676
rect 1535 2642 1547 2676
rect 1581 2642 1620 2676
rect 75 2567 109 2583
rect 75 1370 109 2391
rect 259 2567 293 2642
rect 259 2375 293 2391
rect 443 2567 477 2583
rect 75 324 109 1336
rect 167 1832 201 1848
rect 167 1118 201 1798
rect 351 1832 385 1848
rect 351 1370 385 1798
rect 167 908 201 1084
rect 167 858 201 874
rect 75 132 109 148
rect 259 324 293 1168
rect 443 1118 477 2391
rect 627 2567 661 2583
rect 627 1370 661 2491
rect 811 2567 845 2642
rect 811 2475 845 2491
rect 995 2567 1029 2583
rect 719 1832 753 1848
rect 719 1454 753 1798
rect 903 1832 937 1848
rect 903 1454 937 1798
rect 351 908 385 916
rect 351 858 385 874
rect 259 132 293 148
rect 443 324 477 1000
rect 535 908 569 916
rect 535 858 569 874
rect 443 132 477 148
rect 627 324 661 1252
rect 719 908 753 1336
rect 995 1202 1029 2491
rect 1179 2567 1213 2583
rect 719 858 753 874
rect 627 132 661 148
rect 811 324 845 1084
rect 811 132 845 148
rect 995 524 1029 1000
rect 1087 908 1121 1420
rect 1179 1118 1213 2491
rect 1363 2567 1397 2642
rect 1363 2475 1397 2491
rect 1547 2567 1581 2583
rect 1271 1832 1305 1848
rect 1271 1454 1305 1798
rect 1455 1832 1489 1848
rect 1455 1454 1489 1798
rect 1547 1286 1581 2491
rect 1087 858 1121 874
rect 995 132 1029 148
rect 1179 524 1213 540
rect 1179 65 1213 148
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
rect 1213 31 1225 65
rect 1259 31 1271 65
rect 1305 31 1317 65
rect 1351 31 1363 65
rect 1397 31 1409 65
rect 1443 31 1455 65
rect 1489 31 1501 65
rect 1535 31 1547 65
rect 1581 31 1620 65
<< viali >>
rect 121 2642 155 2676
rect 213 2642 247 2676
rect 305 2642 339 2676
rect 397 2642 431 2676
rect 489 2642 523 2676
rect 581 2642 615 2676
rect 673 2642 707 2676
rect 765 2642 799 2676
rect 857 2642 891 2676
rect 949 2642 983 2676
rect 1041 2642 1075 2676
rect 1133 2642 1167 2676
rect 1225 2642 1259 2676
rect 1317 2642 1351 2676
rect 1409 2642 1443 2676
rect 1501 2642 1535 2676
rect 75 1336 109 1370
rect 351 1336 385 1370
rect 167 1084 201 1118
rect 259 1168 293 1202
rect 719 1420 753 1454
rect 903 1420 937 1454
rect 627 1336 661 1370
rect 719 1336 753 1370
rect 443 1084 477 1118
rect 627 1252 661 1286
rect 443 1000 477 1034
rect 351 916 385 950
rect 535 916 569 950
rect 995 1168 1029 1202
rect 1087 1420 1121 1454
rect 811 1084 845 1118
rect 995 1000 1029 1034
rect 1271 1420 1305 1454
rect 1455 1420 1489 1454
rect 1547 1252 1581 1286
rect 1179 1084 1213 1118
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
rect 1225 31 1259 65
rect 1317 31 1351 65
rect 1409 31 1443 65
rect 1501 31 1535 65
<< metal1 >>
rect 0 2676 2760 2720
rect 0 2642 121 2676
rect 155 2642 213 2676
rect 247 2642 305 2676
rect 339 2642 397 2676
rect 431 2642 489 2676
rect 523 2642 581 2676
rect 615 2642 673 2676
rect 707 2642 765 2676
rect 799 2642 857 2676
rect 891 2642 949 2676
rect 983 2642 1041 2676
rect 1075 2642 1133 2676
rect 1167 2642 1225 2676
rect 1259 2642 1317 2676
rect 1351 2642 1409 2676
rect 1443 2642 1501 2676
rect 1535 2642 2760 2676
rect 0 2624 2760 2642
rect 658 1411 664 1463
rect 716 1454 1550 1463
rect 716 1420 719 1454
rect 753 1420 903 1454
rect 937 1420 1087 1454
rect 1121 1420 1271 1454
rect 1305 1420 1455 1454
rect 1489 1420 1550 1454
rect 716 1411 1550 1420
rect 14 1327 20 1379
rect 72 1370 814 1379
rect 72 1336 75 1370
rect 109 1336 351 1370
rect 385 1336 627 1370
rect 661 1336 719 1370
rect 753 1336 814 1370
rect 72 1327 814 1336
rect 566 1243 572 1295
rect 624 1286 1642 1295
rect 624 1252 627 1286
rect 661 1252 1547 1286
rect 1581 1252 1642 1286
rect 624 1243 1642 1252
rect 198 1159 204 1211
rect 256 1202 1090 1211
rect 256 1168 259 1202
rect 293 1168 995 1202
rect 1029 1168 1090 1202
rect 256 1159 1090 1168
rect 106 1075 112 1127
rect 164 1118 1274 1127
rect 164 1084 167 1118
rect 201 1084 443 1118
rect 477 1084 811 1118
rect 845 1084 1179 1118
rect 1213 1084 1274 1118
rect 164 1075 1274 1084
rect 382 991 388 1043
rect 440 1034 1090 1043
rect 440 1000 443 1034
rect 477 1000 995 1034
rect 1029 1000 1090 1034
rect 440 991 1090 1000
rect 1762 991 1768 1043
rect 1820 991 1826 1043
rect 1946 991 1952 1043
rect 2004 991 2010 1043
rect 2314 991 2320 1043
rect 2372 991 2378 1043
rect 2498 991 2504 1043
rect 2556 991 2562 1043
rect 290 907 296 959
rect 348 950 446 959
rect 348 916 351 950
rect 385 916 446 950
rect 348 907 446 916
rect 474 907 480 959
rect 532 950 630 959
rect 532 916 535 950
rect 569 916 630 950
rect 532 907 630 916
rect 1670 907 1676 959
rect 1728 907 1734 959
rect 2222 907 2228 959
rect 2280 907 2286 959
rect 0 65 2760 96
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
rect 1167 31 1225 65
rect 1259 31 1317 65
rect 1351 31 1409 65
rect 1443 31 1501 65
rect 1535 31 2760 65
rect 0 0 2760 31
<< via1 >>
rect 664 1411 716 1463
rect 20 1327 72 1379
rect 572 1243 624 1295
rect 204 1159 256 1211
rect 112 1075 164 1127
rect 388 991 440 1043
rect 1768 991 1820 1043
rect 1952 991 2004 1043
rect 2320 991 2372 1043
rect 2504 991 2556 1043
rect 296 907 348 959
rect 480 907 532 959
rect 1676 907 1728 959
rect 2228 907 2280 959
<< metal2 >>
rect 662 1463 718 1469
rect 662 1411 664 1463
rect 716 1411 718 1463
rect 18 1379 74 1385
rect 18 1327 20 1379
rect 72 1327 74 1379
rect 18 208 74 1327
rect 570 1295 626 1301
rect 570 1243 572 1295
rect 624 1243 626 1295
rect 570 1237 626 1243
rect 202 1211 258 1217
rect 202 1159 204 1211
rect 256 1159 258 1211
rect 202 1153 258 1159
rect 110 1127 166 1133
rect 110 1075 112 1127
rect 164 1075 166 1127
rect 110 334 166 1075
rect 386 1043 442 1049
rect 386 991 388 1043
rect 440 991 442 1043
rect 386 985 442 991
rect 294 959 350 965
rect 294 907 296 959
rect 348 907 350 959
rect 294 460 350 907
rect 478 959 534 965
rect 478 907 480 959
rect 532 907 534 959
rect 478 586 534 907
rect 478 521 534 530
rect 294 395 350 404
rect 662 460 718 1411
rect 1766 1043 1822 1049
rect 1766 991 1768 1043
rect 1820 991 1822 1043
rect 662 395 718 404
rect 1674 959 1730 965
rect 1674 907 1676 959
rect 1728 907 1730 959
rect 1674 460 1730 907
rect 1674 395 1730 404
rect 110 269 166 278
rect 18 143 74 152
rect 1766 208 1822 991
rect 1766 143 1822 152
rect 1950 1043 2006 1049
rect 1950 991 1952 1043
rect 2004 991 2006 1043
rect 1950 208 2006 991
rect 2318 1043 2374 1049
rect 2318 991 2320 1043
rect 2372 991 2374 1043
rect 1950 143 2006 152
rect 2226 959 2282 965
rect 2226 907 2228 959
rect 2280 907 2282 959
rect 2226 208 2282 907
rect 2318 334 2374 991
rect 2502 1043 2558 1049
rect 2502 991 2504 1043
rect 2556 991 2558 1043
rect 2502 460 2558 991
rect 2502 395 2558 404
rect 2318 269 2374 278
rect 2226 143 2282 152
<< via2 >>
rect 478 530 534 586
rect 294 404 350 460
rect 662 404 718 460
rect 1674 404 1730 460
rect 110 278 166 334
rect 18 152 74 208
rect 1766 152 1822 208
rect 1950 152 2006 208
rect 2502 404 2558 460
rect 2318 278 2374 334
rect 2226 152 2282 208
<< metal3 >>
rect 473 586 633 591
rect 473 530 478 586
rect 534 530 633 586
rect 473 525 633 530
rect 289 460 449 465
rect 289 404 294 460
rect 350 404 449 460
rect 289 399 449 404
rect 657 460 817 465
rect 657 404 662 460
rect 718 404 817 460
rect 657 399 817 404
rect 1669 460 2563 465
rect 1669 404 1674 460
rect 1730 404 2502 460
rect 2558 404 2563 460
rect 1669 399 2563 404
rect 105 334 2379 339
rect 105 278 110 334
rect 166 278 2318 334
rect 2374 278 2379 334
rect 105 273 2379 278
rect 13 208 1827 213
rect 13 152 18 208
rect 74 152 1766 208
rect 1822 152 1827 208
rect 13 147 1827 152
rect 1945 208 2287 213
rect 1945 152 1950 208
rect 2006 152 2226 208
rect 2282 152 2287 208
rect 1945 147 2287 152
use nand2 XS1 ../gates
timestamp 1797406465
transform 1 0 1656 0 1 0
box 0 0 552 2720
use nand2 XS2 ../gates
timestamp 1797406465
transform 1 0 2208 0 1 0
box 0 0 552 2720
<< labels >>
flabel metal3 289 399 369 465 0 FreeSans 160 0 0 0 d
port 1 nsew
flabel metal3 473 525 553 591 0 FreeSans 160 0 0 0 db
port 2 nsew
flabel metal3 657 399 737 465 0 FreeSans 160 0 0 0 clk
port 3 nsew
flabel metal3 1669 399 1749 465 0 FreeSans 160 0 0 0 q
port 4 nsew
flabel metal3 1945 147 2025 213 0 FreeSans 160 0 0 0 qb
port 5 nsew
flabel metal1 0 2624 2760 2720 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 2760 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
<< end >>
