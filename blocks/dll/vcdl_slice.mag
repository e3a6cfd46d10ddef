magic
tech sky130A
magscale 1 2
timestamp 1797411334
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 3312 2468
<< nmos >>
rect 98 136 498 336
rect 666 136 1866 736
rect 1922 136 3122 736
<< pmos >>
rect 98 1927 498 2327
rect 554 1927 954 2327
rect 1010 1927 1410 2327
rect 1466 1927 1866 2327
rect 2034 2227 2434 2327
<< ndiff >>
rect 609 708 666 736
rect 41 324 98 336
rect 41 148 53 324
rect 87 148 98 324
rect 41 136 98 148
rect 498 308 555 336
rect 498 148 509 308
rect 543 148 555 308
rect 498 136 555 148
rect 609 148 621 708
rect 655 148 666 708
rect 609 136 666 148
rect 1866 708 1922 736
rect 1866 148 1877 708
rect 1911 148 1922 708
rect 1866 136 1922 148
rect 3122 708 3179 736
rect 3122 148 3133 708
rect 3167 148 3179 708
rect 3122 136 3179 148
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
rect 1977 2315 2034 2327
rect 1977 2239 1989 2315
rect 2023 2239 2034 2315
rect 1977 2227 2034 2239
rect 2434 2315 2491 2327
rect 2434 2255 2445 2315
rect 2479 2255 2491 2315
rect 2434 2227 2491 2255
rect 1866 1927 1923 1939
<< ndiffc >>
rect 53 148 87 324
rect 509 148 543 308
rect 621 148 655 708
rect 1877 148 1911 708
rect 3133 148 3167 708
<< pdiffc >>
rect 53 1939 87 2315
rect 509 1955 543 2315
rect 965 1939 999 2315
rect 1421 1955 1455 2315
rect 1877 1939 1911 2315
rect 1989 2239 2023 2315
rect 2445 2255 2479 2315
<< psubdiff >>
rect 36 65 3276 73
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
rect 3237 31 3276 65
rect 36 23 3276 31
<< nsubdiff >>
rect 36 2424 3276 2432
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
rect 3237 2390 3276 2424
rect 36 2382 3276 2390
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
<< poly >>
rect 98 2327 498 2353
rect 554 2327 954 2353
rect 1010 2327 1410 2353
rect 1466 2327 1866 2353
rect 2034 2327 2434 2353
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
rect 2034 1580 2434 2227
rect 2034 1546 2217 1580
rect 2251 1546 2434 1580
rect 2034 1530 2434 1546
rect 98 908 498 924
rect 98 874 281 908
rect 315 874 498 908
rect 98 336 498 874
rect 666 908 1866 924
rect 666 874 1249 908
rect 1283 874 1866 908
rect 666 736 1866 874
rect 1922 908 3122 924
rect 1922 874 2505 908
rect 2539 874 3122 908
rect 1922 736 3122 874
rect 98 110 498 136
rect 666 110 1866 136
rect 1922 110 3122 136
<< polycont >>
rect 281 1546 315 1580
rect 737 1546 771 1580
rect 1193 1546 1227 1580
rect 1649 1546 1683 1580
rect 2217 1546 2251 1580
rect 281 874 315 908
rect 1249 874 1283 908
rect 2505 874 2539 908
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
rect 3237 2390 3276 2424
rect 53 2315 87 2331
rect 509 2315 543 2390
rect 509 1939 543 1955
rect 965 2315 999 2331
rect 1421 2315 1455 2390
rect 1421 1939 1455 1955
rect 1877 2315 1911 2331
rect 53 950 87 1939
rect 281 1580 315 1596
rect 281 1034 315 1546
rect 737 1580 771 1596
rect 737 1034 771 1546
rect 965 950 999 1939
rect 1193 1580 1227 1596
rect 1193 1034 1227 1546
rect 1649 1580 1683 1596
rect 1649 1034 1683 1546
rect 1877 950 1911 1939
rect 53 324 87 916
rect 1989 2315 2023 2331
rect 2445 2315 2479 2390
rect 2445 2239 2479 2255
rect 1989 950 2023 2239
rect 2217 1580 2251 1596
rect 2217 1034 2251 1546
rect 281 908 315 916
rect 281 858 315 874
rect 1249 908 1283 916
rect 1249 858 1283 874
rect 2505 908 2539 916
rect 2505 858 2539 874
rect 621 708 655 724
rect 53 132 87 148
rect 509 308 543 324
rect 509 65 543 148
rect 621 65 655 148
rect 1877 708 1911 724
rect 1877 65 1911 148
rect 3133 708 3167 724
rect 3133 65 3167 148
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
rect 3237 31 3276 65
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
rect 281 1000 315 1034
rect 737 1000 771 1034
rect 1193 1000 1227 1034
rect 1649 1000 1683 1034
rect 53 916 87 950
rect 281 916 315 950
rect 965 916 999 950
rect 1249 916 1283 950
rect 1877 916 1911 950
rect 2217 1000 2251 1034
rect 1989 916 2023 950
rect 2505 916 2539 950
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
<< metal1 >>
rect 0 2424 3312 2468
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
rect 3191 2390 3312 2424
rect 0 2372 3312 2390
rect 258 1034 1706 1043
rect 258 1000 281 1034
rect 315 1000 737 1034
rect 771 1000 1193 1034
rect 1227 1000 1649 1034
rect 1683 1000 1706 1034
rect 258 991 1706 1000
rect 2194 1034 2274 1043
rect 2194 1000 2217 1034
rect 2251 1000 2274 1034
rect 2194 991 2274 1000
rect 30 950 2562 959
rect 30 916 53 950
rect 87 916 281 950
rect 315 916 965 950
rect 999 916 1249 950
rect 1283 916 1877 950
rect 1911 916 1989 950
rect 2023 916 2505 950
rect 2539 916 2562 950
rect 30 907 2562 916
rect 0 65 3312 96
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
rect 3191 31 3312 65
rect 0 0 3312 31
<< labels >>
flabel metal1 258 991 338 1043 0 FreeSans 160 0 0 0 pr
port 1 nsew
flabel metal1 2194 991 2274 1043 0 FreeSans 160 0 0 0 vbp
port 2 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 vb
port 3 nsew
flabel metal1 0 2372 3312 2468 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 3312 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
