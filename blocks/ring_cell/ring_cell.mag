magic
tech sky130A
magscale 1 2
timestamp 1797407603
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 2668 2468
<< nmos >>
rect 98 136 138 836
rect 194 136 234 836
rect 330 136 370 836
rect 426 136 466 836
rect 1254 136 1294 304
rect 1350 136 1390 304
rect 1578 136 1618 836
rect 1674 136 1714 836
rect 1810 136 1850 836
rect 1906 136 1946 836
<< pmos >>
rect 108 1627 148 2327
rect 244 1627 284 2327
rect 380 1627 420 2327
rect 516 1627 556 2327
rect 612 1627 652 2327
rect 748 1627 788 2327
rect 884 1627 924 2327
rect 1020 1627 1060 2327
rect 1248 2159 1288 2327
rect 1344 2159 1384 2327
rect 1572 1627 1612 2327
rect 1708 1627 1748 2327
rect 1844 1627 1884 2327
rect 1980 1627 2020 2327
rect 2076 1627 2116 2327
rect 2212 1627 2252 2327
rect 2348 1627 2388 2327
rect 2484 1627 2524 2327
<< ndiff >>
rect 41 808 98 836
rect 41 148 53 808
rect 87 148 98 808
rect 41 136 98 148
rect 138 136 194 836
rect 234 824 330 836
rect 234 148 265 824
rect 299 148 330 824
rect 234 136 330 148
rect 370 136 426 836
rect 466 808 523 836
rect 466 148 477 808
rect 511 148 523 808
rect 1521 808 1578 836
rect 466 136 523 148
rect 1177 292 1254 304
rect 1177 148 1189 292
rect 1223 148 1254 292
rect 1177 136 1254 148
rect 1294 276 1350 304
rect 1294 148 1305 276
rect 1339 148 1350 276
rect 1294 136 1350 148
rect 1390 292 1467 304
rect 1390 148 1421 292
rect 1455 148 1467 292
rect 1390 136 1467 148
rect 1521 148 1533 808
rect 1567 148 1578 808
rect 1521 136 1578 148
rect 1618 136 1674 836
rect 1714 824 1810 836
rect 1714 148 1745 824
rect 1779 148 1810 824
rect 1714 136 1810 148
rect 1850 136 1906 836
rect 1946 808 2003 836
rect 1946 148 1957 808
rect 1991 148 2003 808
rect 1946 136 2003 148
<< pdiff >>
rect 51 2315 108 2327
rect 51 1655 63 2315
rect 97 1655 108 2315
rect 51 1627 108 1655
rect 148 2315 244 2327
rect 148 1639 179 2315
rect 213 1639 244 2315
rect 148 1627 244 1639
rect 284 2315 380 2327
rect 284 1639 315 2315
rect 349 1639 380 2315
rect 284 1627 380 1639
rect 420 2315 516 2327
rect 420 1639 451 2315
rect 485 1639 516 2315
rect 420 1627 516 1639
rect 556 2315 612 2327
rect 556 1655 567 2315
rect 601 1655 612 2315
rect 556 1627 612 1655
rect 652 2315 748 2327
rect 652 1639 683 2315
rect 717 1639 748 2315
rect 652 1627 748 1639
rect 788 2315 884 2327
rect 788 1639 819 2315
rect 853 1639 884 2315
rect 788 1627 884 1639
rect 924 2315 1020 2327
rect 924 1639 955 2315
rect 989 1639 1020 2315
rect 924 1627 1020 1639
rect 1060 2315 1117 2327
rect 1060 1655 1071 2315
rect 1105 1655 1117 2315
rect 1171 2315 1248 2327
rect 1171 2171 1183 2315
rect 1217 2171 1248 2315
rect 1171 2159 1248 2171
rect 1288 2315 1344 2327
rect 1288 2187 1299 2315
rect 1333 2187 1344 2315
rect 1288 2159 1344 2187
rect 1384 2315 1461 2327
rect 1384 2171 1415 2315
rect 1449 2171 1461 2315
rect 1384 2159 1461 2171
rect 1515 2315 1572 2327
rect 1060 1627 1117 1655
rect 1515 1655 1527 2315
rect 1561 1655 1572 2315
rect 1515 1627 1572 1655
rect 1612 2315 1708 2327
rect 1612 1639 1643 2315
rect 1677 1639 1708 2315
rect 1612 1627 1708 1639
rect 1748 2315 1844 2327
rect 1748 1639 1779 2315
rect 1813 1639 1844 2315
rect 1748 1627 1844 1639
rect 1884 2315 1980 2327
rect 1884 1639 1915 2315
rect 1949 1639 1980 2315
rect 1884 1627 1980 1639
rect 2020 2315 2076 2327
rect 2020 1655 2031 2315
rect 2065 1655 2076 2315
rect 2020 1627 2076 1655
rect 2116 2315 2212 2327
rect 2116 1639 2147 2315
rect 2181 1639 2212 2315
rect 2116 1627 2212 1639
rect 2252 2315 2348 2327
rect 2252 1639 2283 2315
rect 2317 1639 2348 2315
rect 2252 1627 2348 1639
rect 2388 2315 2484 2327
rect 2388 1639 2419 2315
rect 2453 1639 2484 2315
rect 2388 1627 2484 1639
rect 2524 2315 2581 2327
rect 2524 1655 2535 2315
rect 2569 1655 2581 2315
rect 2524 1627 2581 1655
<< ndiffc >>
rect 53 148 87 808
rect 265 148 299 824
rect 477 148 511 808
rect 1189 148 1223 292
rect 1305 148 1339 276
rect 1421 148 1455 292
rect 1533 148 1567 808
rect 1745 148 1779 824
rect 1957 148 1991 808
<< pdiffc >>
rect 63 1655 97 2315
rect 179 1639 213 2315
rect 315 1639 349 2315
rect 451 1639 485 2315
rect 567 1655 601 2315
rect 683 1639 717 2315
rect 819 1639 853 2315
rect 955 1639 989 2315
rect 1071 1655 1105 2315
rect 1183 2171 1217 2315
rect 1299 2187 1333 2315
rect 1415 2171 1449 2315
rect 1527 1655 1561 2315
rect 1643 1639 1677 2315
rect 1779 1639 1813 2315
rect 1915 1639 1949 2315
rect 2031 1655 2065 2315
rect 2147 1639 2181 2315
rect 2283 1639 2317 2315
rect 2419 1639 2453 2315
rect 2535 1655 2569 2315
<< psubdiff >>
rect 36 65 2632 73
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
rect 2593 31 2632 65
rect 36 23 2632 31
<< nsubdiff >>
rect 36 2424 2632 2432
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
rect 2593 2390 2632 2424
rect 36 2382 2632 2390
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
<< poly >>
rect 108 2327 148 2353
rect 244 2327 284 2353
rect 380 2327 420 2353
rect 516 2327 556 2353
rect 612 2327 652 2353
rect 748 2327 788 2353
rect 884 2327 924 2353
rect 1020 2327 1060 2353
rect 1248 2327 1288 2353
rect 1344 2327 1384 2353
rect 1572 2327 1612 2353
rect 1708 2327 1748 2353
rect 1844 2327 1884 2353
rect 1980 2327 2020 2353
rect 2076 2327 2116 2353
rect 2212 2327 2252 2353
rect 2348 2327 2388 2353
rect 2484 2327 2524 2353
rect 108 1596 148 1627
rect 244 1596 284 1627
rect 380 1596 420 1627
rect 516 1596 556 1627
rect 612 1596 652 1627
rect 748 1596 788 1627
rect 884 1596 924 1627
rect 1020 1596 1060 1627
rect 1248 1596 1288 2159
rect 1344 1596 1384 2159
rect 1572 1596 1612 1627
rect 1708 1596 1748 1627
rect 1844 1596 1884 1627
rect 1980 1596 2020 1627
rect 2076 1596 2116 1627
rect 2212 1596 2252 1627
rect 2348 1596 2388 1627
rect 2484 1596 2524 1627
rect 101 1580 155 1596
rect 101 1546 111 1580
rect 145 1546 155 1580
rect 101 1530 155 1546
rect 237 1580 291 1596
rect 237 1546 247 1580
rect 281 1546 291 1580
rect 237 1530 291 1546
rect 373 1580 427 1596
rect 373 1546 383 1580
rect 417 1546 427 1580
rect 373 1530 427 1546
rect 509 1580 563 1596
rect 509 1546 519 1580
rect 553 1546 563 1580
rect 509 1530 563 1546
rect 605 1580 659 1596
rect 605 1546 615 1580
rect 649 1546 659 1580
rect 605 1530 659 1546
rect 741 1580 795 1596
rect 741 1546 751 1580
rect 785 1546 795 1580
rect 741 1530 795 1546
rect 877 1580 931 1596
rect 877 1546 887 1580
rect 921 1546 931 1580
rect 877 1530 931 1546
rect 1013 1580 1067 1596
rect 1013 1546 1023 1580
rect 1057 1546 1067 1580
rect 1013 1530 1067 1546
rect 1241 1580 1295 1596
rect 1241 1546 1251 1580
rect 1285 1546 1295 1580
rect 1241 1530 1295 1546
rect 1337 1580 1391 1596
rect 1337 1546 1347 1580
rect 1381 1546 1391 1580
rect 1337 1530 1391 1546
rect 1565 1580 1619 1596
rect 1565 1546 1575 1580
rect 1609 1546 1619 1580
rect 1565 1530 1619 1546
rect 1701 1580 1755 1596
rect 1701 1546 1711 1580
rect 1745 1546 1755 1580
rect 1701 1530 1755 1546
rect 1837 1580 1891 1596
rect 1837 1546 1847 1580
rect 1881 1546 1891 1580
rect 1837 1530 1891 1546
rect 1973 1580 2027 1596
rect 1973 1546 1983 1580
rect 2017 1546 2027 1580
rect 1973 1530 2027 1546
rect 2069 1580 2123 1596
rect 2069 1546 2079 1580
rect 2113 1546 2123 1580
rect 2069 1530 2123 1546
rect 2205 1580 2259 1596
rect 2205 1546 2215 1580
rect 2249 1546 2259 1580
rect 2205 1530 2259 1546
rect 2341 1580 2395 1596
rect 2341 1546 2351 1580
rect 2385 1546 2395 1580
rect 2341 1530 2395 1546
rect 2477 1580 2531 1596
rect 2477 1546 2487 1580
rect 2521 1546 2531 1580
rect 2477 1530 2531 1546
rect 91 908 145 924
rect 91 874 101 908
rect 135 874 145 908
rect 91 858 145 874
rect 187 908 241 924
rect 187 874 197 908
rect 231 874 241 908
rect 187 858 241 874
rect 323 908 377 924
rect 323 874 333 908
rect 367 874 377 908
rect 323 858 377 874
rect 419 908 473 924
rect 419 874 429 908
rect 463 874 473 908
rect 419 858 473 874
rect 1247 908 1301 924
rect 1247 874 1257 908
rect 1291 874 1301 908
rect 1247 858 1301 874
rect 1343 908 1397 924
rect 1343 874 1353 908
rect 1387 874 1397 908
rect 1343 858 1397 874
rect 1571 908 1625 924
rect 1571 874 1581 908
rect 1615 874 1625 908
rect 1571 858 1625 874
rect 1667 908 1721 924
rect 1667 874 1677 908
rect 1711 874 1721 908
rect 1667 858 1721 874
rect 1803 908 1857 924
rect 1803 874 1813 908
rect 1847 874 1857 908
rect 1803 858 1857 874
rect 1899 908 1953 924
rect 1899 874 1909 908
rect 1943 874 1953 908
rect 1899 858 1953 874
rect 98 836 138 858
rect 194 836 234 858
rect 330 836 370 858
rect 426 836 466 858
rect 1254 304 1294 858
rect 1350 304 1390 858
rect 1578 836 1618 858
rect 1674 836 1714 858
rect 1810 836 1850 858
rect 1906 836 1946 858
rect 98 110 138 136
rect 194 110 234 136
rect 330 110 370 136
rect 426 110 466 136
rect 1254 110 1294 136
rect 1350 110 1390 136
rect 1578 110 1618 136
rect 1674 110 1714 136
rect 1810 110 1850 136
rect 1906 110 1946 136
<< polycont >>
rect 111 1546 145 1580
rect 247 1546 281 1580
rect 383 1546 417 1580
rect 519 1546 553 1580
rect 615 1546 649 1580
rect 751 1546 785 1580
rect 887 1546 921 1580
rect 1023 1546 1057 1580
rect 1251 1546 1285 1580
rect 1347 1546 1381 1580
rect 1575 1546 1609 1580
rect 1711 1546 1745 1580
rect 1847 1546 1881 1580
rect 1983 1546 2017 1580
rect 2079 1546 2113 1580
rect 2215 1546 2249 1580
rect 2351 1546 2385 1580
rect 2487 1546 2521 1580
rect 101 874 135 908
rect 197 874 231 908
rect 333 874 367 908
rect 429 874 463 908
rect 1257 874 1291 908
rect 1353 874 1387 908
rect 1581 874 1615 908
rect 1677 874 1711 908
rect 1813 874 1847 908
rect 1909 874 1943 908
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
rect 2593 2390 2632 2424
rect 63 2315 97 2390
rect 63 1639 97 1655
rect 179 2315 213 2331
rect 111 1580 145 1596
rect 111 1034 145 1546
rect 179 1454 213 1639
rect 315 2315 349 2331
rect 247 1580 281 1596
rect 247 1370 281 1546
rect 315 1286 349 1639
rect 451 2315 485 2331
rect 567 2315 601 2390
rect 567 1639 601 1655
rect 683 2315 717 2331
rect 383 1580 417 1596
rect 383 1370 417 1546
rect 451 1454 485 1639
rect 519 1580 553 1596
rect 417 1336 463 1370
rect 299 1252 349 1286
rect 101 908 135 916
rect 101 858 135 874
rect 197 908 231 1000
rect 197 858 231 874
rect 265 824 299 1252
rect 333 908 367 1084
rect 333 858 367 874
rect 429 908 463 1336
rect 519 950 553 1546
rect 615 1580 649 1596
rect 615 950 649 1546
rect 683 1454 717 1639
rect 819 2315 853 2331
rect 751 1580 785 1596
rect 751 1118 785 1546
rect 819 1286 853 1639
rect 955 2315 989 2331
rect 1071 2315 1105 2390
rect 1071 1639 1105 1655
rect 1183 2315 1217 2331
rect 1299 2315 1333 2390
rect 1299 2171 1333 2187
rect 1415 2315 1449 2331
rect 887 1580 921 1596
rect 887 1118 921 1546
rect 955 1454 989 1639
rect 1023 1580 1057 1596
rect 1023 1034 1057 1546
rect 1183 1202 1217 2171
rect 1251 1580 1285 1596
rect 1251 1286 1285 1546
rect 1347 1580 1381 1596
rect 1285 1252 1291 1286
rect 1217 1168 1223 1202
rect 429 858 463 874
rect 53 808 87 824
rect 53 65 87 148
rect 265 132 299 148
rect 477 808 511 824
rect 477 65 511 148
rect 1189 292 1223 1168
rect 1257 908 1291 1252
rect 1347 1202 1381 1546
rect 1415 1286 1449 2171
rect 1527 2315 1561 2390
rect 1527 1639 1561 1655
rect 1643 2315 1677 2331
rect 1575 1580 1609 1596
rect 1449 1252 1455 1286
rect 1381 1168 1387 1202
rect 1257 858 1291 874
rect 1353 908 1387 1168
rect 1353 858 1387 874
rect 1421 292 1455 1252
rect 1575 1034 1609 1546
rect 1643 1454 1677 1639
rect 1779 2315 1813 2331
rect 1711 1580 1745 1596
rect 1711 1370 1745 1546
rect 1779 1168 1813 1639
rect 1915 2315 1949 2331
rect 2031 2315 2065 2390
rect 2031 1639 2065 1655
rect 2147 2315 2181 2331
rect 1847 1580 1881 1596
rect 1847 1370 1881 1546
rect 1915 1454 1949 1639
rect 1983 1580 2017 1596
rect 1881 1336 1943 1370
rect 1581 908 1615 916
rect 1581 858 1615 874
rect 1677 908 1711 1000
rect 1677 858 1711 874
rect 1745 824 1779 1168
rect 1813 908 1847 1084
rect 1813 858 1847 874
rect 1909 908 1943 1336
rect 1983 950 2017 1546
rect 2079 1580 2113 1596
rect 2079 950 2113 1546
rect 2147 1454 2181 1639
rect 2283 2315 2317 2331
rect 2215 1580 2249 1596
rect 2215 1118 2249 1546
rect 2283 1202 2317 1639
rect 2419 2315 2453 2331
rect 2535 2315 2569 2390
rect 2535 1639 2569 1655
rect 2351 1580 2385 1596
rect 2351 1118 2385 1546
rect 2419 1454 2453 1639
rect 2487 1580 2521 1596
rect 2487 1034 2521 1546
rect 1909 858 1943 874
rect 1189 132 1223 148
rect 1305 276 1339 292
rect 1305 65 1339 148
rect 1421 132 1455 148
rect 1533 808 1567 824
rect 1533 65 1567 148
rect 1745 132 1779 148
rect 1957 808 1991 824
rect 1957 65 1991 148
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
rect 2593 31 2632 65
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
rect 179 1420 213 1454
rect 247 1336 281 1370
rect 451 1420 485 1454
rect 383 1336 417 1370
rect 265 1252 299 1286
rect 111 1000 145 1034
rect 197 1000 231 1034
rect 101 916 135 950
rect 333 1084 367 1118
rect 519 916 553 950
rect 683 1420 717 1454
rect 819 1252 853 1286
rect 751 1084 785 1118
rect 955 1420 989 1454
rect 887 1084 921 1118
rect 1251 1252 1285 1286
rect 1183 1168 1217 1202
rect 1023 1000 1057 1034
rect 615 916 649 950
rect 1415 1252 1449 1286
rect 1347 1168 1381 1202
rect 1643 1420 1677 1454
rect 1711 1336 1745 1370
rect 1745 1168 1779 1202
rect 1915 1420 1949 1454
rect 1847 1336 1881 1370
rect 1575 1000 1609 1034
rect 1677 1000 1711 1034
rect 1581 916 1615 950
rect 1813 1084 1847 1118
rect 1983 916 2017 950
rect 2147 1420 2181 1454
rect 2283 1168 2317 1202
rect 2215 1084 2249 1118
rect 2419 1420 2453 1454
rect 2351 1084 2385 1118
rect 2487 1000 2521 1034
rect 2079 916 2113 950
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
<< metal1 >>
rect 0 2424 2668 2468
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
rect 2547 2390 2668 2424
rect 0 2372 2668 2390
rect 156 1454 1012 1463
rect 156 1420 179 1454
rect 213 1420 451 1454
rect 485 1420 683 1454
rect 717 1420 955 1454
rect 989 1420 1012 1454
rect 156 1411 1012 1420
rect 1620 1454 2476 1463
rect 1620 1420 1643 1454
rect 1677 1420 1915 1454
rect 1949 1420 2147 1454
rect 2181 1420 2419 1454
rect 2453 1420 2476 1454
rect 1620 1411 2476 1420
rect 224 1370 1966 1379
rect 224 1336 247 1370
rect 281 1336 383 1370
rect 417 1336 1711 1370
rect 1745 1336 1847 1370
rect 1881 1336 1966 1370
rect 224 1327 1966 1336
rect 242 1286 1478 1295
rect 242 1252 265 1286
rect 299 1252 819 1286
rect 853 1252 1251 1286
rect 1285 1252 1415 1286
rect 1449 1252 1478 1286
rect 242 1243 1478 1252
rect 1160 1202 2340 1211
rect 1160 1168 1183 1202
rect 1217 1168 1347 1202
rect 1381 1168 1745 1202
rect 1779 1168 2283 1202
rect 2317 1168 2340 1202
rect 1160 1159 2340 1168
rect 310 1118 944 1127
rect 310 1084 333 1118
rect 367 1084 751 1118
rect 785 1084 887 1118
rect 921 1084 944 1118
rect 310 1075 944 1084
rect 1790 1118 2408 1127
rect 1790 1084 1813 1118
rect 1847 1084 2215 1118
rect 2249 1084 2351 1118
rect 2385 1084 2408 1118
rect 1790 1075 2408 1084
rect 88 1034 1080 1043
rect 88 1000 111 1034
rect 145 1000 197 1034
rect 231 1000 1023 1034
rect 1057 1000 1080 1034
rect 88 991 1080 1000
rect 1552 1034 2544 1043
rect 1552 1000 1575 1034
rect 1609 1000 1677 1034
rect 1711 1000 2487 1034
rect 2521 1000 2544 1034
rect 1552 991 2544 1000
rect 78 950 2136 959
rect 78 916 101 950
rect 135 916 519 950
rect 553 916 615 950
rect 649 916 1581 950
rect 1615 916 1983 950
rect 2017 916 2079 950
rect 2113 916 2136 950
rect 78 907 2136 916
rect 0 65 2668 96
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
rect 2547 31 2668 65
rect 0 0 2668 31
<< labels >>
flabel metal1 1552 991 1632 1043 0 FreeSans 160 0 0 0 in1p
port 1 nsew
flabel metal1 88 991 168 1043 0 FreeSans 160 0 0 0 in1n
port 2 nsew
flabel metal1 1790 1075 1870 1127 0 FreeSans 160 0 0 0 in2p
port 3 nsew
flabel metal1 310 1075 390 1127 0 FreeSans 160 0 0 0 in2n
port 4 nsew
flabel metal1 224 1327 304 1379 0 FreeSans 160 0 0 0 s
port 5 nsew
flabel metal1 78 907 158 959 0 FreeSans 160 0 0 0 sn
port 6 nsew
flabel metal1 242 1243 322 1295 0 FreeSans 160 0 0 0 outp
port 7 nsew
flabel metal1 1160 1159 1240 1211 0 FreeSans 160 0 0 0 outn
port 8 nsew
flabel metal1 0 2372 2668 2468 0 FreeSans 160 0 0 0 vdd
port 9 nsew
flabel metal1 0 0 2668 96 0 FreeSans 160 0 0 0 vss
port 10 nsew
<< end >>
