magic
tech sky130A
magscale 1 2
timestamp 1797406469
<< checkpaint >>
rect -1260 -1260 1261 1261
rect 1500 -1260 5124 3980
<< nwell >>
rect 0 1843 2760 2720
<< nmos >>
rect 169 136 199 536
rect 308 136 428 536
rect 492 136 612 536
rect 721 136 751 536
rect 1089 136 1119 536
rect 1273 136 1303 536
rect 1457 136 1487 536
rect 1641 136 1671 536
rect 2009 136 2039 536
rect 2148 136 2268 536
rect 2332 136 2452 536
rect 2561 136 2591 536
<< pmos >>
rect 169 2179 199 2579
rect 353 2179 383 2579
rect 537 2179 567 2579
rect 721 2179 751 2579
rect 1273 2179 1303 2579
rect 1457 2179 1487 2579
rect 1641 2179 1671 2579
rect 1825 2179 1855 2579
<< ndiff >>
rect 63 524 169 536
rect 63 148 75 524
rect 109 148 169 524
rect 63 136 169 148
rect 199 524 308 536
rect 199 148 259 524
rect 293 148 308 524
rect 199 136 308 148
rect 428 524 492 536
rect 428 148 443 524
rect 477 148 492 524
rect 428 136 492 148
rect 612 524 721 536
rect 612 148 627 524
rect 661 148 721 524
rect 612 136 721 148
rect 751 524 857 536
rect 751 148 811 524
rect 845 148 857 524
rect 751 136 857 148
rect 983 524 1089 536
rect 983 148 995 524
rect 1029 148 1089 524
rect 983 136 1089 148
rect 1119 524 1273 536
rect 1119 148 1179 524
rect 1213 148 1273 524
rect 1119 136 1273 148
rect 1303 524 1457 536
rect 1303 148 1363 524
rect 1397 148 1457 524
rect 1303 136 1457 148
rect 1487 524 1641 536
rect 1487 148 1547 524
rect 1581 148 1641 524
rect 1487 136 1641 148
rect 1671 524 1777 536
rect 1671 148 1731 524
rect 1765 148 1777 524
rect 1671 136 1777 148
rect 1903 524 2009 536
rect 1903 148 1915 524
rect 1949 148 2009 524
rect 1903 136 2009 148
rect 2039 524 2148 536
rect 2039 148 2099 524
rect 2133 148 2148 524
rect 2039 136 2148 148
rect 2268 524 2332 536
rect 2268 148 2283 524
rect 2317 148 2332 524
rect 2268 136 2332 148
rect 2452 524 2561 536
rect 2452 148 2467 524
rect 2501 148 2561 524
rect 2452 136 2561 148
rect 2591 524 2697 536
rect 2591 148 2651 524
rect 2685 148 2697 524
rect 2591 136 2697 148
<< pdiff >>
rect 63 2567 169 2579
rect 63 2191 75 2567
rect 109 2191 169 2567
rect 63 2179 169 2191
rect 199 2567 353 2579
rect 199 2191 259 2567
rect 293 2191 353 2567
rect 199 2179 353 2191
rect 383 2567 537 2579
rect 383 2191 443 2567
rect 477 2191 537 2567
rect 383 2179 537 2191
rect 567 2567 721 2579
rect 567 2191 627 2567
rect 661 2191 721 2567
rect 567 2179 721 2191
rect 751 2567 857 2579
rect 751 2191 811 2567
rect 845 2191 857 2567
rect 751 2179 857 2191
rect 1167 2567 1273 2579
rect 1167 2191 1179 2567
rect 1213 2191 1273 2567
rect 1167 2179 1273 2191
rect 1303 2567 1457 2579
rect 1303 2191 1363 2567
rect 1397 2191 1457 2567
rect 1303 2179 1457 2191
rect 1487 2567 1641 2579
rect 1487 2191 1547 2567
rect 1581 2191 1641 2567
rect 1487 2179 1641 2191
rect 1671 2567 1825 2579
rect 1671 2191 1731 2567
rect 1765 2191 1825 2567
rect 1671 2179 1825 2191
rect 1855 2567 1961 2579
rect 1855 2191 1915 2567
rect 1949 2191 1961 2567
rect 1855 2179 1961 2191
<< ndiffc >>
rect 75 148 109 524
rect 259 148 293 524
rect 443 148 477 524
rect 627 148 661 524
rect 811 148 845 524
rect 995 148 1029 524
rect 1179 148 1213 524
rect 1363 148 1397 524
rect 1547 148 1581 524
rect 1731 148 1765 524
rect 1915 148 1949 524
rect 2099 148 2133 524
rect 2283 148 2317 524
rect 2467 148 2501 524
rect 2651 148 2685 524
<< pdiffc >>
rect 75 2191 109 2567
rect 259 2191 293 2567
rect 443 2191 477 2567
rect 627 2191 661 2567
rect 811 2191 845 2567
rect 1179 2191 1213 2567
rect 1363 2191 1397 2567
rect 1547 2191 1581 2567
rect 1731 2191 1765 2567
rect 1915 2191 1949 2567
<< psubdiff >>
rect 36 65 2724 73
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
rect 2685 31 2724 65
rect 36 23 2724 31
<< nsubdiff >>
rect 36 2676 2724 2684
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
rect 2685 2642 2724 2676
rect 36 2634 2724 2642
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
<< poly >>
rect 169 2579 199 2605
rect 353 2579 383 2605
rect 537 2579 567 2605
rect 721 2579 751 2605
rect 1273 2579 1303 2605
rect 1457 2579 1487 2605
rect 1641 2579 1671 2605
rect 1825 2579 1855 2605
rect 169 1848 199 2179
rect 353 1848 383 2179
rect 537 1848 567 2179
rect 721 1848 751 2179
rect 1273 1848 1303 2179
rect 1457 1848 1487 2179
rect 1641 1848 1671 2179
rect 1825 1848 1855 2179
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
rect 157 908 211 924
rect 157 874 167 908
rect 201 874 211 908
rect 157 858 211 874
rect 308 908 428 924
rect 308 874 351 908
rect 385 874 428 908
rect 169 536 199 858
rect 308 536 428 874
rect 492 908 612 924
rect 492 874 535 908
rect 569 874 612 908
rect 492 536 612 874
rect 709 908 763 924
rect 709 874 719 908
rect 753 874 763 908
rect 709 858 763 874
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
rect 1629 908 1683 924
rect 1629 874 1639 908
rect 1673 874 1683 908
rect 1629 858 1683 874
rect 1997 908 2051 924
rect 1997 874 2007 908
rect 2041 874 2051 908
rect 1997 858 2051 874
rect 2148 908 2268 924
rect 2148 874 2191 908
rect 2225 874 2268 908
rect 721 536 751 858
rect 1089 536 1119 858
rect 1273 536 1303 858
rect 1457 536 1487 858
rect 1641 536 1671 858
rect 2009 536 2039 858
rect 2148 536 2268 874
rect 2332 908 2452 924
rect 2332 874 2375 908
rect 2409 874 2452 908
rect 2332 536 2452 874
rect 2549 908 2603 924
rect 2549 874 2559 908
rect 2593 874 2603 908
rect 2549 858 2603 874
rect 2561 536 2591 858
rect 169 110 199 136
rect 308 110 428 136
rect 492 110 612 136
rect 721 110 751 136
rect 1089 110 1119 136
rect 1273 110 1303 136
rect 1457 110 1487 136
rect 1641 110 1671 136
rect 2009 110 2039 136
rect 2148 110 2268 136
rect 2332 110 2452 136
rect 2561 110 2591 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 535 1798 569 1832
rect 719 1798 753 1832
rect 1271 1798 1305 1832
rect 1455 1798 1489 1832
rect 1639 1798 1673 1832
rect 1823 1798 1857 1832
rect 167 874 201 908
rect 351 874 385 908
rect 535 874 569 908
rect 719 874 753 908
rect 1087 874 1121 908
rect 1271 874 1305 908
rect 1455 874 1489 908
rect 1639 874 1673 908
rect 2007 874 2041 908
rect 2191 874 2225 908
rect 2375 874 2409 908
rect 2559 874 2593 908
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
rect 2685 2642 2724 2676
rect 75 2567 109 2583
rect 75 1370 109 2191
rect 259 2567 293 2642
rect 259 2175 293 2191
rect 443 2567 477 2583
rect 167 1832 201 1848
rect 75 524 109 1252
rect 167 1118 201 1798
rect 351 1832 385 1848
rect 167 908 201 1000
rect 167 858 201 874
rect 75 132 109 148
rect 259 524 293 1336
rect 351 1118 385 1798
rect 443 1286 477 2191
rect 627 2567 661 2642
rect 627 2175 661 2191
rect 811 2567 845 2583
rect 535 1832 569 1848
rect 351 908 385 916
rect 351 858 385 874
rect 259 132 293 148
rect 443 524 477 1168
rect 535 1034 569 1798
rect 719 1832 753 1848
rect 535 908 569 916
rect 535 858 569 874
rect 443 132 477 148
rect 627 524 661 1336
rect 719 1034 753 1798
rect 719 908 753 1000
rect 719 858 753 874
rect 811 1286 845 2191
rect 627 132 661 148
rect 811 524 845 1252
rect 1179 2567 1213 2583
rect 811 132 845 148
rect 995 524 1029 1168
rect 1087 908 1121 1084
rect 1179 1034 1213 2191
rect 1363 2567 1397 2642
rect 1363 2175 1397 2191
rect 1547 2567 1581 2583
rect 1271 1832 1305 1848
rect 1271 1286 1305 1798
rect 1455 1832 1489 1848
rect 1455 1286 1489 1798
rect 1087 858 1121 874
rect 1271 908 1305 1084
rect 1271 858 1305 874
rect 995 132 1029 148
rect 1179 524 1213 540
rect 1179 65 1213 148
rect 1363 524 1397 1168
rect 1455 908 1489 1084
rect 1547 1034 1581 2191
rect 1731 2567 1765 2642
rect 1731 2175 1765 2191
rect 1915 2567 1949 2583
rect 1639 1832 1673 1848
rect 1639 1118 1673 1798
rect 1823 1832 1857 1848
rect 1455 858 1489 874
rect 1639 908 1673 1084
rect 1639 858 1673 874
rect 1363 132 1397 148
rect 1547 524 1581 540
rect 1547 65 1581 148
rect 1731 524 1765 1168
rect 1823 1118 1857 1798
rect 1915 1370 1949 2191
rect 1731 132 1765 148
rect 1915 524 1949 1000
rect 2007 908 2041 1252
rect 2007 858 2041 874
rect 1915 132 1949 148
rect 2099 524 2133 1336
rect 2191 908 2225 916
rect 2191 858 2225 874
rect 2099 132 2133 148
rect 2283 524 2317 1168
rect 2375 908 2409 916
rect 2375 858 2409 874
rect 2283 132 2317 148
rect 2467 524 2501 1336
rect 2559 908 2593 1252
rect 2559 858 2593 874
rect 2467 132 2501 148
rect 2651 524 2685 1000
rect 2651 132 2685 148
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
rect 2685 31 2724 65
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
rect 75 1336 109 1370
rect 75 1252 109 1286
rect 167 1084 201 1118
rect 259 1336 293 1370
rect 167 1000 201 1034
rect 443 1252 477 1286
rect 351 1084 385 1118
rect 443 1168 477 1202
rect 351 916 385 950
rect 535 1000 569 1034
rect 627 1336 661 1370
rect 535 916 569 950
rect 719 1000 753 1034
rect 811 1252 845 1286
rect 995 1168 1029 1202
rect 1087 1084 1121 1118
rect 1271 1252 1305 1286
rect 1455 1252 1489 1286
rect 1363 1168 1397 1202
rect 1179 1000 1213 1034
rect 1271 1084 1305 1118
rect 1455 1084 1489 1118
rect 1547 1000 1581 1034
rect 1639 1084 1673 1118
rect 1731 1168 1765 1202
rect 1915 1336 1949 1370
rect 2099 1336 2133 1370
rect 1823 1084 1857 1118
rect 2007 1252 2041 1286
rect 1915 1000 1949 1034
rect 2467 1336 2501 1370
rect 2283 1168 2317 1202
rect 2191 916 2225 950
rect 2375 916 2409 950
rect 2559 1252 2593 1286
rect 2651 1000 2685 1034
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
rect 2639 2642 3864 2676
rect 0 2624 3864 2642
rect 14 1370 204 1379
rect 14 1336 75 1370
rect 109 1336 204 1370
rect 14 1327 204 1336
rect 256 1370 722 1379
rect 256 1336 259 1370
rect 293 1336 627 1370
rect 661 1336 722 1370
rect 256 1327 722 1336
rect 1854 1327 1860 1379
rect 1912 1370 2562 1379
rect 1912 1336 1915 1370
rect 1949 1336 2099 1370
rect 2133 1336 2467 1370
rect 2501 1336 2562 1370
rect 1912 1327 2562 1336
rect 14 1243 20 1295
rect 72 1286 2654 1295
rect 72 1252 75 1286
rect 109 1252 443 1286
rect 477 1252 811 1286
rect 845 1252 1271 1286
rect 1305 1252 1455 1286
rect 1489 1252 2007 1286
rect 2041 1252 2559 1286
rect 2593 1252 2654 1286
rect 72 1243 2654 1252
rect 382 1202 480 1211
rect 382 1168 443 1202
rect 477 1168 480 1202
rect 382 1159 480 1168
rect 532 1202 2378 1211
rect 532 1168 995 1202
rect 1029 1168 1363 1202
rect 1397 1168 1731 1202
rect 1765 1168 2283 1202
rect 2317 1168 2378 1202
rect 532 1159 2378 1168
rect 106 1075 112 1127
rect 164 1118 1918 1127
rect 164 1084 167 1118
rect 201 1084 351 1118
rect 385 1084 1087 1118
rect 1121 1084 1271 1118
rect 1305 1084 1455 1118
rect 1489 1084 1639 1118
rect 1673 1084 1823 1118
rect 1857 1084 1918 1118
rect 164 1075 1918 1084
rect 106 1034 296 1043
rect 106 1000 167 1034
rect 201 1000 296 1034
rect 106 991 296 1000
rect 348 1034 2746 1043
rect 348 1000 535 1034
rect 569 1000 719 1034
rect 753 1000 1179 1034
rect 1213 1000 1547 1034
rect 1581 1000 1915 1034
rect 1949 1000 2651 1034
rect 2685 1000 2746 1034
rect 348 991 2746 1000
rect 2866 991 2872 1043
rect 2924 991 2930 1043
rect 3050 991 3056 1043
rect 3108 991 3114 1043
rect 3418 991 3424 1043
rect 3476 991 3482 1043
rect 3602 991 3608 1043
rect 3660 991 3666 1043
rect 290 950 388 959
rect 290 916 351 950
rect 385 916 388 950
rect 290 907 388 916
rect 440 950 630 959
rect 440 916 535 950
rect 569 916 630 950
rect 440 907 630 916
rect 2130 907 2136 959
rect 2188 950 2470 959
rect 2188 916 2191 950
rect 2225 916 2375 950
rect 2409 916 2470 950
rect 2188 907 2470 916
rect 2774 907 2780 959
rect 2832 907 2838 959
rect 3326 907 3332 959
rect 3384 907 3390 959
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
rect 2639 31 3864 65
rect 0 0 3864 31
<< via1 >>
rect 204 1327 256 1379
rect 1860 1327 1912 1379
rect 20 1243 72 1295
rect 480 1159 532 1211
rect 112 1075 164 1127
rect 296 991 348 1043
rect 2872 991 2924 1043
rect 3056 991 3108 1043
rect 3424 991 3476 1043
rect 3608 991 3660 1043
rect 388 907 440 959
rect 2136 907 2188 959
rect 2780 907 2832 959
rect 3332 907 3384 959
<< metal2 >>
rect 202 1379 258 1385
rect 202 1327 204 1379
rect 256 1327 258 1379
rect 202 1321 258 1327
rect 1858 1379 1914 1385
rect 1858 1327 1860 1379
rect 1912 1327 1914 1379
rect 1858 1321 1914 1327
rect 18 1295 74 1301
rect 18 1243 20 1295
rect 72 1243 74 1295
rect 18 208 74 1243
rect 478 1211 534 1217
rect 478 1159 480 1211
rect 532 1159 534 1211
rect 478 1153 534 1159
rect 110 1127 166 1133
rect 110 1075 112 1127
rect 164 1075 166 1127
rect 110 334 166 1075
rect 294 1043 350 1049
rect 294 991 296 1043
rect 348 991 350 1043
rect 294 460 350 991
rect 2870 1043 2926 1049
rect 2870 991 2872 1043
rect 2924 991 2926 1043
rect 294 395 350 404
rect 386 959 442 965
rect 386 907 388 959
rect 440 907 442 959
rect 110 269 166 278
rect 386 334 442 907
rect 386 269 442 278
rect 2134 959 2190 965
rect 2134 907 2136 959
rect 2188 907 2190 959
rect 2134 334 2190 907
rect 2134 269 2190 278
rect 2778 959 2834 965
rect 2778 907 2780 959
rect 2832 907 2834 959
rect 2778 334 2834 907
rect 2778 269 2834 278
rect 18 143 74 152
rect 2870 208 2926 991
rect 2870 143 2926 152
rect 3054 1043 3110 1049
rect 3054 991 3056 1043
rect 3108 991 3110 1043
rect 3054 208 3110 991
rect 3422 1043 3478 1049
rect 3422 991 3424 1043
rect 3476 991 3478 1043
rect 3054 143 3110 152
rect 3330 959 3386 965
rect 3330 907 3332 959
rect 3384 907 3386 959
rect 3330 208 3386 907
rect 3422 460 3478 991
rect 3422 395 3478 404
rect 3606 1043 3662 1049
rect 3606 991 3608 1043
rect 3660 991 3662 1043
rect 3606 334 3662 991
rect 3606 269 3662 278
rect 3330 143 3386 152
<< via2 >>
rect 294 404 350 460
rect 110 278 166 334
rect 386 278 442 334
rect 2134 278 2190 334
rect 2778 278 2834 334
rect 18 152 74 208
rect 2870 152 2926 208
rect 3054 152 3110 208
rect 3422 404 3478 460
rect 3606 278 3662 334
rect 3330 152 3386 208
<< metal3 >>
rect 289 460 3483 465
rect 289 404 294 460
rect 350 404 3422 460
rect 3478 404 3483 460
rect 289 399 3483 404
rect 105 334 265 339
rect 105 278 110 334
rect 166 278 265 334
rect 105 273 265 278
rect 381 334 541 339
rect 381 278 386 334
rect 442 278 541 334
rect 381 273 541 278
rect 2129 334 2289 339
rect 2129 278 2134 334
rect 2190 278 2289 334
rect 2129 273 2289 278
rect 2773 334 3667 339
rect 2773 278 2778 334
rect 2834 278 3606 334
rect 3662 278 3667 334
rect 2773 273 3667 278
rect 13 208 2931 213
rect 13 152 18 208
rect 74 152 2870 208
rect 2926 152 2931 208
rect 13 147 2931 152
rect 3049 208 3391 213
rect 3049 152 3054 208
rect 3110 152 3330 208
rect 3386 152 3391 208
rect 3049 147 3391 152
use nand2 XS1 ../gates
timestamp 1797406465
transform 1 0 2760 0 1 0
box 0 0 552 2720
use nand2 XS2 ../gates
timestamp 1797406465
transform 1 0 3312 0 1 0
box 0 0 552 2720
<< labels >>
flabel metal3 105 273 185 339 0 FreeSans 160 0 0 0 clk
port 1 nsew
flabel metal3 381 273 461 339 0 FreeSans 160 0 0 0 inp
port 2 nsew
flabel metal3 2129 273 2209 339 0 FreeSans 160 0 0 0 inn
port 3 nsew
flabel metal3 2773 273 2853 339 0 FreeSans 160 0 0 0 q
port 4 nsew
flabel metal3 3049 147 3129 213 0 FreeSans 160 0 0 0 qb
port 5 nsew
flabel metal1 0 2624 3864 2720 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 3864 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
<< end >>
