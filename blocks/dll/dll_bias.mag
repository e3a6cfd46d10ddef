magic
tech sky130A
magscale 1 2
timestamp 1797416528
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 4140 2468
<< nmos >>
rect 1530 136 1730 536
rect 1786 136 1986 536
rect 2154 136 2354 536
rect 2410 136 2610 536
<< pmos >>
rect 218 1927 618 2327
rect 674 1927 1074 2327
rect 1130 1927 1530 2327
rect 1586 1927 1986 2327
rect 2154 1927 2554 2327
rect 2610 1927 3010 2327
rect 3066 1927 3466 2327
rect 3522 1927 3922 2327
<< ndiff >>
rect 1473 524 1530 536
rect 1473 148 1485 524
rect 1519 148 1530 524
rect 1473 136 1530 148
rect 1730 508 1786 536
rect 1730 148 1741 508
rect 1775 148 1786 508
rect 1730 136 1786 148
rect 1986 524 2043 536
rect 1986 148 1997 524
rect 2031 148 2043 524
rect 1986 136 2043 148
rect 2097 524 2154 536
rect 2097 148 2109 524
rect 2143 148 2154 524
rect 2097 136 2154 148
rect 2354 508 2410 536
rect 2354 148 2365 508
rect 2399 148 2410 508
rect 2354 136 2410 148
rect 2610 524 2667 536
rect 2610 148 2621 524
rect 2655 148 2667 524
rect 2610 136 2667 148
<< pdiff >>
rect 161 2315 218 2327
rect 161 1939 173 2315
rect 207 1939 218 2315
rect 161 1927 218 1939
rect 618 2315 674 2327
rect 618 1955 629 2315
rect 663 1955 674 2315
rect 618 1927 674 1955
rect 1074 2315 1130 2327
rect 1074 1939 1085 2315
rect 1119 1939 1130 2315
rect 1074 1927 1130 1939
rect 1530 2315 1586 2327
rect 1530 1955 1541 2315
rect 1575 1955 1586 2315
rect 1530 1927 1586 1955
rect 1986 2315 2043 2327
rect 1986 1939 1997 2315
rect 2031 1939 2043 2315
rect 1986 1927 2043 1939
rect 2097 2315 2154 2327
rect 2097 1939 2109 2315
rect 2143 1939 2154 2315
rect 2097 1927 2154 1939
rect 2554 2315 2610 2327
rect 2554 1955 2565 2315
rect 2599 1955 2610 2315
rect 2554 1927 2610 1955
rect 3010 2315 3066 2327
rect 3010 1939 3021 2315
rect 3055 1939 3066 2315
rect 3010 1927 3066 1939
rect 3466 2315 3522 2327
rect 3466 1955 3477 2315
rect 3511 1955 3522 2315
rect 3466 1927 3522 1955
rect 3922 2315 3979 2327
rect 3922 1939 3933 2315
rect 3967 1939 3979 2315
rect 3922 1927 3979 1939
<< ndiffc >>
rect 1485 148 1519 524
rect 1741 148 1775 508
rect 1997 148 2031 524
rect 2109 148 2143 524
rect 2365 148 2399 508
rect 2621 148 2655 524
<< pdiffc >>
rect 173 1939 207 2315
rect 629 1955 663 2315
rect 1085 1939 1119 2315
rect 1541 1955 1575 2315
rect 1997 1939 2031 2315
rect 2109 1939 2143 2315
rect 2565 1955 2599 2315
rect 3021 1939 3055 2315
rect 3477 1955 3511 2315
rect 3933 1939 3967 2315
<< psubdiff >>
rect 36 65 4104 73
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
rect 2041 31 2099 65
rect 2133 31 2191 65
rect 2225 31 2283 65
rect 2317 31 2375 65
rect 2409 31 2467 65
rect 2501 31 2559 65
rect 2593 31 2651 65
rect 2685 31 2743 65
rect 2777 31 2835 65
rect 2869 31 2927 65
rect 2961 31 3019 65
rect 3053 31 3111 65
rect 3145 31 3203 65
rect 3237 31 3295 65
rect 3329 31 3387 65
rect 3421 31 3479 65
rect 3513 31 3571 65
rect 3605 31 3663 65
rect 3697 31 3755 65
rect 3789 31 3847 65
rect 3881 31 3939 65
rect 3973 31 4031 65
rect 4065 31 4104 65
rect 36 23 4104 31
<< nsubdiff >>
rect 36 2424 4104 2432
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
rect 2041 2390 2099 2424
rect 2133 2390 2191 2424
rect 2225 2390 2283 2424
rect 2317 2390 2375 2424
rect 2409 2390 2467 2424
rect 2501 2390 2559 2424
rect 2593 2390 2651 2424
rect 2685 2390 2743 2424
rect 2777 2390 2835 2424
rect 2869 2390 2927 2424
rect 2961 2390 3019 2424
rect 3053 2390 3111 2424
rect 3145 2390 3203 2424
rect 3237 2390 3295 2424
rect 3329 2390 3387 2424
rect 3421 2390 3479 2424
rect 3513 2390 3571 2424
rect 3605 2390 3663 2424
rect 3697 2390 3755 2424
rect 3789 2390 3847 2424
rect 3881 2390 3939 2424
rect 3973 2390 4031 2424
rect 4065 2390 4104 2424
rect 36 2382 4104 2390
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
rect 2099 31 2133 65
rect 2191 31 2225 65
rect 2283 31 2317 65
rect 2375 31 2409 65
rect 2467 31 2501 65
rect 2559 31 2593 65
rect 2651 31 2685 65
rect 2743 31 2777 65
rect 2835 31 2869 65
rect 2927 31 2961 65
rect 3019 31 3053 65
rect 3111 31 3145 65
rect 3203 31 3237 65
rect 3295 31 3329 65
rect 3387 31 3421 65
rect 3479 31 3513 65
rect 3571 31 3605 65
rect 3663 31 3697 65
rect 3755 31 3789 65
rect 3847 31 3881 65
rect 3939 31 3973 65
rect 4031 31 4065 65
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
rect 2099 2390 2133 2424
rect 2191 2390 2225 2424
rect 2283 2390 2317 2424
rect 2375 2390 2409 2424
rect 2467 2390 2501 2424
rect 2559 2390 2593 2424
rect 2651 2390 2685 2424
rect 2743 2390 2777 2424
rect 2835 2390 2869 2424
rect 2927 2390 2961 2424
rect 3019 2390 3053 2424
rect 3111 2390 3145 2424
rect 3203 2390 3237 2424
rect 3295 2390 3329 2424
rect 3387 2390 3421 2424
rect 3479 2390 3513 2424
rect 3571 2390 3605 2424
rect 3663 2390 3697 2424
rect 3755 2390 3789 2424
rect 3847 2390 3881 2424
rect 3939 2390 3973 2424
rect 4031 2390 4065 2424
<< poly >>
rect 218 2327 618 2353
rect 674 2327 1074 2353
rect 1130 2327 1530 2353
rect 1586 2327 1986 2353
rect 2154 2327 2554 2353
rect 2610 2327 3010 2353
rect 3066 2327 3466 2353
rect 3522 2327 3922 2353
rect 218 1580 618 1927
rect 218 1546 401 1580
rect 435 1546 618 1580
rect 218 1530 618 1546
rect 674 1580 1074 1927
rect 674 1546 857 1580
rect 891 1546 1074 1580
rect 674 1530 1074 1546
rect 1130 1580 1530 1927
rect 1130 1546 1313 1580
rect 1347 1546 1530 1580
rect 1130 1530 1530 1546
rect 1586 1580 1986 1927
rect 1586 1546 1769 1580
rect 1803 1546 1986 1580
rect 1586 1530 1986 1546
rect 2154 1580 2554 1927
rect 2154 1546 2337 1580
rect 2371 1546 2554 1580
rect 2154 1530 2554 1546
rect 2610 1580 3010 1927
rect 2610 1546 2793 1580
rect 2827 1546 3010 1580
rect 2610 1530 3010 1546
rect 3066 1580 3466 1927
rect 3066 1546 3249 1580
rect 3283 1546 3466 1580
rect 3066 1530 3466 1546
rect 3522 1580 3922 1927
rect 3522 1546 3705 1580
rect 3739 1546 3922 1580
rect 3522 1530 3922 1546
rect 1530 908 1730 924
rect 1530 874 1613 908
rect 1647 874 1730 908
rect 1530 536 1730 874
rect 1786 908 1986 924
rect 1786 874 1869 908
rect 1903 874 1986 908
rect 1786 536 1986 874
rect 2154 908 2354 924
rect 2154 874 2237 908
rect 2271 874 2354 908
rect 2154 536 2354 874
rect 2410 908 2610 924
rect 2410 874 2493 908
rect 2527 874 2610 908
rect 2410 536 2610 874
rect 1530 110 1730 136
rect 1786 110 1986 136
rect 2154 110 2354 136
rect 2410 110 2610 136
<< polycont >>
rect 401 1546 435 1580
rect 857 1546 891 1580
rect 1313 1546 1347 1580
rect 1769 1546 1803 1580
rect 2337 1546 2371 1580
rect 2793 1546 2827 1580
rect 3249 1546 3283 1580
rect 3705 1546 3739 1580
rect 1613 874 1647 908
rect 1869 874 1903 908
rect 2237 874 2271 908
rect 2493 874 2527 908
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
rect 2041 2390 2053 2424
rect 2087 2390 2099 2424
rect 2133 2390 2145 2424
rect 2179 2390 2191 2424
rect 2225 2390 2237 2424
rect 2271 2390 2283 2424
rect 2317 2390 2329 2424
rect 2363 2390 2375 2424
rect 2409 2390 2421 2424
rect 2455 2390 2467 2424
rect 2501 2390 2513 2424
rect 2547 2390 2559 2424
rect 2593 2390 2605 2424
rect 2639 2390 2651 2424
rect 2685 2390 2697 2424
rect 2731 2390 2743 2424
rect 2777 2390 2789 2424
rect 2823 2390 2835 2424
rect 2869 2390 2881 2424
rect 2915 2390 2927 2424
rect 2961 2390 2973 2424
rect 3007 2390 3019 2424
rect 3053 2390 3065 2424
rect 3099 2390 3111 2424
rect 3145 2390 3157 2424
rect 3191 2390 3203 2424
rect 3237 2390 3249 2424
rect 3283 2390 3295 2424
rect 3329 2390 3341 2424
rect 3375 2390 3387 2424
rect 3421 2390 3433 2424
rect 3467 2390 3479 2424
rect 3513 2390 3525 2424
rect 3559 2390 3571 2424
rect 3605 2390 3617 2424
rect 3651 2390 3663 2424
rect 3697 2390 3709 2424
rect 3743 2390 3755 2424
rect 3789 2390 3801 2424
rect 3835 2390 3847 2424
rect 3881 2390 3893 2424
rect 3927 2390 3939 2424
rect 3973 2390 3985 2424
rect 4019 2390 4031 2424
rect 4065 2390 4104 2424
rect 173 2315 207 2331
rect 629 2315 663 2390
rect 629 1939 663 1955
rect 1085 2315 1119 2331
rect 1541 2315 1575 2390
rect 1541 1939 1575 1955
rect 1997 2315 2031 2331
rect 173 1034 207 1939
rect 401 1580 435 1596
rect 401 1034 435 1546
rect 857 1580 891 1596
rect 857 950 891 1546
rect 1085 950 1119 1939
rect 1313 1580 1347 1596
rect 1313 950 1347 1546
rect 1769 1580 1803 1596
rect 1485 524 1519 1000
rect 1613 908 1647 1084
rect 1769 1034 1803 1546
rect 1613 858 1647 874
rect 1869 908 1903 1084
rect 1997 1034 2031 1939
rect 2109 2315 2143 2331
rect 2565 2315 2599 2390
rect 2565 1939 2599 1955
rect 3021 2315 3055 2331
rect 3477 2315 3511 2390
rect 3477 1939 3511 1955
rect 3933 2315 3967 2331
rect 2109 950 2143 1939
rect 2337 1580 2371 1596
rect 1869 858 1903 874
rect 1997 524 2031 916
rect 1485 132 1519 148
rect 1741 508 1775 524
rect 1741 65 1775 148
rect 1997 132 2031 148
rect 2109 524 2143 916
rect 2237 908 2271 1084
rect 2337 950 2371 1546
rect 2793 1580 2827 1596
rect 2237 858 2271 874
rect 2493 908 2527 1084
rect 2793 1034 2827 1546
rect 2493 858 2527 874
rect 3021 1034 3055 1939
rect 3249 1580 3283 1596
rect 3249 1034 3283 1546
rect 3705 1580 3739 1596
rect 2621 524 2655 1000
rect 3705 950 3739 1546
rect 3933 950 3967 1939
rect 2109 132 2143 148
rect 2365 508 2399 524
rect 2365 65 2399 148
rect 2621 132 2655 148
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
rect 2041 31 2053 65
rect 2087 31 2099 65
rect 2133 31 2145 65
rect 2179 31 2191 65
rect 2225 31 2237 65
rect 2271 31 2283 65
rect 2317 31 2329 65
rect 2363 31 2375 65
rect 2409 31 2421 65
rect 2455 31 2467 65
rect 2501 31 2513 65
rect 2547 31 2559 65
rect 2593 31 2605 65
rect 2639 31 2651 65
rect 2685 31 2697 65
rect 2731 31 2743 65
rect 2777 31 2789 65
rect 2823 31 2835 65
rect 2869 31 2881 65
rect 2915 31 2927 65
rect 2961 31 2973 65
rect 3007 31 3019 65
rect 3053 31 3065 65
rect 3099 31 3111 65
rect 3145 31 3157 65
rect 3191 31 3203 65
rect 3237 31 3249 65
rect 3283 31 3295 65
rect 3329 31 3341 65
rect 3375 31 3387 65
rect 3421 31 3433 65
rect 3467 31 3479 65
rect 3513 31 3525 65
rect 3559 31 3571 65
rect 3605 31 3617 65
rect 3651 31 3663 65
rect 3697 31 3709 65
rect 3743 31 3755 65
rect 3789 31 3801 65
rect 3835 31 3847 65
rect 3881 31 3893 65
rect 3927 31 3939 65
rect 3973 31 3985 65
rect 4019 31 4031 65
rect 4065 31 4104 65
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
rect 2053 2390 2087 2424
rect 2145 2390 2179 2424
rect 2237 2390 2271 2424
rect 2329 2390 2363 2424
rect 2421 2390 2455 2424
rect 2513 2390 2547 2424
rect 2605 2390 2639 2424
rect 2697 2390 2731 2424
rect 2789 2390 2823 2424
rect 2881 2390 2915 2424
rect 2973 2390 3007 2424
rect 3065 2390 3099 2424
rect 3157 2390 3191 2424
rect 3249 2390 3283 2424
rect 3341 2390 3375 2424
rect 3433 2390 3467 2424
rect 3525 2390 3559 2424
rect 3617 2390 3651 2424
rect 3709 2390 3743 2424
rect 3801 2390 3835 2424
rect 3893 2390 3927 2424
rect 3985 2390 4019 2424
rect 173 1000 207 1034
rect 401 1000 435 1034
rect 857 916 891 950
rect 1085 916 1119 950
rect 1613 1084 1647 1118
rect 1313 916 1347 950
rect 1485 1000 1519 1034
rect 1769 1000 1803 1034
rect 1869 1084 1903 1118
rect 1997 1000 2031 1034
rect 1997 916 2031 950
rect 2109 916 2143 950
rect 2237 1084 2271 1118
rect 2337 916 2371 950
rect 2493 1084 2527 1118
rect 2621 1000 2655 1034
rect 2793 1000 2827 1034
rect 3021 1000 3055 1034
rect 3249 1000 3283 1034
rect 3705 916 3739 950
rect 3933 916 3967 950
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
rect 2053 31 2087 65
rect 2145 31 2179 65
rect 2237 31 2271 65
rect 2329 31 2363 65
rect 2421 31 2455 65
rect 2513 31 2547 65
rect 2605 31 2639 65
rect 2697 31 2731 65
rect 2789 31 2823 65
rect 2881 31 2915 65
rect 2973 31 3007 65
rect 3065 31 3099 65
rect 3157 31 3191 65
rect 3249 31 3283 65
rect 3341 31 3375 65
rect 3433 31 3467 65
rect 3525 31 3559 65
rect 3617 31 3651 65
rect 3709 31 3743 65
rect 3801 31 3835 65
rect 3893 31 3927 65
rect 3985 31 4019 65
<< metal1 >>
rect 0 2424 4140 2468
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
rect 1535 2390 1593 2424
rect 1627 2390 1685 2424
rect 1719 2390 1777 2424
rect 1811 2390 1869 2424
rect 1903 2390 1961 2424
rect 1995 2390 2053 2424
rect 2087 2390 2145 2424
rect 2179 2390 2237 2424
rect 2271 2390 2329 2424
rect 2363 2390 2421 2424
rect 2455 2390 2513 2424
rect 2547 2390 2605 2424
rect 2639 2390 2697 2424
rect 2731 2390 2789 2424
rect 2823 2390 2881 2424
rect 2915 2390 2973 2424
rect 3007 2390 3065 2424
rect 3099 2390 3157 2424
rect 3191 2390 3249 2424
rect 3283 2390 3341 2424
rect 3375 2390 3433 2424
rect 3467 2390 3525 2424
rect 3559 2390 3617 2424
rect 3651 2390 3709 2424
rect 3743 2390 3801 2424
rect 3835 2390 3893 2424
rect 3927 2390 3985 2424
rect 4019 2390 4140 2424
rect 0 2372 4140 2390
rect 1590 1118 2550 1127
rect 1590 1084 1613 1118
rect 1647 1084 1869 1118
rect 1903 1084 2237 1118
rect 2271 1084 2493 1118
rect 2527 1084 2550 1118
rect 1590 1075 2550 1084
rect 150 1034 3306 1043
rect 150 1000 173 1034
rect 207 1000 401 1034
rect 435 1000 1485 1034
rect 1519 1000 1769 1034
rect 1803 1000 1997 1034
rect 2031 1000 2621 1034
rect 2655 1000 2793 1034
rect 2827 1000 3021 1034
rect 3055 1000 3249 1034
rect 3283 1000 3306 1034
rect 150 991 3306 1000
rect 834 950 3990 959
rect 834 916 857 950
rect 891 916 1085 950
rect 1119 916 1313 950
rect 1347 916 1997 950
rect 2031 916 2109 950
rect 2143 916 2337 950
rect 2371 916 3705 950
rect 3739 916 3933 950
rect 3967 916 3990 950
rect 834 907 3990 916
rect 0 65 4140 96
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
rect 1995 31 2053 65
rect 2087 31 2145 65
rect 2179 31 2237 65
rect 2271 31 2329 65
rect 2363 31 2421 65
rect 2455 31 2513 65
rect 2547 31 2605 65
rect 2639 31 2697 65
rect 2731 31 2789 65
rect 2823 31 2881 65
rect 2915 31 2973 65
rect 3007 31 3065 65
rect 3099 31 3157 65
rect 3191 31 3249 65
rect 3283 31 3341 65
rect 3375 31 3433 65
rect 3467 31 3525 65
rect 3559 31 3617 65
rect 3651 31 3709 65
rect 3743 31 3801 65
rect 3835 31 3893 65
rect 3927 31 3985 65
rect 4019 31 4140 65
rect 0 0 4140 31
<< labels >>
flabel metal1 1590 1075 1670 1127 0 FreeSans 160 0 0 0 vctrl
port 1 nsew
flabel metal1 150 991 230 1043 0 FreeSans 160 0 0 0 pr
port 2 nsew
flabel metal1 834 907 914 959 0 FreeSans 160 0 0 0 prf
port 3 nsew
flabel metal1 0 2372 4140 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 4140 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
