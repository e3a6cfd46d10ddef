magic
tech sky130A
magscale 1 2
timestamp 1797411286
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 3404 2468
<< nmos >>
rect 123 136 153 536
rect 219 136 249 536
rect 442 136 842 776
rect 923 136 953 776
rect 1019 136 1049 776
rect 1130 136 1530 776
rect 1586 136 1986 776
rect 2067 136 2097 776
rect 2163 136 2193 776
rect 2274 136 2674 776
rect 2730 136 3130 776
rect 3211 136 3241 776
<< pmos >>
rect 123 1927 153 2327
rect 219 1927 249 2327
rect 355 1927 385 2327
rect 451 1927 481 2327
rect 699 1727 729 2327
rect 922 2127 952 2327
<< ndiff >>
rect 385 764 442 776
rect 41 524 123 536
rect 41 148 53 524
rect 87 148 123 524
rect 41 136 123 148
rect 153 508 219 536
rect 153 148 164 508
rect 198 148 219 508
rect 153 136 219 148
rect 249 524 331 536
rect 249 148 285 524
rect 319 148 331 524
rect 249 136 331 148
rect 385 148 397 764
rect 431 148 442 764
rect 385 136 442 148
rect 842 764 923 776
rect 842 148 853 764
rect 887 148 923 764
rect 842 136 923 148
rect 953 748 1019 776
rect 953 148 964 748
rect 998 148 1019 748
rect 953 136 1019 148
rect 1049 764 1130 776
rect 1049 148 1085 764
rect 1119 148 1130 764
rect 1049 136 1130 148
rect 1530 764 1586 776
rect 1530 148 1541 764
rect 1575 148 1586 764
rect 1530 136 1586 148
rect 1986 764 2067 776
rect 1986 148 1997 764
rect 2031 148 2067 764
rect 1986 136 2067 148
rect 2097 748 2163 776
rect 2097 148 2108 748
rect 2142 148 2163 748
rect 2097 136 2163 148
rect 2193 764 2274 776
rect 2193 148 2229 764
rect 2263 148 2274 764
rect 2193 136 2274 148
rect 2674 764 2730 776
rect 2674 148 2685 764
rect 2719 148 2730 764
rect 2674 136 2730 148
rect 3130 764 3211 776
rect 3130 148 3141 764
rect 3175 148 3211 764
rect 3130 136 3211 148
rect 3241 748 3298 776
rect 3241 148 3252 748
rect 3286 148 3298 748
rect 3241 136 3298 148
<< pdiff >>
rect 41 2315 123 2327
rect 41 1939 53 2315
rect 87 1939 123 2315
rect 41 1927 123 1939
rect 153 2315 219 2327
rect 153 1955 164 2315
rect 198 1955 219 2315
rect 153 1927 219 1955
rect 249 2315 355 2327
rect 249 1939 285 2315
rect 319 1939 355 2315
rect 249 1927 355 1939
rect 385 2315 451 2327
rect 385 1955 396 2315
rect 430 1955 451 2315
rect 385 1927 451 1955
rect 481 2315 563 2327
rect 481 1939 517 2315
rect 551 1939 563 2315
rect 481 1927 563 1939
rect 617 2315 699 2327
rect 617 1739 629 2315
rect 663 1739 699 2315
rect 617 1727 699 1739
rect 729 2315 786 2327
rect 729 1755 740 2315
rect 774 1755 786 2315
rect 840 2315 922 2327
rect 840 2139 852 2315
rect 886 2139 922 2315
rect 840 2127 922 2139
rect 952 2315 1009 2327
rect 952 2155 963 2315
rect 997 2155 1009 2315
rect 952 2127 1009 2155
rect 729 1727 786 1755
<< ndiffc >>
rect 53 148 87 524
rect 164 148 198 508
rect 285 148 319 524
rect 397 148 431 764
rect 853 148 887 764
rect 964 148 998 748
rect 1085 148 1119 764
rect 1541 148 1575 764
rect 1997 148 2031 764
rect 2108 148 2142 748
rect 2229 148 2263 764
rect 2685 148 2719 764
rect 3141 148 3175 764
rect 3252 148 3286 748
<< pdiffc >>
rect 53 1939 87 2315
rect 164 1955 198 2315
rect 285 1939 319 2315
rect 396 1955 430 2315
rect 517 1939 551 2315
rect 629 1739 663 2315
rect 740 1755 774 2315
rect 852 2139 886 2315
rect 963 2155 997 2315
<< psubdiff >>
rect 36 65 3368 73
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
rect 3329 31 3368 65
rect 36 23 3368 31
<< nsubdiff >>
rect 36 2424 3368 2432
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
rect 3329 2390 3368 2424
rect 36 2382 3368 2390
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
<< poly >>
rect 123 2327 153 2353
rect 219 2327 249 2353
rect 355 2327 385 2353
rect 451 2327 481 2353
rect 699 2327 729 2353
rect 922 2327 952 2353
rect 123 1596 153 1927
rect 219 1596 249 1927
rect 355 1596 385 1927
rect 451 1596 481 1927
rect 699 1596 729 1727
rect 922 1596 952 2127
rect 111 1580 165 1596
rect 111 1546 121 1580
rect 155 1546 165 1580
rect 111 1530 165 1546
rect 207 1580 261 1596
rect 207 1546 217 1580
rect 251 1546 261 1580
rect 207 1530 261 1546
rect 343 1580 397 1596
rect 343 1546 353 1580
rect 387 1546 397 1580
rect 343 1530 397 1546
rect 439 1580 493 1596
rect 439 1546 449 1580
rect 483 1546 493 1580
rect 439 1530 493 1546
rect 687 1580 741 1596
rect 687 1546 697 1580
rect 731 1546 741 1580
rect 687 1530 741 1546
rect 910 1580 964 1596
rect 910 1546 920 1580
rect 954 1546 964 1580
rect 910 1530 964 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 207 908 261 924
rect 207 874 217 908
rect 251 874 261 908
rect 207 858 261 874
rect 442 908 842 924
rect 442 874 625 908
rect 659 874 842 908
rect 123 536 153 858
rect 219 536 249 858
rect 442 776 842 874
rect 911 908 965 924
rect 911 874 921 908
rect 955 874 965 908
rect 911 858 965 874
rect 1007 908 1061 924
rect 1007 874 1017 908
rect 1051 874 1061 908
rect 1007 858 1061 874
rect 1130 908 1530 924
rect 1130 874 1313 908
rect 1347 874 1530 908
rect 923 776 953 858
rect 1019 776 1049 858
rect 1130 776 1530 874
rect 1586 908 1986 924
rect 1586 874 1769 908
rect 1803 874 1986 908
rect 1586 776 1986 874
rect 2055 908 2109 924
rect 2055 874 2065 908
rect 2099 874 2109 908
rect 2055 858 2109 874
rect 2151 908 2205 924
rect 2151 874 2161 908
rect 2195 874 2205 908
rect 2151 858 2205 874
rect 2274 908 2674 924
rect 2274 874 2457 908
rect 2491 874 2674 908
rect 2067 776 2097 858
rect 2163 776 2193 858
rect 2274 776 2674 874
rect 2730 908 3130 924
rect 2730 874 2913 908
rect 2947 874 3130 908
rect 2730 776 3130 874
rect 3199 908 3253 924
rect 3199 874 3209 908
rect 3243 874 3253 908
rect 3199 858 3253 874
rect 3211 776 3241 858
rect 123 110 153 136
rect 219 110 249 136
rect 442 110 842 136
rect 923 110 953 136
rect 1019 110 1049 136
rect 1130 110 1530 136
rect 1586 110 1986 136
rect 2067 110 2097 136
rect 2163 110 2193 136
rect 2274 110 2674 136
rect 2730 110 3130 136
rect 3211 110 3241 136
<< polycont >>
rect 121 1546 155 1580
rect 217 1546 251 1580
rect 353 1546 387 1580
rect 449 1546 483 1580
rect 697 1546 731 1580
rect 920 1546 954 1580
rect 121 874 155 908
rect 217 874 251 908
rect 625 874 659 908
rect 921 874 955 908
rect 1017 874 1051 908
rect 1313 874 1347 908
rect 1769 874 1803 908
rect 2065 874 2099 908
rect 2161 874 2195 908
rect 2457 874 2491 908
rect 2913 874 2947 908
rect 3209 874 3243 908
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
rect 3329 2390 3368 2424
rect 53 2315 87 2331
rect 164 2315 198 2390
rect 164 1939 198 1955
rect 285 2315 319 2331
rect 396 2315 430 2390
rect 396 1939 430 1955
rect 517 2315 551 2331
rect 53 950 87 1939
rect 53 524 87 916
rect 121 1580 155 1596
rect 121 1034 155 1546
rect 121 908 155 1000
rect 121 858 155 874
rect 217 1580 251 1596
rect 217 1034 251 1546
rect 217 908 251 1000
rect 217 858 251 874
rect 285 950 319 1939
rect 353 1580 387 1596
rect 353 1034 387 1546
rect 449 1580 483 1596
rect 449 1034 483 1546
rect 387 1000 483 1034
rect 285 524 319 916
rect 53 132 87 148
rect 164 508 198 524
rect 164 65 198 148
rect 285 132 319 148
rect 397 764 431 1000
rect 517 950 551 1939
rect 629 2315 663 2331
rect 740 2315 774 2390
rect 740 1739 774 1755
rect 852 2315 886 2331
rect 963 2315 997 2390
rect 963 2139 997 2155
rect 629 1034 663 1739
rect 697 1580 731 1596
rect 697 1202 731 1546
rect 852 1118 886 2139
rect 920 1580 954 1596
rect 920 1202 954 1546
rect 954 1168 955 1202
rect 886 1084 887 1118
rect 625 908 659 916
rect 625 858 659 874
rect 397 132 431 148
rect 853 764 887 1084
rect 921 908 955 1168
rect 921 858 955 874
rect 1017 908 1051 1168
rect 1017 858 1051 874
rect 1085 764 1119 1084
rect 1313 908 1347 916
rect 1313 858 1347 874
rect 853 132 887 148
rect 964 748 998 764
rect 964 65 998 148
rect 1085 132 1119 148
rect 1541 764 1575 1000
rect 1769 908 1803 916
rect 1769 858 1803 874
rect 1541 132 1575 148
rect 1997 764 2031 1084
rect 2065 908 2099 1168
rect 2065 858 2099 874
rect 2161 908 2195 1168
rect 2161 858 2195 874
rect 2229 764 2263 1084
rect 2457 908 2491 916
rect 2457 858 2491 874
rect 1997 132 2031 148
rect 2108 748 2142 764
rect 2108 65 2142 148
rect 2229 132 2263 148
rect 2685 764 2719 1000
rect 2913 908 2947 916
rect 2913 858 2947 874
rect 2685 132 2719 148
rect 3141 764 3175 1084
rect 3209 908 3243 1168
rect 3209 858 3243 874
rect 3141 132 3175 148
rect 3252 748 3286 764
rect 3252 65 3286 148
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
rect 3329 31 3368 65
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
rect 53 916 87 950
rect 121 1000 155 1034
rect 217 1000 251 1034
rect 353 1000 387 1034
rect 285 916 319 950
rect 697 1168 731 1202
rect 920 1168 954 1202
rect 852 1084 886 1118
rect 629 1000 663 1034
rect 517 916 551 950
rect 625 916 659 950
rect 1017 1168 1051 1202
rect 2065 1168 2099 1202
rect 1085 1084 1119 1118
rect 1997 1084 2031 1118
rect 1541 1000 1575 1034
rect 1313 916 1347 950
rect 1769 916 1803 950
rect 2161 1168 2195 1202
rect 3209 1168 3243 1202
rect 2229 1084 2263 1118
rect 3141 1084 3175 1118
rect 2685 1000 2719 1034
rect 2457 916 2491 950
rect 2913 916 2947 950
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
<< metal1 >>
rect 0 2424 3404 2468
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
rect 3283 2390 3404 2424
rect 0 2372 3404 2390
rect 674 1202 3266 1211
rect 674 1168 697 1202
rect 731 1168 920 1202
rect 954 1168 1017 1202
rect 1051 1168 2065 1202
rect 2099 1168 2161 1202
rect 2195 1168 3209 1202
rect 3243 1168 3266 1202
rect 674 1159 3266 1168
rect 829 1118 3198 1127
rect 829 1084 852 1118
rect 886 1084 1085 1118
rect 1119 1084 1997 1118
rect 2031 1084 2229 1118
rect 2263 1084 3141 1118
rect 3175 1084 3198 1118
rect 829 1075 3198 1084
rect 98 1034 2742 1043
rect 98 1000 121 1034
rect 155 1000 217 1034
rect 251 1000 353 1034
rect 387 1000 629 1034
rect 663 1000 1541 1034
rect 1575 1000 2685 1034
rect 2719 1000 2742 1034
rect 98 991 2742 1000
rect 30 950 574 959
rect 30 916 53 950
rect 87 916 285 950
rect 319 916 517 950
rect 551 916 574 950
rect 30 907 574 916
rect 602 950 2970 959
rect 602 916 625 950
rect 659 916 1313 950
rect 1347 916 1769 950
rect 1803 916 2457 950
rect 2491 916 2913 950
rect 2947 916 2970 950
rect 602 907 2970 916
rect 0 65 3404 96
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
rect 3283 31 3404 65
rect 0 0 3404 31
<< labels >>
flabel metal1 674 1159 754 1211 0 FreeSans 160 0 0 0 in
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 out
port 2 nsew
flabel metal1 98 991 178 1043 0 FreeSans 160 0 0 0 x
port 3 nsew
flabel metal1 602 907 682 959 0 FreeSans 160 0 0 0 vbias
port 4 nsew
flabel metal1 0 2372 3404 2468 0 FreeSans 160 0 0 0 vdd
port 5 nsew
flabel metal1 0 0 3404 96 0 FreeSans 160 0 0 0 vss
port 6 nsew
<< end >>
