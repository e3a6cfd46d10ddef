magic
tech sky130A
magscale 1 2
timestamp 1797415667
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 2116 2468
<< nmos >>
rect 98 136 298 536
rect 354 136 554 536
rect 722 136 1122 220
<< pmos >>
rect 98 1927 498 2327
rect 554 1927 954 2327
rect 1010 1927 1410 2327
rect 1466 1927 1866 2327
<< ndiff >>
rect 41 524 98 536
rect 41 148 53 524
rect 87 148 98 524
rect 41 136 98 148
rect 298 508 354 536
rect 298 148 309 508
rect 343 148 354 508
rect 298 136 354 148
rect 554 524 611 536
rect 554 148 565 524
rect 599 148 611 524
rect 554 136 611 148
rect 665 208 722 220
rect 665 148 677 208
rect 711 148 722 208
rect 665 136 722 148
rect 1122 208 1179 220
rect 1122 148 1133 208
rect 1167 148 1179 208
rect 1122 136 1179 148
<< pdiff >>
rect 41 2315 98 2327
rect 41 1939 53 2315
rect 87 1939 98 2315
rect 41 1927 98 1939
rect 498 2315 554 2327
rect 498 1955 509 2315
rect 543 1955 554 2315
rect 498 1927 554 1955
rect 954 2315 1010 2327
rect 954 1939 965 2315
rect 999 1939 1010 2315
rect 954 1927 1010 1939
rect 1410 2315 1466 2327
rect 1410 1955 1421 2315
rect 1455 1955 1466 2315
rect 1410 1927 1466 1955
rect 1866 2315 1923 2327
rect 1866 1939 1877 2315
rect 1911 1939 1923 2315
rect 1866 1927 1923 1939
<< ndiffc >>
rect 53 148 87 524
rect 309 148 343 508
rect 565 148 599 524
rect 677 148 711 208
rect 1133 148 1167 208
<< pdiffc >>
rect 53 1939 87 2315
rect 509 1955 543 2315
rect 965 1939 999 2315
rect 1421 1955 1455 2315
rect 1877 1939 1911 2315
<< psubdiff >>
rect 36 65 2080 73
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
rect 1581 31 1639 65
rect 1673 31 1731 65
rect 1765 31 1823 65
rect 1857 31 1915 65
rect 1949 31 2007 65
rect 2041 31 2080 65
rect 36 23 2080 31
<< nsubdiff >>
rect 36 2424 2080 2432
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
rect 1581 2390 1639 2424
rect 1673 2390 1731 2424
rect 1765 2390 1823 2424
rect 1857 2390 1915 2424
rect 1949 2390 2007 2424
rect 2041 2390 2080 2424
rect 36 2382 2080 2390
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
rect 1639 31 1673 65
rect 1731 31 1765 65
rect 1823 31 1857 65
rect 1915 31 1949 65
rect 2007 31 2041 65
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
rect 1639 2390 1673 2424
rect 1731 2390 1765 2424
rect 1823 2390 1857 2424
rect 1915 2390 1949 2424
rect 2007 2390 2041 2424
<< poly >>
rect 98 2327 498 2353
rect 554 2327 954 2353
rect 1010 2327 1410 2353
rect 1466 2327 1866 2353
rect 98 1580 498 1927
rect 98 1546 281 1580
rect 315 1546 498 1580
rect 98 1530 498 1546
rect 554 1580 954 1927
rect 554 1546 737 1580
rect 771 1546 954 1580
rect 554 1530 954 1546
rect 1010 1580 1410 1927
rect 1010 1546 1193 1580
rect 1227 1546 1410 1580
rect 1010 1530 1410 1546
rect 1466 1580 1866 1927
rect 1466 1546 1649 1580
rect 1683 1546 1866 1580
rect 1466 1530 1866 1546
rect 98 908 298 924
rect 98 874 181 908
rect 215 874 298 908
rect 98 536 298 874
rect 354 908 554 924
rect 354 874 437 908
rect 471 874 554 908
rect 354 536 554 874
rect 722 908 1122 924
rect 722 874 905 908
rect 939 874 1122 908
rect 722 220 1122 874
rect 98 110 298 136
rect 354 110 554 136
rect 722 110 1122 136
<< polycont >>
rect 281 1546 315 1580
rect 737 1546 771 1580
rect 1193 1546 1227 1580
rect 1649 1546 1683 1580
rect 181 874 215 908
rect 437 874 471 908
rect 905 874 939 908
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
rect 1581 2390 1593 2424
rect 1627 2390 1639 2424
rect 1673 2390 1685 2424
rect 1719 2390 1731 2424
rect 1765 2390 1777 2424
rect 1811 2390 1823 2424
rect 1857 2390 1869 2424
rect 1903 2390 1915 2424
rect 1949 2390 1961 2424
rect 1995 2390 2007 2424
rect 2041 2390 2080 2424
rect 53 2315 87 2331
rect 509 2315 543 2390
rect 509 1939 543 1955
rect 965 2315 999 2331
rect 1421 2315 1455 2390
rect 1421 1939 1455 1955
rect 1877 2315 1911 2331
rect 53 1118 87 1939
rect 281 1580 315 1596
rect 281 1118 315 1546
rect 737 1580 771 1596
rect 737 1118 771 1546
rect 53 524 87 1084
rect 181 908 215 916
rect 181 858 215 874
rect 437 908 471 916
rect 437 858 471 874
rect 565 524 599 1084
rect 53 132 87 148
rect 309 508 343 524
rect 309 65 343 148
rect 565 132 599 148
rect 711 1084 771 1118
rect 965 1118 999 1939
rect 1193 1580 1227 1596
rect 1193 1118 1227 1546
rect 1649 1580 1683 1596
rect 1649 1118 1683 1546
rect 1877 1118 1911 1939
rect 677 208 711 1084
rect 905 908 939 916
rect 905 858 939 874
rect 677 132 711 148
rect 1133 208 1167 1000
rect 1133 132 1167 148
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
rect 1581 31 1593 65
rect 1627 31 1639 65
rect 1673 31 1685 65
rect 1719 31 1731 65
rect 1765 31 1777 65
rect 1811 31 1823 65
rect 1857 31 1869 65
rect 1903 31 1915 65
rect 1949 31 1961 65
rect 1995 31 2007 65
rect 2041 31 2080 65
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
rect 1593 2390 1627 2424
rect 1685 2390 1719 2424
rect 1777 2390 1811 2424
rect 1869 2390 1903 2424
rect 1961 2390 1995 2424
rect 53 1084 87 1118
rect 281 1084 315 1118
rect 565 1084 599 1118
rect 181 916 215 950
rect 437 916 471 950
rect 677 1084 711 1118
rect 965 1084 999 1118
rect 1193 1084 1227 1118
rect 1649 1084 1683 1118
rect 1877 1084 1911 1118
rect 1133 1000 1167 1034
rect 905 916 939 950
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
rect 1593 31 1627 65
rect 1685 31 1719 65
rect 1777 31 1811 65
rect 1869 31 1903 65
rect 1961 31 1995 65
<< metal1 >>
rect 0 2446 2116 2468
rect 0 2424 966 2446
rect 1018 2424 2116 2446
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
rect 1018 2394 1041 2424
rect 983 2390 1041 2394
rect 1075 2390 1133 2424
rect 1167 2390 1225 2424
rect 1259 2390 1317 2424
rect 1351 2390 1409 2424
rect 1443 2390 1501 2424
rect 1535 2390 1593 2424
rect 1627 2390 1685 2424
rect 1719 2390 1777 2424
rect 1811 2390 1869 2424
rect 1903 2390 1961 2424
rect 1995 2390 2116 2424
rect 0 2372 2116 2390
rect 30 1118 1934 1127
rect 30 1084 53 1118
rect 87 1084 281 1118
rect 315 1084 565 1118
rect 599 1084 677 1118
rect 711 1084 965 1118
rect 999 1084 1193 1118
rect 1227 1084 1649 1118
rect 1683 1084 1877 1118
rect 1911 1084 1934 1118
rect 30 1075 1934 1084
rect 1110 1034 1190 1043
rect 1110 1000 1133 1034
rect 1167 1000 1190 1034
rect 1110 991 1190 1000
rect 158 950 494 959
rect 158 916 181 950
rect 215 916 437 950
rect 471 916 494 950
rect 158 907 494 916
rect 882 950 966 959
rect 882 916 905 950
rect 939 916 966 950
rect 882 907 966 916
rect 1018 907 1024 959
rect 0 65 2116 96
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
rect 1535 31 1593 65
rect 1627 31 1685 65
rect 1719 31 1777 65
rect 1811 31 1869 65
rect 1903 31 1961 65
rect 1995 31 2116 65
rect 0 0 2116 31
<< via1 >>
rect 966 2424 1018 2446
rect 966 2394 983 2424
rect 983 2394 1018 2424
rect 966 907 1018 959
<< metal2 >>
rect 964 2446 1020 2452
rect 964 2394 966 2446
rect 1018 2394 1020 2446
rect 964 959 1020 2394
rect 964 907 966 959
rect 1018 907 1020 959
rect 964 901 1020 907
<< labels >>
flabel metal1 158 907 238 959 0 FreeSans 160 0 0 0 vctrl
port 1 nsew
flabel metal1 30 1075 110 1127 0 FreeSans 160 0 0 0 pr
port 2 nsew
flabel metal1 1110 991 1190 1043 0 FreeSans 160 0 0 0 prf
port 3 nsew
flabel metal1 0 2372 1961 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 2116 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
