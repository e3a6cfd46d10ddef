magic
tech sky130A
magscale 1 2
timestamp 1797411334
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 1656 2468
<< nmos >>
rect 98 136 398 220
rect 566 136 966 536
rect 1022 136 1422 536
<< pmos >>
rect 98 2075 398 2327
<< ndiff >>
rect 509 508 566 536
rect 41 208 98 220
rect 41 148 53 208
rect 87 148 98 208
rect 41 136 98 148
rect 398 192 455 220
rect 398 148 409 192
rect 443 148 455 192
rect 398 136 455 148
rect 509 148 521 508
rect 555 148 566 508
rect 509 136 566 148
rect 966 508 1022 536
rect 966 148 977 508
rect 1011 148 1022 508
rect 966 136 1022 148
rect 1422 508 1479 536
rect 1422 148 1433 508
rect 1467 148 1479 508
rect 1422 136 1479 148
<< pdiff >>
rect 41 2315 98 2327
rect 41 2087 53 2315
rect 87 2087 98 2315
rect 41 2075 98 2087
rect 398 2315 455 2327
rect 398 2103 409 2315
rect 443 2103 455 2315
rect 398 2075 455 2103
<< ndiffc >>
rect 53 148 87 208
rect 409 148 443 192
rect 521 148 555 508
rect 977 148 1011 508
rect 1433 148 1467 508
<< pdiffc >>
rect 53 2087 87 2315
rect 409 2103 443 2315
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
rect 36 2424 1620 2432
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
rect 1213 2390 1271 2424
rect 1305 2390 1363 2424
rect 1397 2390 1455 2424
rect 1489 2390 1547 2424
rect 1581 2390 1620 2424
rect 36 2382 1620 2390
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
rect 1271 2390 1305 2424
rect 1363 2390 1397 2424
rect 1455 2390 1489 2424
rect 1547 2390 1581 2424
<< poly >>
rect 98 2327 398 2353
rect 98 1580 398 2075
rect 98 1546 231 1580
rect 265 1546 398 1580
rect 98 1530 398 1546
rect 98 908 398 924
rect 98 874 231 908
rect 265 874 398 908
rect 98 220 398 874
rect 566 908 966 924
rect 566 874 749 908
rect 783 874 966 908
rect 566 536 966 874
rect 1022 908 1422 924
rect 1022 874 1205 908
rect 1239 874 1422 908
rect 1022 536 1422 874
rect 98 110 398 136
rect 566 110 966 136
rect 1022 110 1422 136
<< polycont >>
rect 231 1546 265 1580
rect 231 874 265 908
rect 749 874 783 908
rect 1205 874 1239 908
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
rect 1213 2390 1225 2424
rect 1259 2390 1271 2424
rect 1305 2390 1317 2424
rect 1351 2390 1363 2424
rect 1397 2390 1409 2424
rect 1443 2390 1455 2424
rect 1489 2390 1501 2424
rect 1535 2390 1547 2424
rect 1581 2390 1620 2424
rect 53 2315 87 2331
rect 409 2315 443 2390
rect 409 2087 443 2103
rect 53 950 87 2087
rect 53 208 87 916
rect 231 1580 265 1596
rect 231 1034 265 1546
rect 231 908 265 1000
rect 231 858 265 874
rect 749 908 783 916
rect 749 858 783 874
rect 1205 908 1239 916
rect 1205 858 1239 874
rect 521 508 555 524
rect 53 132 87 148
rect 409 192 443 208
rect 409 65 443 148
rect 521 65 555 148
rect 977 508 1011 524
rect 977 65 1011 148
rect 1433 508 1467 524
rect 1433 65 1467 148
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
rect 1225 2390 1259 2424
rect 1317 2390 1351 2424
rect 1409 2390 1443 2424
rect 1501 2390 1535 2424
rect 53 916 87 950
rect 231 1000 265 1034
rect 749 916 783 950
rect 1205 916 1239 950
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
rect 0 2424 1656 2468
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
rect 1167 2390 1225 2424
rect 1259 2390 1317 2424
rect 1351 2390 1409 2424
rect 1443 2390 1501 2424
rect 1535 2390 1656 2424
rect 0 2372 1656 2390
rect 208 1034 288 1043
rect 208 1000 231 1034
rect 265 1000 288 1034
rect 208 991 288 1000
rect 30 950 1262 959
rect 30 916 53 950
rect 87 916 749 950
rect 783 916 1205 950
rect 1239 916 1262 950
rect 30 907 1262 916
rect 0 65 1656 96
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
rect 1535 31 1656 65
rect 0 0 1656 31
<< labels >>
flabel metal1 208 991 288 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2372 1656 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 1656 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
