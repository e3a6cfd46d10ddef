magic
tech sky130A
magscale 1 2
timestamp 1797406468
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1843 3128 2720
<< nmos >>
rect 169 136 199 808
rect 353 136 383 808
rect 537 136 567 808
rect 721 136 751 808
rect 905 136 935 808
rect 1089 136 1119 808
rect 1273 136 1303 808
rect 1457 136 1487 808
<< pmos >>
rect 169 1907 199 2579
rect 353 1907 383 2579
rect 537 1907 567 2579
rect 721 1907 751 2579
rect 905 1907 935 2579
rect 1089 1907 1119 2579
rect 1273 1907 1303 2579
rect 1457 1907 1487 2579
rect 1641 1907 1671 2579
rect 1825 1907 1855 2579
rect 2009 1907 2039 2579
rect 2193 1907 2223 2579
rect 2377 1907 2407 2579
rect 2561 1907 2591 2579
rect 2745 1907 2775 2579
rect 2929 1907 2959 2579
<< ndiff >>
rect 63 796 169 808
rect 63 148 75 796
rect 109 148 169 796
rect 63 136 169 148
rect 199 796 353 808
rect 199 148 259 796
rect 293 148 353 796
rect 199 136 353 148
rect 383 796 537 808
rect 383 148 443 796
rect 477 148 537 796
rect 383 136 537 148
rect 567 796 721 808
rect 567 148 627 796
rect 661 148 721 796
rect 567 136 721 148
rect 751 796 905 808
rect 751 148 811 796
rect 845 148 905 796
rect 751 136 905 148
rect 935 796 1089 808
rect 935 148 995 796
rect 1029 148 1089 796
rect 935 136 1089 148
rect 1119 796 1273 808
rect 1119 148 1179 796
rect 1213 148 1273 796
rect 1119 136 1273 148
rect 1303 796 1457 808
rect 1303 148 1363 796
rect 1397 148 1457 796
rect 1303 136 1457 148
rect 1487 796 1593 808
rect 1487 148 1547 796
rect 1581 148 1593 796
rect 1487 136 1593 148
<< pdiff >>
rect 63 2567 169 2579
rect 63 1919 75 2567
rect 109 1919 169 2567
rect 63 1907 169 1919
rect 199 2567 353 2579
rect 199 1919 259 2567
rect 293 1919 353 2567
rect 199 1907 353 1919
rect 383 2567 537 2579
rect 383 1919 443 2567
rect 477 1919 537 2567
rect 383 1907 537 1919
rect 567 2567 721 2579
rect 567 1919 627 2567
rect 661 1919 721 2567
rect 567 1907 721 1919
rect 751 2567 905 2579
rect 751 1919 811 2567
rect 845 1919 905 2567
rect 751 1907 905 1919
rect 935 2567 1089 2579
rect 935 1919 995 2567
rect 1029 1919 1089 2567
rect 935 1907 1089 1919
rect 1119 2567 1273 2579
rect 1119 1919 1179 2567
rect 1213 1919 1273 2567
rect 1119 1907 1273 1919
rect 1303 2567 1457 2579
rect 1303 1919 1363 2567
rect 1397 1919 1457 2567
rect 1303 1907 1457 1919
rect 1487 2567 1641 2579
rect 1487 1919 1547 2567
rect 1581 1919 1641 2567
rect 1487 1907 1641 1919
rect 1671 2567 1825 2579
rect 1671 1919 1731 2567
rect 1765 1919 1825 2567
rect 1671 1907 1825 1919
rect 1855 2567 2009 2579
rect 1855 1919 1915 2567
rect 1949 1919 2009 2567
rect 1855 1907 2009 1919
rect 2039 2567 2193 2579
rect 2039 1919 2099 2567
rect 2133 1919 2193 2567
rect 2039 1907 2193 1919
rect 2223 2567 2377 2579
rect 2223 1919 2283 2567
rect 2317 1919 2377 2567
rect 2223 1907 2377 1919
rect 2407 2567 2561 2579
rect 2407 1919 2467 2567
rect 2501 1919 2561 2567
rect 2407 1907 2561 1919
rect 2591 2567 2745 2579
rect 2591 1919 2651 2567
rect 2685 1919 2745 2567
rect 2591 1907 2745 1919
rect 2775 2567 2929 2579
rect 2775 1919 2835 2567
rect 2869 1919 2929 2567
rect 2775 1907 2929 1919
rect 2959 2567 3065 2579
rect 2959 1919 3019 2567
rect 3053 1919 3065 2567
rect 2959 1907 3065 1919
<< ndiffc >>
rect 75 148 109 796
rect 259 148 293 796
rect 443 148 477 796
rect 627 148 661 796
rect 811 148 845 796
rect 995 148 1029 796
rect 1179 148 1213 796
rect 1363 148 1397 796
rect 1547 148 1581 796
<< pdiffc >>
rect 75 1919 109 2567
rect 259 1919 293 2567
rect 443 1919 477 2567
rect 627 1919 661 2567
rect 811 1919 845 2567
rect 995 1919 1029 2567
rect 1179 1919 1213 2567
rect 1363 1919 1397 2567
rect 1547 1919 1581 2567
rect 1731 1919 1765 2567
rect 1915 1919 1949 2567
rect 2099 1919 2133 2567
rect 2283 1919 2317 2567
rect 2467 1919 2501 2567
rect 2651 1919 2685 2567
rect 2835 1919 2869 2567
rect 3019 1919 3053 2567
<< psubdiff >>
rect 36 65 3092 73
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
rect 3053 31 3092 65
rect 36 23 3092 31
<< nsubdiff >>
rect 36 2676 3092 2684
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
rect 3053 2642 3092 2676
rect 36 2634 3092 2642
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
<< poly >>
rect 169 2579 199 2605
rect 353 2579 383 2605
rect 537 2579 567 2605
rect 721 2579 751 2605
rect 905 2579 935 2605
rect 1089 2579 1119 2605
rect 1273 2579 1303 2605
rect 1457 2579 1487 2605
rect 1641 2579 1671 2605
rect 1825 2579 1855 2605
rect 2009 2579 2039 2605
rect 2193 2579 2223 2605
rect 2377 2579 2407 2605
rect 2561 2579 2591 2605
rect 2745 2579 2775 2605
rect 2929 2579 2959 2605
rect 169 1848 199 1907
rect 353 1848 383 1907
rect 537 1848 567 1907
rect 721 1848 751 1907
rect 905 1848 935 1907
rect 1089 1848 1119 1907
rect 1273 1848 1303 1907
rect 1457 1848 1487 1907
rect 1641 1848 1671 1907
rect 1825 1848 1855 1907
rect 2009 1848 2039 1907
rect 2193 1848 2223 1907
rect 2377 1848 2407 1907
rect 2561 1848 2591 1907
rect 2745 1848 2775 1907
rect 2929 1848 2959 1907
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
rect 1629 1832 1683 1848
rect 1629 1798 1639 1832
rect 1673 1798 1683 1832
rect 1629 1782 1683 1798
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
rect 893 908 947 924
rect 893 874 903 908
rect 937 874 947 908
rect 893 858 947 874
rect 1077 908 1131 924
rect 1077 874 1087 908
rect 1121 874 1131 908
rect 1077 858 1131 874
rect 1261 908 1315 924
rect 1261 874 1271 908
rect 1305 874 1315 908
rect 1261 858 1315 874
rect 1445 908 1499 924
rect 1445 874 1455 908
rect 1489 874 1499 908
rect 1445 858 1499 874
rect 169 808 199 858
rect 353 808 383 858
rect 537 808 567 858
rect 721 808 751 858
rect 905 808 935 858
rect 1089 808 1119 858
rect 1273 808 1303 858
rect 1457 808 1487 858
rect 169 110 199 136
rect 353 110 383 136
rect 537 110 567 136
rect 721 110 751 136
rect 905 110 935 136
rect 1089 110 1119 136
rect 1273 110 1303 136
rect 1457 110 1487 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 535 1798 569 1832
rect 719 1798 753 1832
rect 903 1798 937 1832
rect 1087 1798 1121 1832
rect 1271 1798 1305 1832
rect 1455 1798 1489 1832
rect 1639 1798 1673 1832
rect 1823 1798 1857 1832
rect 2007 1798 2041 1832
rect 2191 1798 2225 1832
rect 2375 1798 2409 1832
rect 2559 1798 2593 1832
rect 2743 1798 2777 1832
rect 2927 1798 2961 1832
rect 167 874 201 908
rect 351 874 385 908
rect 535 874 569 908
rect 719 874 753 908
rect 903 874 937 908
rect 1087 874 1121 908
rect 1271 874 1305 908
rect 1455 874 1489 908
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
rect 3053 2642 3092 2676
rect 75 2567 109 2583
rect 75 950 109 1919
rect 259 2567 293 2642
rect 259 1903 293 1919
rect 443 2567 477 2583
rect 75 796 109 916
rect 167 1832 201 1848
rect 167 1034 201 1798
rect 167 908 201 1000
rect 167 858 201 874
rect 351 1832 385 1848
rect 351 1034 385 1798
rect 351 908 385 1000
rect 351 858 385 874
rect 443 950 477 1919
rect 627 2567 661 2642
rect 627 1903 661 1919
rect 811 2567 845 2583
rect 75 132 109 148
rect 259 796 293 812
rect 259 65 293 148
rect 443 796 477 916
rect 535 1832 569 1848
rect 535 1034 569 1798
rect 535 908 569 1000
rect 535 858 569 874
rect 719 1832 753 1848
rect 719 1034 753 1798
rect 719 908 753 1000
rect 719 858 753 874
rect 811 950 845 1919
rect 995 2567 1029 2642
rect 995 1903 1029 1919
rect 1179 2567 1213 2583
rect 443 132 477 148
rect 627 796 661 812
rect 627 65 661 148
rect 811 796 845 916
rect 903 1832 937 1848
rect 903 1034 937 1798
rect 903 908 937 1000
rect 903 858 937 874
rect 1087 1832 1121 1848
rect 1087 1034 1121 1798
rect 1087 908 1121 1000
rect 1087 858 1121 874
rect 1179 950 1213 1919
rect 1363 2567 1397 2642
rect 1363 1903 1397 1919
rect 1547 2567 1581 2583
rect 811 132 845 148
rect 995 796 1029 812
rect 995 65 1029 148
rect 1179 796 1213 916
rect 1271 1832 1305 1848
rect 1271 1034 1305 1798
rect 1271 908 1305 1000
rect 1271 858 1305 874
rect 1455 1832 1489 1848
rect 1455 1034 1489 1798
rect 1455 908 1489 1000
rect 1455 858 1489 874
rect 1547 950 1581 1919
rect 1731 2567 1765 2642
rect 1731 1903 1765 1919
rect 1915 2567 1949 2583
rect 1639 1832 1673 1848
rect 1639 1034 1673 1798
rect 1823 1832 1857 1848
rect 1823 1034 1857 1798
rect 1915 950 1949 1919
rect 2099 2567 2133 2642
rect 2099 1903 2133 1919
rect 2283 2567 2317 2583
rect 2007 1832 2041 1848
rect 2007 1034 2041 1798
rect 2191 1832 2225 1848
rect 2191 1034 2225 1798
rect 2283 950 2317 1919
rect 2467 2567 2501 2642
rect 2467 1903 2501 1919
rect 2651 2567 2685 2583
rect 2375 1832 2409 1848
rect 2375 1034 2409 1798
rect 2559 1832 2593 1848
rect 2559 1034 2593 1798
rect 2651 950 2685 1919
rect 2835 2567 2869 2642
rect 2835 1903 2869 1919
rect 3019 2567 3053 2583
rect 2743 1832 2777 1848
rect 2743 1034 2777 1798
rect 2927 1832 2961 1848
rect 2927 1034 2961 1798
rect 3019 950 3053 1919
rect 1179 132 1213 148
rect 1363 796 1397 812
rect 1363 65 1397 148
rect 1547 796 1581 916
rect 1547 132 1581 148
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
rect 3053 31 3092 65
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
rect 75 916 109 950
rect 167 1000 201 1034
rect 351 1000 385 1034
rect 443 916 477 950
rect 535 1000 569 1034
rect 719 1000 753 1034
rect 811 916 845 950
rect 903 1000 937 1034
rect 1087 1000 1121 1034
rect 1179 916 1213 950
rect 1271 1000 1305 1034
rect 1455 1000 1489 1034
rect 1639 1000 1673 1034
rect 1823 1000 1857 1034
rect 1547 916 1581 950
rect 2007 1000 2041 1034
rect 2191 1000 2225 1034
rect 1915 916 1949 950
rect 2375 1000 2409 1034
rect 2559 1000 2593 1034
rect 2283 916 2317 950
rect 2743 1000 2777 1034
rect 2927 1000 2961 1034
rect 2651 916 2685 950
rect 3019 916 3053 950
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
<< metal1 >>
rect 0 2676 3128 2720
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
rect 3007 2642 3128 2676
rect 0 2624 3128 2642
rect 106 1034 3022 1043
rect 106 1000 167 1034
rect 201 1000 351 1034
rect 385 1000 535 1034
rect 569 1000 719 1034
rect 753 1000 903 1034
rect 937 1000 1087 1034
rect 1121 1000 1271 1034
rect 1305 1000 1455 1034
rect 1489 1000 1639 1034
rect 1673 1000 1823 1034
rect 1857 1000 2007 1034
rect 2041 1000 2191 1034
rect 2225 1000 2375 1034
rect 2409 1000 2559 1034
rect 2593 1000 2743 1034
rect 2777 1000 2927 1034
rect 2961 1000 3022 1034
rect 106 991 3022 1000
rect 14 950 3114 959
rect 14 916 75 950
rect 109 916 443 950
rect 477 916 811 950
rect 845 916 1179 950
rect 1213 916 1547 950
rect 1581 916 1915 950
rect 1949 916 2283 950
rect 2317 916 2651 950
rect 2685 916 3019 950
rect 3053 916 3114 950
rect 14 907 3114 916
rect 0 65 3128 96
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
rect 3007 31 3128 65
rect 0 0 3128 31
<< labels >>
flabel metal1 106 991 186 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 14 907 94 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2624 3128 2720 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 3128 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
