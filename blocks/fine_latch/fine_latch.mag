magic
tech sky130A
magscale 1 2
timestamp 1797452984
<< checkpaint >>
rect 948 1261 4572 3728
rect -1260 -1260 4572 1261
<< nwell >>
rect 0 1591 2208 2468
<< nmos >>
rect 123 136 153 536
rect 234 136 354 536
rect 410 136 530 536
rect 611 136 641 536
rect 859 136 889 536
rect 955 136 985 536
rect 1091 136 1121 536
rect 1187 136 1217 536
rect 1435 136 1465 536
rect 1546 136 1666 536
rect 1722 136 1842 536
rect 1923 136 1953 536
<< pmos >>
rect 283 1927 313 2327
rect 379 1927 409 2327
rect 515 1927 545 2327
rect 611 1927 641 2327
rect 1459 1927 1489 2327
rect 1555 1927 1585 2327
rect 1691 1927 1721 2327
rect 1787 1927 1817 2327
<< ndiff >>
rect 41 524 123 536
rect 41 148 53 524
rect 87 148 123 524
rect 41 136 123 148
rect 153 524 234 536
rect 153 148 189 524
rect 223 148 234 524
rect 153 136 234 148
rect 354 524 410 536
rect 354 148 365 524
rect 399 148 410 524
rect 354 136 410 148
rect 530 524 611 536
rect 530 148 541 524
rect 575 148 611 524
rect 530 136 611 148
rect 641 524 723 536
rect 641 148 677 524
rect 711 148 723 524
rect 641 136 723 148
rect 777 524 859 536
rect 777 148 789 524
rect 823 148 859 524
rect 777 136 859 148
rect 889 508 955 536
rect 889 148 900 508
rect 934 148 955 508
rect 889 136 955 148
rect 985 524 1091 536
rect 985 148 1021 524
rect 1055 148 1091 524
rect 985 136 1091 148
rect 1121 508 1187 536
rect 1121 148 1132 508
rect 1166 148 1187 508
rect 1121 136 1187 148
rect 1217 524 1299 536
rect 1217 148 1253 524
rect 1287 148 1299 524
rect 1217 136 1299 148
rect 1353 524 1435 536
rect 1353 148 1365 524
rect 1399 148 1435 524
rect 1353 136 1435 148
rect 1465 524 1546 536
rect 1465 148 1501 524
rect 1535 148 1546 524
rect 1465 136 1546 148
rect 1666 524 1722 536
rect 1666 148 1677 524
rect 1711 148 1722 524
rect 1666 136 1722 148
rect 1842 524 1923 536
rect 1842 148 1853 524
rect 1887 148 1923 524
rect 1842 136 1923 148
rect 1953 524 2035 536
rect 1953 148 1989 524
rect 2023 148 2035 524
rect 1953 136 2035 148
<< pdiff >>
rect 201 2315 283 2327
rect 201 1939 213 2315
rect 247 1939 283 2315
rect 201 1927 283 1939
rect 313 2315 379 2327
rect 313 1955 324 2315
rect 358 1955 379 2315
rect 313 1927 379 1955
rect 409 2315 515 2327
rect 409 1939 445 2315
rect 479 1939 515 2315
rect 409 1927 515 1939
rect 545 2315 611 2327
rect 545 1955 556 2315
rect 590 1955 611 2315
rect 545 1927 611 1955
rect 641 2315 723 2327
rect 641 1939 677 2315
rect 711 1939 723 2315
rect 641 1927 723 1939
rect 1377 2315 1459 2327
rect 1377 1939 1389 2315
rect 1423 1939 1459 2315
rect 1377 1927 1459 1939
rect 1489 2315 1555 2327
rect 1489 1955 1500 2315
rect 1534 1955 1555 2315
rect 1489 1927 1555 1955
rect 1585 2315 1691 2327
rect 1585 1939 1621 2315
rect 1655 1939 1691 2315
rect 1585 1927 1691 1939
rect 1721 2315 1787 2327
rect 1721 1955 1732 2315
rect 1766 1955 1787 2315
rect 1721 1927 1787 1955
rect 1817 2315 1899 2327
rect 1817 1939 1853 2315
rect 1887 1939 1899 2315
rect 1817 1927 1899 1939
<< ndiffc >>
rect 53 148 87 524
rect 189 148 223 524
rect 365 148 399 524
rect 541 148 575 524
rect 677 148 711 524
rect 789 148 823 524
rect 900 148 934 508
rect 1021 148 1055 524
rect 1132 148 1166 508
rect 1253 148 1287 524
rect 1365 148 1399 524
rect 1501 148 1535 524
rect 1677 148 1711 524
rect 1853 148 1887 524
rect 1989 148 2023 524
<< pdiffc >>
rect 213 1939 247 2315
rect 324 1955 358 2315
rect 445 1939 479 2315
rect 556 1955 590 2315
rect 677 1939 711 2315
rect 1389 1939 1423 2315
rect 1500 1955 1534 2315
rect 1621 1939 1655 2315
rect 1732 1955 1766 2315
rect 1853 1939 1887 2315
<< psubdiff >>
rect 36 65 2172 73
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
rect 2133 31 2172 65
rect 36 23 2172 31
<< nsubdiff >>
rect 36 2424 2172 2432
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
rect 2133 2390 2172 2424
rect 36 2382 2172 2390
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
<< poly >>
rect 283 2327 313 2353
rect 379 2327 409 2353
rect 515 2327 545 2353
rect 611 2327 641 2353
rect 1459 2327 1489 2353
rect 1555 2327 1585 2353
rect 1691 2327 1721 2353
rect 1787 2327 1817 2353
rect 283 1596 313 1927
rect 379 1596 409 1927
rect 515 1596 545 1927
rect 611 1596 641 1927
rect 1459 1596 1489 1927
rect 1555 1596 1585 1927
rect 1691 1596 1721 1927
rect 1787 1596 1817 1927
rect 271 1580 325 1596
rect 271 1546 281 1580
rect 315 1546 325 1580
rect 271 1530 325 1546
rect 367 1580 421 1596
rect 367 1546 377 1580
rect 411 1546 421 1580
rect 367 1530 421 1546
rect 503 1580 557 1596
rect 503 1546 513 1580
rect 547 1546 557 1580
rect 503 1530 557 1546
rect 599 1580 653 1596
rect 599 1546 609 1580
rect 643 1546 653 1580
rect 599 1530 653 1546
rect 1447 1580 1501 1596
rect 1447 1546 1457 1580
rect 1491 1546 1501 1580
rect 1447 1530 1501 1546
rect 1543 1580 1597 1596
rect 1543 1546 1553 1580
rect 1587 1546 1597 1580
rect 1543 1530 1597 1546
rect 1679 1580 1733 1596
rect 1679 1546 1689 1580
rect 1723 1546 1733 1580
rect 1679 1530 1733 1546
rect 1775 1580 1829 1596
rect 1775 1546 1785 1580
rect 1819 1546 1829 1580
rect 1775 1530 1829 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 234 908 354 924
rect 234 874 277 908
rect 311 874 354 908
rect 123 536 153 858
rect 234 536 354 874
rect 410 908 530 924
rect 410 874 453 908
rect 487 874 530 908
rect 410 536 530 874
rect 599 908 653 924
rect 599 874 609 908
rect 643 874 653 908
rect 599 858 653 874
rect 847 908 901 924
rect 847 874 857 908
rect 891 874 901 908
rect 847 858 901 874
rect 943 908 997 924
rect 943 874 953 908
rect 987 874 997 908
rect 943 858 997 874
rect 1079 908 1133 924
rect 1079 874 1089 908
rect 1123 874 1133 908
rect 1079 858 1133 874
rect 1175 908 1229 924
rect 1175 874 1185 908
rect 1219 874 1229 908
rect 1175 858 1229 874
rect 1423 908 1477 924
rect 1423 874 1433 908
rect 1467 874 1477 908
rect 1423 858 1477 874
rect 1546 908 1666 924
rect 1546 874 1589 908
rect 1623 874 1666 908
rect 611 536 641 858
rect 859 536 889 858
rect 955 536 985 858
rect 1091 536 1121 858
rect 1187 536 1217 858
rect 1435 536 1465 858
rect 1546 536 1666 874
rect 1722 908 1842 924
rect 1722 874 1765 908
rect 1799 874 1842 908
rect 1722 536 1842 874
rect 1911 908 1965 924
rect 1911 874 1921 908
rect 1955 874 1965 908
rect 1911 858 1965 874
rect 1923 536 1953 858
rect 123 110 153 136
rect 234 110 354 136
rect 410 110 530 136
rect 611 110 641 136
rect 859 110 889 136
rect 955 110 985 136
rect 1091 110 1121 136
rect 1187 110 1217 136
rect 1435 110 1465 136
rect 1546 110 1666 136
rect 1722 110 1842 136
rect 1923 110 1953 136
<< polycont >>
rect 281 1546 315 1580
rect 377 1546 411 1580
rect 513 1546 547 1580
rect 609 1546 643 1580
rect 1457 1546 1491 1580
rect 1553 1546 1587 1580
rect 1689 1546 1723 1580
rect 1785 1546 1819 1580
rect 121 874 155 908
rect 277 874 311 908
rect 453 874 487 908
rect 609 874 643 908
rect 857 874 891 908
rect 953 874 987 908
rect 1089 874 1123 908
rect 1185 874 1219 908
rect 1433 874 1467 908
rect 1589 874 1623 908
rect 1765 874 1799 908
rect 1921 874 1955 908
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
rect 2133 2390 2172 2424
rect 213 2315 247 2331
rect 324 2315 358 2390
rect 324 1939 358 1955
rect 445 2315 479 2331
rect 556 2315 590 2390
rect 556 1939 590 1955
rect 677 2315 711 2331
rect 53 524 87 1084
rect 121 908 155 1252
rect 213 1034 247 1939
rect 281 1580 315 1596
rect 281 1370 315 1546
rect 377 1580 411 1596
rect 377 1370 411 1546
rect 121 858 155 874
rect 223 1000 247 1034
rect 53 132 87 148
rect 189 524 223 1000
rect 277 908 311 916
rect 277 858 311 874
rect 189 132 223 148
rect 365 524 399 1168
rect 445 1118 479 1939
rect 513 1580 547 1596
rect 513 1286 547 1546
rect 609 1580 643 1596
rect 609 1286 643 1546
rect 453 908 487 916
rect 453 858 487 874
rect 365 132 399 148
rect 541 524 575 1000
rect 609 908 643 1252
rect 609 858 643 874
rect 677 1118 711 1939
rect 1389 2315 1423 2331
rect 1500 2315 1534 2390
rect 1500 1939 1534 1955
rect 1621 2315 1655 2331
rect 1732 2315 1766 2390
rect 1732 1939 1766 1955
rect 1853 2315 1887 2331
rect 541 132 575 148
rect 677 524 711 1084
rect 677 132 711 148
rect 789 524 823 1168
rect 857 908 891 1336
rect 857 858 891 874
rect 953 908 987 1336
rect 953 858 987 874
rect 1021 524 1055 1168
rect 1089 908 1123 1336
rect 1089 858 1123 874
rect 1185 908 1219 1336
rect 1389 1286 1423 1939
rect 1399 1252 1423 1286
rect 1457 1580 1491 1596
rect 1185 858 1219 874
rect 1253 524 1287 1168
rect 789 132 823 148
rect 900 508 934 524
rect 900 65 934 148
rect 1021 132 1055 148
rect 1132 508 1166 524
rect 1132 65 1166 148
rect 1253 132 1287 148
rect 1365 524 1399 1252
rect 1457 1118 1491 1546
rect 1467 1084 1491 1118
rect 1553 1580 1587 1596
rect 1553 1118 1587 1546
rect 1621 1286 1655 1939
rect 1689 1580 1723 1596
rect 1689 1370 1723 1546
rect 1785 1580 1819 1596
rect 1785 1370 1819 1546
rect 1433 908 1467 1084
rect 1433 858 1467 874
rect 1365 132 1399 148
rect 1501 524 1535 916
rect 1589 908 1623 1000
rect 1589 858 1623 874
rect 1501 132 1535 148
rect 1677 524 1711 1168
rect 1765 908 1799 1000
rect 1765 858 1799 874
rect 1853 950 1887 1939
rect 1677 132 1711 148
rect 1853 524 1887 916
rect 1921 908 1955 1084
rect 1921 858 1955 874
rect 1853 132 1887 148
rect 1989 524 2023 1252
rect 1989 132 2023 148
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
rect 2133 31 2172 65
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
rect 121 1252 155 1286
rect 53 1084 87 1118
rect 281 1336 315 1370
rect 377 1336 411 1370
rect 189 1000 223 1034
rect 365 1168 399 1202
rect 277 916 311 950
rect 513 1252 547 1286
rect 609 1252 643 1286
rect 445 1084 479 1118
rect 541 1000 575 1034
rect 453 916 487 950
rect 857 1336 891 1370
rect 677 1084 711 1118
rect 789 1168 823 1202
rect 953 1336 987 1370
rect 1089 1336 1123 1370
rect 1021 1168 1055 1202
rect 1185 1336 1219 1370
rect 1365 1252 1399 1286
rect 1253 1168 1287 1202
rect 1433 1084 1467 1118
rect 1689 1336 1723 1370
rect 1785 1336 1819 1370
rect 1621 1252 1655 1286
rect 1553 1084 1587 1118
rect 1677 1168 1711 1202
rect 1589 1000 1623 1034
rect 1501 916 1535 950
rect 1765 1000 1799 1034
rect 1989 1252 2023 1286
rect 1853 916 1887 950
rect 1921 1084 1955 1118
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
rect 2087 2390 3312 2424
rect 0 2372 3312 2390
rect 198 1327 204 1379
rect 256 1370 1842 1379
rect 256 1336 281 1370
rect 315 1336 377 1370
rect 411 1336 857 1370
rect 891 1336 953 1370
rect 987 1336 1089 1370
rect 1123 1336 1185 1370
rect 1219 1336 1689 1370
rect 1723 1336 1785 1370
rect 1819 1336 1842 1370
rect 256 1327 1842 1336
rect 98 1286 296 1295
rect 98 1252 121 1286
rect 155 1252 296 1286
rect 98 1243 296 1252
rect 348 1286 2046 1295
rect 348 1252 513 1286
rect 547 1252 609 1286
rect 643 1252 1365 1286
rect 1399 1252 1621 1286
rect 1655 1252 1989 1286
rect 2023 1252 2046 1286
rect 348 1243 2046 1252
rect 342 1202 1734 1211
rect 342 1168 365 1202
rect 399 1168 789 1202
rect 823 1168 1021 1202
rect 1055 1168 1253 1202
rect 1287 1168 1677 1202
rect 1711 1168 1734 1202
rect 342 1159 1734 1168
rect 30 1118 112 1127
rect 30 1084 53 1118
rect 87 1084 112 1118
rect 30 1075 112 1084
rect 164 1118 1978 1127
rect 164 1084 445 1118
rect 479 1084 677 1118
rect 711 1084 1433 1118
rect 1467 1084 1553 1118
rect 1587 1084 1921 1118
rect 1955 1084 1978 1118
rect 164 1075 1978 1084
rect 2238 1075 2320 1127
rect 2372 1075 2459 1127
rect 2790 1075 2872 1127
rect 2924 1075 3011 1127
rect 166 1034 598 1043
rect 166 1000 189 1034
rect 223 1000 541 1034
rect 575 1000 598 1034
rect 166 991 598 1000
rect 1486 991 1492 1043
rect 1544 1034 1822 1043
rect 1544 1000 1589 1034
rect 1623 1000 1765 1034
rect 1799 1000 1822 1034
rect 1544 991 1822 1000
rect 2402 991 2504 1043
rect 2556 991 2562 1043
rect 2954 991 3056 1043
rect 3108 991 3114 1043
rect 254 950 388 959
rect 254 916 277 950
rect 311 916 388 950
rect 254 907 388 916
rect 440 950 510 959
rect 440 916 453 950
rect 487 916 510 950
rect 440 907 510 916
rect 1478 950 1910 959
rect 1478 916 1501 950
rect 1535 916 1853 950
rect 1887 916 1910 950
rect 1478 907 1910 916
rect 2222 907 2228 959
rect 2280 907 2391 959
rect 2774 907 2780 959
rect 2832 907 2943 959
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
rect 2087 31 3312 65
rect 0 0 3312 31
<< via1 >>
rect 204 1327 256 1379
rect 296 1243 348 1295
rect 112 1075 164 1127
rect 2320 1075 2372 1127
rect 2872 1075 2924 1127
rect 1492 991 1544 1043
rect 2504 991 2556 1043
rect 3056 991 3108 1043
rect 388 907 440 959
rect 2228 907 2280 959
rect 2780 907 2832 959
<< metal2 >>
rect 202 1379 258 1385
rect 202 1327 204 1379
rect 256 1327 258 1379
rect 110 1127 166 1133
rect 110 1075 112 1127
rect 164 1075 166 1127
rect 110 208 166 1075
rect 202 334 258 1327
rect 294 1295 350 1301
rect 294 1243 296 1295
rect 348 1243 350 1295
rect 294 460 350 1243
rect 2318 1127 2374 1133
rect 2318 1075 2320 1127
rect 2372 1075 2374 1127
rect 1490 1043 1546 1049
rect 1490 991 1492 1043
rect 1544 991 1546 1043
rect 386 959 442 965
rect 386 907 388 959
rect 440 907 442 959
rect 386 586 442 907
rect 386 521 442 530
rect 294 395 350 404
rect 202 269 258 278
rect 1490 334 1546 991
rect 1490 269 1546 278
rect 2226 959 2282 965
rect 2226 907 2228 959
rect 2280 907 2282 959
rect 110 143 166 152
rect 2226 208 2282 907
rect 2318 334 2374 1075
rect 2870 1127 2926 1133
rect 2870 1075 2872 1127
rect 2924 1075 2926 1127
rect 2318 269 2374 278
rect 2502 1043 2558 1049
rect 2502 991 2504 1043
rect 2556 991 2558 1043
rect 2226 143 2282 152
rect 2502 208 2558 991
rect 2778 959 2834 965
rect 2778 907 2780 959
rect 2832 907 2834 959
rect 2778 460 2834 907
rect 2778 395 2834 404
rect 2502 143 2558 152
rect 2870 208 2926 1075
rect 3054 1043 3110 1049
rect 3054 991 3056 1043
rect 3108 991 3110 1043
rect 3054 334 3110 991
rect 3054 269 3110 278
rect 2870 143 2926 152
<< via2 >>
rect 386 530 442 586
rect 294 404 350 460
rect 202 278 258 334
rect 1490 278 1546 334
rect 110 152 166 208
rect 2318 278 2374 334
rect 2226 152 2282 208
rect 2778 404 2834 460
rect 2502 152 2558 208
rect 3054 278 3110 334
rect 2870 152 2926 208
<< metal3 >>
rect 381 586 541 591
rect 381 530 386 586
rect 442 530 541 586
rect 381 525 541 530
rect 289 460 2839 465
rect 289 404 294 460
rect 350 404 2778 460
rect 2834 404 2839 460
rect 289 399 2839 404
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 1485 334 1645 339
rect 1485 278 1490 334
rect 1546 278 1645 334
rect 1485 273 1645 278
rect 2313 334 3115 339
rect 2313 278 2318 334
rect 2374 278 3054 334
rect 3110 278 3115 334
rect 2313 273 3115 278
rect 105 208 2287 213
rect 105 152 110 208
rect 166 152 2226 208
rect 2282 152 2287 208
rect 105 147 2287 152
rect 2497 208 2931 213
rect 2497 152 2502 208
rect 2558 152 2870 208
rect 2926 152 2931 208
rect 2497 147 2931 152
use nand2 XS1 ../gates
timestamp 1797452979
transform 1 0 2208 0 1 0
box 0 0 552 2468
use nand2 XS2 ../gates
timestamp 1797452979
transform 1 0 2760 0 1 0
box 0 0 552 2468
<< labels >>
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 clk
port 1 nsew
flabel metal3 381 525 461 591 0 FreeSans 160 0 0 0 inp
port 2 nsew
flabel metal3 1485 273 1565 339 0 FreeSans 160 0 0 0 inn
port 3 nsew
flabel metal3 2313 273 2393 339 0 FreeSans 160 0 0 0 q
port 4 nsew
flabel metal3 2497 147 2577 213 0 FreeSans 160 0 0 0 qb
port 5 nsew
flabel metal1 0 2372 3312 2468 0 FreeSans 160 0 0 0 vdd
port 6 nsew
flabel metal1 0 0 3312 96 0 FreeSans 160 0 0 0 vss
port 7 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 sn
flabel metal3 289 399 369 465 0 FreeSans 160 0 0 0 sp
<< end >>
