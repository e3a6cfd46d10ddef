magic
tech sky130A
magscale 1 2
timestamp 1797406464
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1843 3864 2720
<< nmos >>
rect 164 136 204 836
rect 348 136 388 836
rect 532 136 572 836
rect 716 136 756 836
rect 2004 136 2044 836
rect 2188 136 2228 836
rect 2372 136 2412 836
rect 2556 136 2596 836
rect 3476 136 3516 304
rect 3660 136 3700 304
<< pmos >>
rect 164 1879 204 2579
rect 348 1879 388 2579
rect 532 1879 572 2579
rect 716 1879 756 2579
rect 900 1879 940 2579
rect 1084 1879 1124 2579
rect 1268 1879 1308 2579
rect 1452 1879 1492 2579
rect 1820 1879 1860 2579
rect 2004 1879 2044 2579
rect 2188 1879 2228 2579
rect 2372 1879 2412 2579
rect 2556 1879 2596 2579
rect 2740 1879 2780 2579
rect 2924 1879 2964 2579
rect 3108 1879 3148 2579
rect 3476 2411 3516 2579
rect 3660 2411 3700 2579
<< ndiff >>
rect 63 824 164 836
rect 63 148 75 824
rect 109 148 164 824
rect 63 136 164 148
rect 204 136 348 836
rect 388 824 532 836
rect 388 148 443 824
rect 477 148 532 824
rect 388 136 532 148
rect 572 136 716 836
rect 756 824 857 836
rect 756 148 811 824
rect 845 148 857 824
rect 756 136 857 148
rect 1903 824 2004 836
rect 1903 148 1915 824
rect 1949 148 2004 824
rect 1903 136 2004 148
rect 2044 136 2188 836
rect 2228 824 2372 836
rect 2228 148 2283 824
rect 2317 148 2372 824
rect 2228 136 2372 148
rect 2412 136 2556 836
rect 2596 824 2697 836
rect 2596 148 2651 824
rect 2685 148 2697 824
rect 2596 136 2697 148
rect 3375 292 3476 304
rect 3375 148 3387 292
rect 3421 148 3476 292
rect 3375 136 3476 148
rect 3516 292 3660 304
rect 3516 148 3571 292
rect 3605 148 3660 292
rect 3516 136 3660 148
rect 3700 292 3801 304
rect 3700 148 3755 292
rect 3789 148 3801 292
rect 3700 136 3801 148
<< pdiff >>
rect 63 2567 164 2579
rect 63 1891 75 2567
rect 109 1891 164 2567
rect 63 1879 164 1891
rect 204 2567 348 2579
rect 204 1891 259 2567
rect 293 1891 348 2567
rect 204 1879 348 1891
rect 388 2567 532 2579
rect 388 1891 443 2567
rect 477 1891 532 2567
rect 388 1879 532 1891
rect 572 2567 716 2579
rect 572 1891 627 2567
rect 661 1891 716 2567
rect 572 1879 716 1891
rect 756 2567 900 2579
rect 756 1891 811 2567
rect 845 1891 900 2567
rect 756 1879 900 1891
rect 940 2567 1084 2579
rect 940 1891 995 2567
rect 1029 1891 1084 2567
rect 940 1879 1084 1891
rect 1124 2567 1268 2579
rect 1124 1891 1179 2567
rect 1213 1891 1268 2567
rect 1124 1879 1268 1891
rect 1308 2567 1452 2579
rect 1308 1891 1363 2567
rect 1397 1891 1452 2567
rect 1308 1879 1452 1891
rect 1492 2567 1593 2579
rect 1492 1891 1547 2567
rect 1581 1891 1593 2567
rect 1492 1879 1593 1891
rect 1719 2567 1820 2579
rect 1719 1891 1731 2567
rect 1765 1891 1820 2567
rect 1719 1879 1820 1891
rect 1860 2567 2004 2579
rect 1860 1891 1915 2567
rect 1949 1891 2004 2567
rect 1860 1879 2004 1891
rect 2044 2567 2188 2579
rect 2044 1891 2099 2567
rect 2133 1891 2188 2567
rect 2044 1879 2188 1891
rect 2228 2567 2372 2579
rect 2228 1891 2283 2567
rect 2317 1891 2372 2567
rect 2228 1879 2372 1891
rect 2412 2567 2556 2579
rect 2412 1891 2467 2567
rect 2501 1891 2556 2567
rect 2412 1879 2556 1891
rect 2596 2567 2740 2579
rect 2596 1891 2651 2567
rect 2685 1891 2740 2567
rect 2596 1879 2740 1891
rect 2780 2567 2924 2579
rect 2780 1891 2835 2567
rect 2869 1891 2924 2567
rect 2780 1879 2924 1891
rect 2964 2567 3108 2579
rect 2964 1891 3019 2567
rect 3053 1891 3108 2567
rect 2964 1879 3108 1891
rect 3148 2567 3249 2579
rect 3148 1891 3203 2567
rect 3237 1891 3249 2567
rect 3375 2567 3476 2579
rect 3375 2423 3387 2567
rect 3421 2423 3476 2567
rect 3375 2411 3476 2423
rect 3516 2567 3660 2579
rect 3516 2423 3571 2567
rect 3605 2423 3660 2567
rect 3516 2411 3660 2423
rect 3700 2567 3801 2579
rect 3700 2423 3755 2567
rect 3789 2423 3801 2567
rect 3700 2411 3801 2423
rect 3148 1879 3249 1891
<< ndiffc >>
rect 75 148 109 824
rect 443 148 477 824
rect 811 148 845 824
rect 1915 148 1949 824
rect 2283 148 2317 824
rect 2651 148 2685 824
rect 3387 148 3421 292
rect 3571 148 3605 292
rect 3755 148 3789 292
<< pdiffc >>
rect 75 1891 109 2567
rect 259 1891 293 2567
rect 443 1891 477 2567
rect 627 1891 661 2567
rect 811 1891 845 2567
rect 995 1891 1029 2567
rect 1179 1891 1213 2567
rect 1363 1891 1397 2567
rect 1547 1891 1581 2567
rect 1731 1891 1765 2567
rect 1915 1891 1949 2567
rect 2099 1891 2133 2567
rect 2283 1891 2317 2567
rect 2467 1891 2501 2567
rect 2651 1891 2685 2567
rect 2835 1891 2869 2567
rect 3019 1891 3053 2567
rect 3203 1891 3237 2567
rect 3387 2423 3421 2567
rect 3571 2423 3605 2567
rect 3755 2423 3789 2567
<< psubdiff >>
rect 36 65 3828 73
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
rect 3789 31 3828 65
rect 36 23 3828 31
<< nsubdiff >>
rect 36 2676 3828 2684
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
rect 1581 2642 1639 2676
rect 1673 2642 1731 2676
rect 1765 2642 1823 2676
rect 1857 2642 1915 2676
rect 1949 2642 2007 2676
rect 2041 2642 2099 2676
rect 2133 2642 2191 2676
rect 2225 2642 2283 2676
rect 2317 2642 2375 2676
rect 2409 2642 2467 2676
rect 2501 2642 2559 2676
rect 2593 2642 2651 2676
rect 2685 2642 2743 2676
rect 2777 2642 2835 2676
rect 2869 2642 2927 2676
rect 2961 2642 3019 2676
rect 3053 2642 3111 2676
rect 3145 2642 3203 2676
rect 3237 2642 3295 2676
rect 3329 2642 3387 2676
rect 3421 2642 3479 2676
rect 3513 2642 3571 2676
rect 3605 2642 3663 2676
rect 3697 2642 3755 2676
rect 3789 2642 3828 2676
rect 36 2634 3828 2642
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
rect 1639 2642 1673 2676
rect 1731 2642 1765 2676
rect 1823 2642 1857 2676
rect 1915 2642 1949 2676
rect 2007 2642 2041 2676
rect 2099 2642 2133 2676
rect 2191 2642 2225 2676
rect 2283 2642 2317 2676
rect 2375 2642 2409 2676
rect 2467 2642 2501 2676
rect 2559 2642 2593 2676
rect 2651 2642 2685 2676
rect 2743 2642 2777 2676
rect 2835 2642 2869 2676
rect 2927 2642 2961 2676
rect 3019 2642 3053 2676
rect 3111 2642 3145 2676
rect 3203 2642 3237 2676
rect 3295 2642 3329 2676
rect 3387 2642 3421 2676
rect 3479 2642 3513 2676
rect 3571 2642 3605 2676
rect 3663 2642 3697 2676
rect 3755 2642 3789 2676
<< poly >>
rect 164 2579 204 2605
rect 348 2579 388 2605
rect 532 2579 572 2605
rect 716 2579 756 2605
rect 900 2579 940 2605
rect 1084 2579 1124 2605
rect 1268 2579 1308 2605
rect 1452 2579 1492 2605
rect 1820 2579 1860 2605
rect 2004 2579 2044 2605
rect 2188 2579 2228 2605
rect 2372 2579 2412 2605
rect 2556 2579 2596 2605
rect 2740 2579 2780 2605
rect 2924 2579 2964 2605
rect 3108 2579 3148 2605
rect 3476 2579 3516 2605
rect 3660 2579 3700 2605
rect 164 1848 204 1879
rect 348 1848 388 1879
rect 532 1848 572 1879
rect 716 1848 756 1879
rect 900 1848 940 1879
rect 1084 1848 1124 1879
rect 1268 1848 1308 1879
rect 1452 1848 1492 1879
rect 1820 1848 1860 1879
rect 2004 1848 2044 1879
rect 2188 1848 2228 1879
rect 2372 1848 2412 1879
rect 2556 1848 2596 1879
rect 2740 1848 2780 1879
rect 2924 1848 2964 1879
rect 3108 1848 3148 1879
rect 3476 1848 3516 2411
rect 3660 1848 3700 2411
rect 157 1832 211 1848
rect 157 1798 167 1832
rect 201 1798 211 1832
rect 157 1782 211 1798
rect 341 1832 395 1848
rect 341 1798 351 1832
rect 385 1798 395 1832
rect 341 1782 395 1798
rect 525 1832 579 1848
rect 525 1798 535 1832
rect 569 1798 579 1832
rect 525 1782 579 1798
rect 709 1832 763 1848
rect 709 1798 719 1832
rect 753 1798 763 1832
rect 709 1782 763 1798
rect 893 1832 947 1848
rect 893 1798 903 1832
rect 937 1798 947 1832
rect 893 1782 947 1798
rect 1077 1832 1131 1848
rect 1077 1798 1087 1832
rect 1121 1798 1131 1832
rect 1077 1782 1131 1798
rect 1261 1832 1315 1848
rect 1261 1798 1271 1832
rect 1305 1798 1315 1832
rect 1261 1782 1315 1798
rect 1445 1832 1499 1848
rect 1445 1798 1455 1832
rect 1489 1798 1499 1832
rect 1445 1782 1499 1798
rect 1813 1832 1867 1848
rect 1813 1798 1823 1832
rect 1857 1798 1867 1832
rect 1813 1782 1867 1798
rect 1997 1832 2051 1848
rect 1997 1798 2007 1832
rect 2041 1798 2051 1832
rect 1997 1782 2051 1798
rect 2181 1832 2235 1848
rect 2181 1798 2191 1832
rect 2225 1798 2235 1832
rect 2181 1782 2235 1798
rect 2365 1832 2419 1848
rect 2365 1798 2375 1832
rect 2409 1798 2419 1832
rect 2365 1782 2419 1798
rect 2549 1832 2603 1848
rect 2549 1798 2559 1832
rect 2593 1798 2603 1832
rect 2549 1782 2603 1798
rect 2733 1832 2787 1848
rect 2733 1798 2743 1832
rect 2777 1798 2787 1832
rect 2733 1782 2787 1798
rect 2917 1832 2971 1848
rect 2917 1798 2927 1832
rect 2961 1798 2971 1832
rect 2917 1782 2971 1798
rect 3101 1832 3155 1848
rect 3101 1798 3111 1832
rect 3145 1798 3155 1832
rect 3101 1782 3155 1798
rect 3469 1832 3523 1848
rect 3469 1798 3479 1832
rect 3513 1798 3523 1832
rect 3469 1782 3523 1798
rect 3653 1832 3707 1848
rect 3653 1798 3663 1832
rect 3697 1798 3707 1832
rect 3653 1782 3707 1798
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
rect 1997 908 2051 924
rect 1997 874 2007 908
rect 2041 874 2051 908
rect 1997 858 2051 874
rect 2181 908 2235 924
rect 2181 874 2191 908
rect 2225 874 2235 908
rect 2181 858 2235 874
rect 2365 908 2419 924
rect 2365 874 2375 908
rect 2409 874 2419 908
rect 2365 858 2419 874
rect 2549 908 2603 924
rect 2549 874 2559 908
rect 2593 874 2603 908
rect 2549 858 2603 874
rect 3469 908 3523 924
rect 3469 874 3479 908
rect 3513 874 3523 908
rect 3469 858 3523 874
rect 3653 908 3707 924
rect 3653 874 3663 908
rect 3697 874 3707 908
rect 3653 858 3707 874
rect 164 836 204 858
rect 348 836 388 858
rect 532 836 572 858
rect 716 836 756 858
rect 2004 836 2044 858
rect 2188 836 2228 858
rect 2372 836 2412 858
rect 2556 836 2596 858
rect 3476 304 3516 858
rect 3660 304 3700 858
rect 164 110 204 136
rect 348 110 388 136
rect 532 110 572 136
rect 716 110 756 136
rect 2004 110 2044 136
rect 2188 110 2228 136
rect 2372 110 2412 136
rect 2556 110 2596 136
rect 3476 110 3516 136
rect 3660 110 3700 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 535 1798 569 1832
rect 719 1798 753 1832
rect 903 1798 937 1832
rect 1087 1798 1121 1832
rect 1271 1798 1305 1832
rect 1455 1798 1489 1832
rect 1823 1798 1857 1832
rect 2007 1798 2041 1832
rect 2191 1798 2225 1832
rect 2375 1798 2409 1832
rect 2559 1798 2593 1832
rect 2743 1798 2777 1832
rect 2927 1798 2961 1832
rect 3111 1798 3145 1832
rect 3479 1798 3513 1832
rect 3663 1798 3697 1832
rect 167 874 201 908
rect 351 874 385 908
rect 535 874 569 908
rect 719 874 753 908
rect 2007 874 2041 908
rect 2191 874 2225 908
rect 2375 874 2409 908
rect 2559 874 2593 908
rect 3479 874 3513 908
rect 3663 874 3697 908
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
rect 1581 2642 1593 2676
rect 1627 2642 1639 2676
rect 1673 2642 1685 2676
rect 1719 2642 1731 2676
rect 1765 2642 1777 2676
rect 1811 2642 1823 2676
rect 1857 2642 1869 2676
rect 1903 2642 1915 2676
rect 1949 2642 1961 2676
rect 1995 2642 2007 2676
rect 2041 2642 2053 2676
rect 2087 2642 2099 2676
rect 2133 2642 2145 2676
rect 2179 2642 2191 2676
rect 2225 2642 2237 2676
rect 2271 2642 2283 2676
rect 2317 2642 2329 2676
rect 2363 2642 2375 2676
rect 2409 2642 2421 2676
rect 2455 2642 2467 2676
rect 2501 2642 2513 2676
rect 2547 2642 2559 2676
rect 2593 2642 2605 2676
rect 2639 2642 2651 2676
rect 2685 2642 2697 2676
rect 2731 2642 2743 2676
rect 2777 2642 2789 2676
rect 2823 2642 2835 2676
rect 2869 2642 2881 2676
rect 2915 2642 2927 2676
rect 2961 2642 2973 2676
rect 3007 2642 3019 2676
rect 3053 2642 3065 2676
rect 3099 2642 3111 2676
rect 3145 2642 3157 2676
rect 3191 2642 3203 2676
rect 3237 2642 3249 2676
rect 3283 2642 3295 2676
rect 3329 2642 3341 2676
rect 3375 2642 3387 2676
rect 3421 2642 3433 2676
rect 3467 2642 3479 2676
rect 3513 2642 3525 2676
rect 3559 2642 3571 2676
rect 3605 2642 3617 2676
rect 3651 2642 3663 2676
rect 3697 2642 3709 2676
rect 3743 2642 3755 2676
rect 3789 2642 3828 2676
rect 75 2567 109 2583
rect 75 1034 109 1891
rect 259 2567 293 2642
rect 259 1875 293 1891
rect 443 2567 477 2583
rect 167 1832 201 1848
rect 167 1370 201 1798
rect 351 1832 385 1848
rect 351 1370 385 1798
rect 75 824 109 916
rect 167 908 201 1336
rect 167 858 201 874
rect 351 908 385 1252
rect 443 1034 477 1891
rect 627 2567 661 2642
rect 627 1875 661 1891
rect 811 2567 845 2583
rect 535 1832 569 1848
rect 535 1286 569 1798
rect 719 1832 753 1848
rect 719 1286 753 1798
rect 351 858 385 874
rect 535 908 569 1084
rect 535 858 569 874
rect 719 908 753 1168
rect 811 1034 845 1891
rect 995 2567 1029 2583
rect 903 1832 937 1848
rect 903 1202 937 1798
rect 995 950 1029 1891
rect 1179 2567 1213 2583
rect 1087 1832 1121 1848
rect 1087 1202 1121 1798
rect 1179 1034 1213 1891
rect 1363 2567 1397 2583
rect 1271 1832 1305 1848
rect 1271 1118 1305 1798
rect 719 858 753 874
rect 1363 950 1397 1891
rect 1547 2567 1581 2583
rect 1455 1832 1489 1848
rect 1455 1118 1489 1798
rect 1547 1034 1581 1891
rect 1731 2567 1765 2583
rect 1731 1034 1765 1891
rect 1915 2567 1949 2642
rect 1915 1875 1949 1891
rect 2099 2567 2133 2583
rect 1823 1832 1857 1848
rect 1823 1202 1857 1798
rect 2007 1832 2041 1848
rect 75 132 109 148
rect 443 824 477 840
rect 443 65 477 148
rect 811 824 845 916
rect 811 132 845 148
rect 1915 824 1949 1336
rect 2007 1202 2041 1798
rect 2007 908 2041 1168
rect 2099 1034 2133 1891
rect 2283 2567 2317 2642
rect 2283 1875 2317 1891
rect 2467 2567 2501 2583
rect 2191 1832 2225 1848
rect 2191 1286 2225 1798
rect 2375 1832 2409 1848
rect 2375 1286 2409 1798
rect 2007 858 2041 874
rect 2191 908 2225 1252
rect 2191 858 2225 874
rect 2375 908 2409 1084
rect 2467 1034 2501 1891
rect 2651 2567 2685 2583
rect 2559 1832 2593 1848
rect 2559 1202 2593 1798
rect 2375 858 2409 874
rect 2559 908 2593 1168
rect 2559 858 2593 874
rect 2651 1370 2685 1891
rect 2835 2567 2869 2583
rect 1915 132 1949 148
rect 2283 824 2317 840
rect 2283 65 2317 148
rect 2651 824 2685 1336
rect 2743 1832 2777 1848
rect 2743 1202 2777 1798
rect 2835 1034 2869 1891
rect 3019 2567 3053 2583
rect 2927 1832 2961 1848
rect 2927 1118 2961 1798
rect 3019 1370 3053 1891
rect 3203 2567 3237 2583
rect 3111 1832 3145 1848
rect 3111 1118 3145 1798
rect 3203 1034 3237 1891
rect 3387 2567 3421 2583
rect 3387 1370 3421 2423
rect 3571 2567 3605 2642
rect 3571 2407 3605 2423
rect 3755 2567 3789 2583
rect 2651 132 2685 148
rect 3387 292 3421 1336
rect 3479 1832 3513 1848
rect 3479 950 3513 1798
rect 3479 908 3513 916
rect 3479 858 3513 874
rect 3663 1832 3697 1848
rect 3663 1370 3697 1798
rect 3663 908 3697 1336
rect 3663 858 3697 874
rect 3755 950 3789 2423
rect 3387 132 3421 148
rect 3571 292 3605 308
rect 3571 65 3605 148
rect 3755 292 3789 916
rect 3755 132 3789 148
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
rect 3789 31 3828 65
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
rect 1593 2642 1627 2676
rect 1685 2642 1719 2676
rect 1777 2642 1811 2676
rect 1869 2642 1903 2676
rect 1961 2642 1995 2676
rect 2053 2642 2087 2676
rect 2145 2642 2179 2676
rect 2237 2642 2271 2676
rect 2329 2642 2363 2676
rect 2421 2642 2455 2676
rect 2513 2642 2547 2676
rect 2605 2642 2639 2676
rect 2697 2642 2731 2676
rect 2789 2642 2823 2676
rect 2881 2642 2915 2676
rect 2973 2642 3007 2676
rect 3065 2642 3099 2676
rect 3157 2642 3191 2676
rect 3249 2642 3283 2676
rect 3341 2642 3375 2676
rect 3433 2642 3467 2676
rect 3525 2642 3559 2676
rect 3617 2642 3651 2676
rect 3709 2642 3743 2676
rect 75 1000 109 1034
rect 167 1336 201 1370
rect 351 1336 385 1370
rect 75 916 109 950
rect 351 1252 385 1286
rect 535 1252 569 1286
rect 719 1252 753 1286
rect 719 1168 753 1202
rect 443 1000 477 1034
rect 535 1084 569 1118
rect 903 1168 937 1202
rect 811 1000 845 1034
rect 1087 1168 1121 1202
rect 1271 1084 1305 1118
rect 1179 1000 1213 1034
rect 811 916 845 950
rect 995 916 1029 950
rect 1455 1084 1489 1118
rect 1547 1000 1581 1034
rect 1823 1168 1857 1202
rect 1915 1336 1949 1370
rect 1731 1000 1765 1034
rect 1363 916 1397 950
rect 2007 1168 2041 1202
rect 2099 1000 2133 1034
rect 2191 1252 2225 1286
rect 2375 1252 2409 1286
rect 2375 1084 2409 1118
rect 2467 1000 2501 1034
rect 2559 1168 2593 1202
rect 2651 1336 2685 1370
rect 2743 1168 2777 1202
rect 3019 1336 3053 1370
rect 2927 1084 2961 1118
rect 3111 1084 3145 1118
rect 2835 1000 2869 1034
rect 3203 1000 3237 1034
rect 3387 1336 3421 1370
rect 3479 916 3513 950
rect 3663 1336 3697 1370
rect 3755 916 3789 950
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
<< metal1 >>
rect 0 2676 3864 2720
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
rect 1535 2642 1593 2676
rect 1627 2642 1685 2676
rect 1719 2642 1777 2676
rect 1811 2642 1869 2676
rect 1903 2642 1961 2676
rect 1995 2642 2053 2676
rect 2087 2642 2145 2676
rect 2179 2642 2237 2676
rect 2271 2642 2329 2676
rect 2363 2642 2421 2676
rect 2455 2642 2513 2676
rect 2547 2642 2605 2676
rect 2639 2642 2697 2676
rect 2731 2642 2789 2676
rect 2823 2642 2881 2676
rect 2915 2642 2973 2676
rect 3007 2642 3065 2676
rect 3099 2642 3157 2676
rect 3191 2642 3249 2676
rect 3283 2642 3341 2676
rect 3375 2642 3433 2676
rect 3467 2642 3525 2676
rect 3559 2642 3617 2676
rect 3651 2642 3709 2676
rect 3743 2642 3864 2676
rect 0 2624 3864 2642
rect 106 1370 446 1379
rect 106 1336 167 1370
rect 201 1336 351 1370
rect 385 1336 446 1370
rect 106 1327 446 1336
rect 1854 1370 3758 1379
rect 1854 1336 1915 1370
rect 1949 1336 2651 1370
rect 2685 1336 3019 1370
rect 3053 1336 3387 1370
rect 3421 1336 3663 1370
rect 3697 1336 3758 1370
rect 1854 1327 3758 1336
rect 290 1286 2470 1295
rect 290 1252 351 1286
rect 385 1252 535 1286
rect 569 1252 719 1286
rect 753 1252 2191 1286
rect 2225 1252 2375 1286
rect 2409 1252 2470 1286
rect 290 1243 2470 1252
rect 658 1202 1182 1211
rect 658 1168 719 1202
rect 753 1168 903 1202
rect 937 1168 1087 1202
rect 1121 1168 1182 1202
rect 658 1159 1182 1168
rect 1762 1202 2102 1211
rect 1762 1168 1823 1202
rect 1857 1168 2007 1202
rect 2041 1168 2102 1202
rect 1762 1159 2102 1168
rect 2498 1202 2838 1211
rect 2498 1168 2559 1202
rect 2593 1168 2743 1202
rect 2777 1168 2838 1202
rect 2498 1159 2838 1168
rect 474 1118 3206 1127
rect 474 1084 535 1118
rect 569 1084 1271 1118
rect 1305 1084 1455 1118
rect 1489 1084 2375 1118
rect 2409 1084 2927 1118
rect 2961 1084 3111 1118
rect 3145 1084 3206 1118
rect 474 1075 3206 1084
rect 14 1034 1642 1043
rect 14 1000 75 1034
rect 109 1000 443 1034
rect 477 1000 811 1034
rect 845 1000 1179 1034
rect 1213 1000 1547 1034
rect 1581 1000 1642 1034
rect 14 991 1642 1000
rect 1670 1034 3298 1043
rect 1670 1000 1731 1034
rect 1765 1000 2099 1034
rect 2133 1000 2467 1034
rect 2501 1000 2835 1034
rect 2869 1000 3203 1034
rect 3237 1000 3298 1034
rect 1670 991 3298 1000
rect 14 950 3850 959
rect 14 916 75 950
rect 109 916 811 950
rect 845 916 995 950
rect 1029 916 1363 950
rect 1397 916 3479 950
rect 3513 916 3755 950
rect 3789 916 3850 950
rect 14 907 3850 916
rect 0 65 3864 96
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
rect 3743 31 3864 65
rect 0 0 3864 31
<< labels >>
flabel metal1 1762 1159 1842 1211 0 FreeSans 160 0 0 0 in1p
port 1 nsew
flabel metal1 106 1327 186 1379 0 FreeSans 160 0 0 0 in1n
port 2 nsew
flabel metal1 2498 1159 2578 1211 0 FreeSans 160 0 0 0 in2p
port 3 nsew
flabel metal1 658 1159 738 1211 0 FreeSans 160 0 0 0 in2n
port 4 nsew
flabel metal1 474 1075 554 1127 0 FreeSans 160 0 0 0 s
port 5 nsew
flabel metal1 290 1243 370 1295 0 FreeSans 160 0 0 0 sn
port 6 nsew
flabel metal1 14 907 94 959 0 FreeSans 160 0 0 0 outp
port 7 nsew
flabel metal1 1854 1327 1934 1379 0 FreeSans 160 0 0 0 outn
port 8 nsew
flabel metal1 0 2624 3864 2720 0 FreeSans 160 0 0 0 vdd
port 9 nsew
flabel metal1 0 0 3864 96 0 FreeSans 160 0 0 0 vss
port 10 nsew
<< end >>
