magic
tech sky130A
magscale 1 2
timestamp 1797411062
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 2116 2468
<< nmos >>
rect 194 783 234 1483
rect 290 783 330 1483
rect 386 783 426 1483
rect 482 783 522 1483
rect 978 1231 1018 1399
rect 1074 1231 1114 1399
rect 1570 783 1610 1483
rect 1666 783 1706 1483
rect 1762 783 1802 1483
rect 1858 783 1898 1483
<< pmos >>
rect 98 1627 138 2327
rect 194 1627 234 2327
rect 290 1627 330 2327
rect 386 1627 426 2327
rect 482 1627 522 2327
rect 578 1627 618 2327
rect 674 1627 714 2327
rect 770 1627 810 2327
rect 978 1627 1018 1795
rect 1074 1627 1114 1795
rect 1282 1627 1322 2327
rect 1378 1627 1418 2327
rect 1474 1627 1514 2327
rect 1570 1627 1610 2327
rect 1666 1627 1706 2327
rect 1762 1627 1802 2327
rect 1858 1627 1898 2327
rect 1954 1627 1994 2327
<< ndiff >>
rect 137 1471 194 1483
rect 137 795 149 1471
rect 183 795 194 1471
rect 137 783 194 795
rect 234 783 290 1483
rect 330 1471 386 1483
rect 330 795 341 1471
rect 375 795 386 1471
rect 330 783 386 795
rect 426 783 482 1483
rect 522 1471 579 1483
rect 522 795 533 1471
rect 567 795 579 1471
rect 522 783 579 795
rect 921 1387 978 1399
rect 921 1243 933 1387
rect 967 1243 978 1387
rect 921 1231 978 1243
rect 1018 1387 1074 1399
rect 1018 1243 1029 1387
rect 1063 1243 1074 1387
rect 1018 1231 1074 1243
rect 1114 1387 1171 1399
rect 1114 1243 1125 1387
rect 1159 1243 1171 1387
rect 1114 1231 1171 1243
rect 1513 1471 1570 1483
rect 1513 795 1525 1471
rect 1559 795 1570 1471
rect 1513 783 1570 795
rect 1610 783 1666 1483
rect 1706 1471 1762 1483
rect 1706 795 1717 1471
rect 1751 795 1762 1471
rect 1706 783 1762 795
rect 1802 783 1858 1483
rect 1898 1471 1955 1483
rect 1898 795 1909 1471
rect 1943 795 1955 1471
rect 1898 783 1955 795
<< pdiff >>
rect 41 2315 98 2327
rect 41 1639 53 2315
rect 87 1639 98 2315
rect 41 1627 98 1639
rect 138 2315 194 2327
rect 138 1639 149 2315
rect 183 1639 194 2315
rect 138 1627 194 1639
rect 234 2315 290 2327
rect 234 1639 245 2315
rect 279 1639 290 2315
rect 234 1627 290 1639
rect 330 2315 386 2327
rect 330 1639 341 2315
rect 375 1639 386 2315
rect 330 1627 386 1639
rect 426 2315 482 2327
rect 426 1639 437 2315
rect 471 1639 482 2315
rect 426 1627 482 1639
rect 522 2315 578 2327
rect 522 1639 533 2315
rect 567 1639 578 2315
rect 522 1627 578 1639
rect 618 2315 674 2327
rect 618 1639 629 2315
rect 663 1639 674 2315
rect 618 1627 674 1639
rect 714 2315 770 2327
rect 714 1639 725 2315
rect 759 1639 770 2315
rect 714 1627 770 1639
rect 810 2315 867 2327
rect 810 1639 821 2315
rect 855 1639 867 2315
rect 1225 2315 1282 2327
rect 810 1627 867 1639
rect 921 1783 978 1795
rect 921 1639 933 1783
rect 967 1639 978 1783
rect 921 1627 978 1639
rect 1018 1783 1074 1795
rect 1018 1639 1029 1783
rect 1063 1639 1074 1783
rect 1018 1627 1074 1639
rect 1114 1783 1171 1795
rect 1114 1639 1125 1783
rect 1159 1639 1171 1783
rect 1114 1627 1171 1639
rect 1225 1639 1237 2315
rect 1271 1639 1282 2315
rect 1225 1627 1282 1639
rect 1322 2315 1378 2327
rect 1322 1639 1333 2315
rect 1367 1639 1378 2315
rect 1322 1627 1378 1639
rect 1418 2315 1474 2327
rect 1418 1639 1429 2315
rect 1463 1639 1474 2315
rect 1418 1627 1474 1639
rect 1514 2315 1570 2327
rect 1514 1639 1525 2315
rect 1559 1639 1570 2315
rect 1514 1627 1570 1639
rect 1610 2315 1666 2327
rect 1610 1639 1621 2315
rect 1655 1639 1666 2315
rect 1610 1627 1666 1639
rect 1706 2315 1762 2327
rect 1706 1639 1717 2315
rect 1751 1639 1762 2315
rect 1706 1627 1762 1639
rect 1802 2315 1858 2327
rect 1802 1639 1813 2315
rect 1847 1639 1858 2315
rect 1802 1627 1858 1639
rect 1898 2315 1954 2327
rect 1898 1639 1909 2315
rect 1943 1639 1954 2315
rect 1898 1627 1954 1639
rect 1994 2315 2051 2327
rect 1994 1639 2005 2315
rect 2039 1639 2051 2315
rect 1994 1627 2051 1639
<< ndiffc >>
rect 149 795 183 1471
rect 341 795 375 1471
rect 533 795 567 1471
rect 933 1243 967 1387
rect 1029 1243 1063 1387
rect 1125 1243 1159 1387
rect 1525 795 1559 1471
rect 1717 795 1751 1471
rect 1909 795 1943 1471
<< pdiffc >>
rect 53 1639 87 2315
rect 149 1639 183 2315
rect 245 1639 279 2315
rect 341 1639 375 2315
rect 437 1639 471 2315
rect 533 1639 567 2315
rect 629 1639 663 2315
rect 725 1639 759 2315
rect 821 1639 855 2315
rect 933 1639 967 1783
rect 1029 1639 1063 1783
rect 1125 1639 1159 1783
rect 1237 1639 1271 2315
rect 1333 1639 1367 2315
rect 1429 1639 1463 2315
rect 1525 1639 1559 2315
rect 1621 1639 1655 2315
rect 1717 1639 1751 2315
rect 1813 1639 1847 2315
rect 1909 1639 1943 2315
rect 2005 1639 2039 2315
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
rect 98 2327 138 2353
rect 194 2327 234 2353
rect 290 2327 330 2353
rect 386 2327 426 2353
rect 482 2327 522 2353
rect 578 2327 618 2353
rect 674 2327 714 2353
rect 770 2327 810 2353
rect 1282 2327 1322 2353
rect 1378 2327 1418 2353
rect 1474 2327 1514 2353
rect 1570 2327 1610 2353
rect 1666 2327 1706 2353
rect 1762 2327 1802 2353
rect 1858 2327 1898 2353
rect 1954 2327 1994 2353
rect 978 1795 1018 1821
rect 1074 1795 1114 1821
rect 98 1587 138 1627
rect 91 1571 145 1587
rect 91 1537 101 1571
rect 135 1537 145 1571
rect 91 1521 145 1537
rect 194 1483 234 1627
rect 290 1587 330 1627
rect 386 1587 426 1627
rect 283 1571 337 1587
rect 283 1537 293 1571
rect 327 1537 337 1571
rect 283 1521 337 1537
rect 379 1571 433 1587
rect 379 1537 389 1571
rect 423 1537 433 1571
rect 379 1521 433 1537
rect 290 1483 330 1521
rect 386 1483 426 1521
rect 482 1483 522 1627
rect 578 1587 618 1627
rect 571 1571 625 1587
rect 571 1537 581 1571
rect 615 1537 625 1571
rect 571 1521 625 1537
rect 194 649 234 783
rect 290 757 330 783
rect 386 757 426 783
rect 482 733 522 783
rect 674 733 714 1627
rect 475 717 529 733
rect 475 683 485 717
rect 519 683 529 717
rect 475 667 529 683
rect 667 717 721 733
rect 667 683 677 717
rect 711 683 721 717
rect 667 667 721 683
rect 770 649 810 1627
rect 978 1503 1018 1627
rect 1074 1587 1114 1627
rect 1067 1571 1121 1587
rect 1067 1537 1077 1571
rect 1111 1537 1121 1571
rect 1067 1521 1121 1537
rect 971 1487 1025 1503
rect 971 1453 981 1487
rect 1015 1453 1025 1487
rect 971 1437 1025 1453
rect 978 1399 1018 1437
rect 1074 1399 1114 1521
rect 978 1205 1018 1231
rect 1074 1205 1114 1231
rect 1282 649 1322 1627
rect 1378 733 1418 1627
rect 1474 1587 1514 1627
rect 1467 1571 1521 1587
rect 1467 1537 1477 1571
rect 1511 1537 1521 1571
rect 1467 1521 1521 1537
rect 1570 1483 1610 1627
rect 1666 1587 1706 1627
rect 1762 1587 1802 1627
rect 1659 1571 1713 1587
rect 1659 1537 1669 1571
rect 1703 1537 1713 1571
rect 1659 1521 1713 1537
rect 1755 1571 1809 1587
rect 1755 1537 1765 1571
rect 1799 1537 1809 1571
rect 1755 1521 1809 1537
rect 1666 1483 1706 1521
rect 1762 1483 1802 1521
rect 1858 1483 1898 1627
rect 1954 1587 1994 1627
rect 1947 1571 2001 1587
rect 1947 1537 1957 1571
rect 1991 1537 2001 1571
rect 1947 1521 2001 1537
rect 1570 733 1610 783
rect 1666 757 1706 783
rect 1762 757 1802 783
rect 1371 717 1425 733
rect 1371 683 1381 717
rect 1415 683 1425 717
rect 1371 667 1425 683
rect 1563 717 1617 733
rect 1563 683 1573 717
rect 1607 683 1617 717
rect 1563 667 1617 683
rect 1858 649 1898 783
rect 187 633 241 649
rect 187 599 197 633
rect 231 599 241 633
rect 187 583 241 599
rect 763 633 817 649
rect 763 599 773 633
rect 807 599 817 633
rect 763 583 817 599
rect 1275 633 1329 649
rect 1275 599 1285 633
rect 1319 599 1329 633
rect 1275 583 1329 599
rect 1851 633 1905 649
rect 1851 599 1861 633
rect 1895 599 1905 633
rect 1851 583 1905 599
<< polycont >>
rect 101 1537 135 1571
rect 293 1537 327 1571
rect 389 1537 423 1571
rect 581 1537 615 1571
rect 485 683 519 717
rect 677 683 711 717
rect 1077 1537 1111 1571
rect 981 1453 1015 1487
rect 1477 1537 1511 1571
rect 1669 1537 1703 1571
rect 1765 1537 1799 1571
rect 1957 1537 1991 1571
rect 1381 683 1415 717
rect 1573 683 1607 717
rect 197 599 231 633
rect 773 599 807 633
rect 1285 599 1319 633
rect 1861 599 1895 633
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
rect 53 2315 87 2390
rect 53 1623 87 1639
rect 149 2315 183 2331
rect 149 1623 183 1639
rect 245 2315 279 2390
rect 245 1623 279 1639
rect 341 2315 375 2331
rect 341 1623 375 1639
rect 437 2315 471 2331
rect 437 1623 471 1639
rect 533 2315 567 2331
rect 533 1623 567 1639
rect 629 2315 663 2331
rect 629 1623 663 1639
rect 725 2315 759 2331
rect 725 1623 759 1639
rect 821 2315 855 2390
rect 821 1623 855 1639
rect 933 1783 967 1799
rect 933 1623 967 1639
rect 1029 1783 1063 2390
rect 1237 2315 1271 2390
rect 1029 1623 1063 1639
rect 1125 1783 1159 1799
rect 1125 1623 1159 1639
rect 1237 1623 1271 1639
rect 1333 2315 1367 2331
rect 1333 1623 1367 1639
rect 1429 2315 1463 2331
rect 1429 1623 1463 1639
rect 1525 2315 1559 2331
rect 1525 1623 1559 1639
rect 1621 2315 1655 2331
rect 1621 1623 1655 1639
rect 1717 2315 1751 2331
rect 1717 1623 1751 1639
rect 1813 2315 1847 2390
rect 1813 1623 1847 1639
rect 1909 2315 1943 2331
rect 1909 1623 1943 1639
rect 2005 2315 2039 2390
rect 2005 1623 2039 1639
rect 101 1571 135 1587
rect 293 1571 327 1587
rect 135 1537 293 1571
rect 101 1521 135 1537
rect 293 1521 327 1537
rect 389 1571 423 1587
rect 581 1571 615 1587
rect 1077 1571 1111 1587
rect 423 1537 581 1571
rect 967 1537 1077 1571
rect 389 1521 423 1537
rect 581 1521 615 1537
rect 1077 1521 1111 1537
rect 1477 1571 1511 1587
rect 1669 1571 1703 1587
rect 1511 1537 1669 1571
rect 1477 1521 1511 1537
rect 1669 1521 1703 1537
rect 1765 1571 1799 1587
rect 1957 1571 1991 1587
rect 1799 1537 1957 1571
rect 1765 1521 1799 1537
rect 1957 1521 1991 1537
rect 981 1487 1015 1503
rect 149 1471 183 1487
rect 149 779 183 795
rect 341 1471 375 1487
rect 341 779 375 795
rect 533 1471 567 1487
rect 1015 1453 1125 1487
rect 1525 1471 1559 1487
rect 981 1437 1015 1453
rect 933 1387 967 1403
rect 933 1227 967 1243
rect 1029 1387 1063 1403
rect 1029 1227 1063 1243
rect 1125 1387 1159 1403
rect 1125 1227 1159 1243
rect 533 779 567 795
rect 1525 779 1559 795
rect 1717 1471 1751 1487
rect 1717 779 1751 795
rect 1909 1471 1943 1487
rect 1909 779 1943 795
rect 485 717 519 733
rect 677 717 711 733
rect 1381 717 1415 733
rect 1573 717 1607 733
rect 519 683 677 717
rect 711 683 1381 717
rect 1415 683 1573 717
rect 485 667 519 683
rect 677 667 711 683
rect 1381 667 1415 683
rect 1573 667 1607 683
rect 197 633 231 649
rect 773 633 807 649
rect 1285 633 1319 649
rect 1861 633 1895 649
rect 231 599 773 633
rect 807 599 1285 633
rect 1319 599 1861 633
rect 197 583 231 599
rect 773 583 807 599
rect 1285 583 1319 599
rect 1861 583 1895 599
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
rect 149 2281 183 2315
rect 341 2281 375 2315
rect 437 1639 471 1673
rect 533 2281 567 2315
rect 629 1639 663 1673
rect 725 2281 759 2315
rect 933 1639 967 1673
rect 1125 1639 1159 1673
rect 1333 2281 1367 2315
rect 1429 1639 1463 1673
rect 1525 2281 1559 2315
rect 1621 1639 1655 1673
rect 1717 2281 1751 2315
rect 1909 2281 1943 2315
rect 933 1537 967 1571
rect 149 795 183 829
rect 341 1437 375 1471
rect 1125 1453 1159 1487
rect 933 1353 967 1387
rect 1029 1243 1063 1277
rect 1125 1353 1159 1387
rect 533 795 567 829
rect 1525 795 1559 829
rect 1717 1437 1751 1471
rect 1909 795 1943 829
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
rect 0 2424 2116 2468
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
rect 1995 2390 2116 2424
rect 0 2372 2116 2390
rect 143 2315 765 2327
rect 143 2281 149 2315
rect 183 2281 341 2315
rect 375 2281 533 2315
rect 567 2281 725 2315
rect 759 2281 765 2315
rect 143 2269 765 2281
rect 1327 2315 1949 2327
rect 1327 2281 1333 2315
rect 1367 2281 1525 2315
rect 1559 2281 1717 2315
rect 1751 2281 1909 2315
rect 1943 2281 1949 2315
rect 1327 2269 1949 2281
rect 431 1673 477 1685
rect 431 1639 437 1673
rect 471 1639 477 1673
rect 431 1580 477 1639
rect 623 1673 669 1685
rect 623 1639 629 1673
rect 663 1639 669 1673
rect 623 1580 669 1639
rect 927 1673 973 1685
rect 927 1639 933 1673
rect 967 1639 973 1673
rect 927 1580 973 1639
rect 335 1571 973 1580
rect 335 1537 933 1571
rect 967 1537 973 1571
rect 335 1528 973 1537
rect 335 1471 381 1528
rect 335 1437 341 1471
rect 375 1437 381 1471
rect 335 1425 381 1437
rect 927 1387 973 1528
rect 927 1353 933 1387
rect 967 1353 973 1387
rect 927 1341 973 1353
rect 1119 1673 1165 1685
rect 1119 1639 1125 1673
rect 1159 1639 1165 1673
rect 1119 1580 1165 1639
rect 1423 1673 1469 1685
rect 1423 1639 1429 1673
rect 1463 1639 1469 1673
rect 1423 1580 1469 1639
rect 1615 1673 1661 1685
rect 1615 1639 1621 1673
rect 1655 1639 1661 1673
rect 1615 1580 1661 1639
rect 1119 1528 1757 1580
rect 1119 1487 1165 1528
rect 1119 1453 1125 1487
rect 1159 1453 1165 1487
rect 1119 1387 1165 1453
rect 1711 1471 1757 1528
rect 1711 1437 1717 1471
rect 1751 1437 1757 1471
rect 1711 1425 1757 1437
rect 1119 1353 1125 1387
rect 1159 1353 1165 1387
rect 1119 1341 1165 1353
rect 1023 1277 1069 1289
rect 1023 1243 1029 1277
rect 1063 1243 1069 1277
rect 143 829 189 841
rect 143 795 149 829
rect 183 795 189 829
rect 143 96 189 795
rect 527 829 573 841
rect 527 795 533 829
rect 567 795 573 829
rect 527 96 573 795
rect 1023 96 1069 1243
rect 1519 829 1565 841
rect 1519 795 1525 829
rect 1559 795 1565 829
rect 1519 96 1565 795
rect 1903 829 1949 841
rect 1903 795 1909 829
rect 1943 795 1949 829
rect 1903 96 1949 795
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
<< labels >>
flabel locali 1765 1537 1799 1571 0 FreeSans 160 0 0 0 in1p
port 1 nsew
flabel locali 293 1537 327 1571 0 FreeSans 160 0 0 0 in1n
port 2 nsew
flabel locali 1477 1537 1511 1571 0 FreeSans 160 0 0 0 in2p
port 3 nsew
flabel locali 581 1537 615 1571 0 FreeSans 160 0 0 0 in2n
port 4 nsew
flabel locali 677 683 711 717 0 FreeSans 160 0 0 0 s
port 5 nsew
flabel locali 773 599 807 633 0 FreeSans 160 0 0 0 sn
port 6 nsew
flabel metal1 927 1528 973 1580 0 FreeSans 160 0 0 0 outp
port 7 nsew
flabel metal1 1119 1528 1165 1580 0 FreeSans 160 0 0 0 outn
port 8 nsew
flabel metal1 0 2372 2116 2468 0 FreeSans 160 0 0 0 vdd
port 9 nsew
flabel metal1 0 0 2116 96 0 FreeSans 160 0 0 0 vss
port 10 nsew
<< end >>
