magic
tech sky130A
magscale 1 2
timestamp 1797407607
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 2116 2468
<< nmos >>
rect 123 136 153 808
rect 219 136 249 808
rect 355 136 385 808
rect 451 136 481 808
rect 587 136 617 808
rect 683 136 713 808
rect 819 136 849 808
rect 915 136 945 808
<< pmos >>
rect 123 1655 153 2327
rect 219 1655 249 2327
rect 355 1655 385 2327
rect 451 1655 481 2327
rect 587 1655 617 2327
rect 683 1655 713 2327
rect 819 1655 849 2327
rect 915 1655 945 2327
rect 1051 1655 1081 2327
rect 1147 1655 1177 2327
rect 1283 1655 1313 2327
rect 1379 1655 1409 2327
rect 1515 1655 1545 2327
rect 1611 1655 1641 2327
rect 1747 1655 1777 2327
rect 1843 1655 1873 2327
<< ndiff >>
rect 41 796 123 808
rect 41 148 53 796
rect 87 148 123 796
rect 41 136 123 148
rect 153 780 219 808
rect 153 148 164 780
rect 198 148 219 780
rect 153 136 219 148
rect 249 796 355 808
rect 249 148 285 796
rect 319 148 355 796
rect 249 136 355 148
rect 385 780 451 808
rect 385 148 396 780
rect 430 148 451 780
rect 385 136 451 148
rect 481 796 587 808
rect 481 148 517 796
rect 551 148 587 796
rect 481 136 587 148
rect 617 780 683 808
rect 617 148 628 780
rect 662 148 683 780
rect 617 136 683 148
rect 713 796 819 808
rect 713 148 749 796
rect 783 148 819 796
rect 713 136 819 148
rect 849 780 915 808
rect 849 148 860 780
rect 894 148 915 780
rect 849 136 915 148
rect 945 796 1027 808
rect 945 148 981 796
rect 1015 148 1027 796
rect 945 136 1027 148
<< pdiff >>
rect 41 2315 123 2327
rect 41 1667 53 2315
rect 87 1667 123 2315
rect 41 1655 123 1667
rect 153 2315 219 2327
rect 153 1683 164 2315
rect 198 1683 219 2315
rect 153 1655 219 1683
rect 249 2315 355 2327
rect 249 1667 285 2315
rect 319 1667 355 2315
rect 249 1655 355 1667
rect 385 2315 451 2327
rect 385 1683 396 2315
rect 430 1683 451 2315
rect 385 1655 451 1683
rect 481 2315 587 2327
rect 481 1667 517 2315
rect 551 1667 587 2315
rect 481 1655 587 1667
rect 617 2315 683 2327
rect 617 1683 628 2315
rect 662 1683 683 2315
rect 617 1655 683 1683
rect 713 2315 819 2327
rect 713 1667 749 2315
rect 783 1667 819 2315
rect 713 1655 819 1667
rect 849 2315 915 2327
rect 849 1683 860 2315
rect 894 1683 915 2315
rect 849 1655 915 1683
rect 945 2315 1051 2327
rect 945 1667 981 2315
rect 1015 1667 1051 2315
rect 945 1655 1051 1667
rect 1081 2315 1147 2327
rect 1081 1683 1092 2315
rect 1126 1683 1147 2315
rect 1081 1655 1147 1683
rect 1177 2315 1283 2327
rect 1177 1667 1213 2315
rect 1247 1667 1283 2315
rect 1177 1655 1283 1667
rect 1313 2315 1379 2327
rect 1313 1683 1324 2315
rect 1358 1683 1379 2315
rect 1313 1655 1379 1683
rect 1409 2315 1515 2327
rect 1409 1667 1445 2315
rect 1479 1667 1515 2315
rect 1409 1655 1515 1667
rect 1545 2315 1611 2327
rect 1545 1683 1556 2315
rect 1590 1683 1611 2315
rect 1545 1655 1611 1683
rect 1641 2315 1747 2327
rect 1641 1667 1677 2315
rect 1711 1667 1747 2315
rect 1641 1655 1747 1667
rect 1777 2315 1843 2327
rect 1777 1683 1788 2315
rect 1822 1683 1843 2315
rect 1777 1655 1843 1683
rect 1873 2315 1955 2327
rect 1873 1667 1909 2315
rect 1943 1667 1955 2315
rect 1873 1655 1955 1667
<< ndiffc >>
rect 53 148 87 796
rect 164 148 198 780
rect 285 148 319 796
rect 396 148 430 780
rect 517 148 551 796
rect 628 148 662 780
rect 749 148 783 796
rect 860 148 894 780
rect 981 148 1015 796
<< pdiffc >>
rect 53 1667 87 2315
rect 164 1683 198 2315
rect 285 1667 319 2315
rect 396 1683 430 2315
rect 517 1667 551 2315
rect 628 1683 662 2315
rect 749 1667 783 2315
rect 860 1683 894 2315
rect 981 1667 1015 2315
rect 1092 1683 1126 2315
rect 1213 1667 1247 2315
rect 1324 1683 1358 2315
rect 1445 1667 1479 2315
rect 1556 1683 1590 2315
rect 1677 1667 1711 2315
rect 1788 1683 1822 2315
rect 1909 1667 1943 2315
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
rect 123 2327 153 2353
rect 219 2327 249 2353
rect 355 2327 385 2353
rect 451 2327 481 2353
rect 587 2327 617 2353
rect 683 2327 713 2353
rect 819 2327 849 2353
rect 915 2327 945 2353
rect 1051 2327 1081 2353
rect 1147 2327 1177 2353
rect 1283 2327 1313 2353
rect 1379 2327 1409 2353
rect 1515 2327 1545 2353
rect 1611 2327 1641 2353
rect 1747 2327 1777 2353
rect 1843 2327 1873 2353
rect 123 1596 153 1655
rect 219 1596 249 1655
rect 355 1596 385 1655
rect 451 1596 481 1655
rect 587 1596 617 1655
rect 683 1596 713 1655
rect 819 1596 849 1655
rect 915 1596 945 1655
rect 1051 1596 1081 1655
rect 1147 1596 1177 1655
rect 1283 1596 1313 1655
rect 1379 1596 1409 1655
rect 1515 1596 1545 1655
rect 1611 1596 1641 1655
rect 1747 1596 1777 1655
rect 1843 1596 1873 1655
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
rect 575 1580 629 1596
rect 575 1546 585 1580
rect 619 1546 629 1580
rect 575 1530 629 1546
rect 671 1580 725 1596
rect 671 1546 681 1580
rect 715 1546 725 1580
rect 671 1530 725 1546
rect 807 1580 861 1596
rect 807 1546 817 1580
rect 851 1546 861 1580
rect 807 1530 861 1546
rect 903 1580 957 1596
rect 903 1546 913 1580
rect 947 1546 957 1580
rect 903 1530 957 1546
rect 1039 1580 1093 1596
rect 1039 1546 1049 1580
rect 1083 1546 1093 1580
rect 1039 1530 1093 1546
rect 1135 1580 1189 1596
rect 1135 1546 1145 1580
rect 1179 1546 1189 1580
rect 1135 1530 1189 1546
rect 1271 1580 1325 1596
rect 1271 1546 1281 1580
rect 1315 1546 1325 1580
rect 1271 1530 1325 1546
rect 1367 1580 1421 1596
rect 1367 1546 1377 1580
rect 1411 1546 1421 1580
rect 1367 1530 1421 1546
rect 1503 1580 1557 1596
rect 1503 1546 1513 1580
rect 1547 1546 1557 1580
rect 1503 1530 1557 1546
rect 1599 1580 1653 1596
rect 1599 1546 1609 1580
rect 1643 1546 1653 1580
rect 1599 1530 1653 1546
rect 1735 1580 1789 1596
rect 1735 1546 1745 1580
rect 1779 1546 1789 1580
rect 1735 1530 1789 1546
rect 1831 1580 1885 1596
rect 1831 1546 1841 1580
rect 1875 1546 1885 1580
rect 1831 1530 1885 1546
rect 111 908 165 924
rect 111 874 121 908
rect 155 874 165 908
rect 111 858 165 874
rect 207 908 261 924
rect 207 874 217 908
rect 251 874 261 908
rect 207 858 261 874
rect 343 908 397 924
rect 343 874 353 908
rect 387 874 397 908
rect 343 858 397 874
rect 439 908 493 924
rect 439 874 449 908
rect 483 874 493 908
rect 439 858 493 874
rect 575 908 629 924
rect 575 874 585 908
rect 619 874 629 908
rect 575 858 629 874
rect 671 908 725 924
rect 671 874 681 908
rect 715 874 725 908
rect 671 858 725 874
rect 807 908 861 924
rect 807 874 817 908
rect 851 874 861 908
rect 807 858 861 874
rect 903 908 957 924
rect 903 874 913 908
rect 947 874 957 908
rect 903 858 957 874
rect 123 808 153 858
rect 219 808 249 858
rect 355 808 385 858
rect 451 808 481 858
rect 587 808 617 858
rect 683 808 713 858
rect 819 808 849 858
rect 915 808 945 858
rect 123 110 153 136
rect 219 110 249 136
rect 355 110 385 136
rect 451 110 481 136
rect 587 110 617 136
rect 683 110 713 136
rect 819 110 849 136
rect 915 110 945 136
<< polycont >>
rect 121 1546 155 1580
rect 217 1546 251 1580
rect 353 1546 387 1580
rect 449 1546 483 1580
rect 585 1546 619 1580
rect 681 1546 715 1580
rect 817 1546 851 1580
rect 913 1546 947 1580
rect 1049 1546 1083 1580
rect 1145 1546 1179 1580
rect 1281 1546 1315 1580
rect 1377 1546 1411 1580
rect 1513 1546 1547 1580
rect 1609 1546 1643 1580
rect 1745 1546 1779 1580
rect 1841 1546 1875 1580
rect 121 874 155 908
rect 217 874 251 908
rect 353 874 387 908
rect 449 874 483 908
rect 585 874 619 908
rect 681 874 715 908
rect 817 874 851 908
rect 913 874 947 908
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
rect 164 2315 198 2390
rect 164 1667 198 1683
rect 285 2315 319 2331
rect 396 2315 430 2390
rect 396 1667 430 1683
rect 517 2315 551 2331
rect 628 2315 662 2390
rect 628 1667 662 1683
rect 749 2315 783 2331
rect 860 2315 894 2390
rect 860 1667 894 1683
rect 981 2315 1015 2331
rect 1092 2315 1126 2390
rect 1092 1667 1126 1683
rect 1213 2315 1247 2331
rect 1324 2315 1358 2390
rect 1324 1667 1358 1683
rect 1445 2315 1479 2331
rect 1556 2315 1590 2390
rect 1556 1667 1590 1683
rect 1677 2315 1711 2331
rect 1788 2315 1822 2390
rect 1788 1667 1822 1683
rect 1909 2315 1943 2331
rect 53 950 87 1667
rect 53 796 87 916
rect 121 1580 155 1596
rect 121 1034 155 1546
rect 121 908 155 1000
rect 121 858 155 874
rect 217 1580 251 1596
rect 217 1034 251 1546
rect 217 908 251 1000
rect 217 858 251 874
rect 285 950 319 1667
rect 285 796 319 916
rect 353 1580 387 1596
rect 353 1034 387 1546
rect 353 908 387 1000
rect 353 858 387 874
rect 449 1580 483 1596
rect 449 1034 483 1546
rect 449 908 483 1000
rect 449 858 483 874
rect 517 950 551 1667
rect 517 796 551 916
rect 585 1580 619 1596
rect 585 1034 619 1546
rect 585 908 619 1000
rect 585 858 619 874
rect 681 1580 715 1596
rect 681 1034 715 1546
rect 681 908 715 1000
rect 681 858 715 874
rect 749 950 783 1667
rect 749 796 783 916
rect 817 1580 851 1596
rect 817 1034 851 1546
rect 817 908 851 1000
rect 817 858 851 874
rect 913 1580 947 1596
rect 913 1034 947 1546
rect 913 908 947 1000
rect 913 858 947 874
rect 981 950 1015 1667
rect 1049 1580 1083 1596
rect 1049 1034 1083 1546
rect 1145 1580 1179 1596
rect 1145 1034 1179 1546
rect 1213 950 1247 1667
rect 1281 1580 1315 1596
rect 1281 1034 1315 1546
rect 1377 1580 1411 1596
rect 1377 1034 1411 1546
rect 1445 950 1479 1667
rect 1513 1580 1547 1596
rect 1513 1034 1547 1546
rect 1609 1580 1643 1596
rect 1609 1034 1643 1546
rect 1677 950 1711 1667
rect 1745 1580 1779 1596
rect 1745 1034 1779 1546
rect 1841 1580 1875 1596
rect 1841 1034 1875 1546
rect 1909 950 1943 1667
rect 981 796 1015 916
rect 53 132 87 148
rect 164 780 198 796
rect 164 65 198 148
rect 285 132 319 148
rect 396 780 430 796
rect 396 65 430 148
rect 517 132 551 148
rect 628 780 662 796
rect 628 65 662 148
rect 749 132 783 148
rect 860 780 894 796
rect 860 65 894 148
rect 981 132 1015 148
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
rect 53 916 87 950
rect 121 1000 155 1034
rect 217 1000 251 1034
rect 285 916 319 950
rect 353 1000 387 1034
rect 449 1000 483 1034
rect 517 916 551 950
rect 585 1000 619 1034
rect 681 1000 715 1034
rect 749 916 783 950
rect 817 1000 851 1034
rect 913 1000 947 1034
rect 1049 1000 1083 1034
rect 1145 1000 1179 1034
rect 981 916 1015 950
rect 1281 1000 1315 1034
rect 1377 1000 1411 1034
rect 1213 916 1247 950
rect 1513 1000 1547 1034
rect 1609 1000 1643 1034
rect 1445 916 1479 950
rect 1745 1000 1779 1034
rect 1841 1000 1875 1034
rect 1677 916 1711 950
rect 1909 916 1943 950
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
rect 98 1034 1898 1043
rect 98 1000 121 1034
rect 155 1000 217 1034
rect 251 1000 353 1034
rect 387 1000 449 1034
rect 483 1000 585 1034
rect 619 1000 681 1034
rect 715 1000 817 1034
rect 851 1000 913 1034
rect 947 1000 1049 1034
rect 1083 1000 1145 1034
rect 1179 1000 1281 1034
rect 1315 1000 1377 1034
rect 1411 1000 1513 1034
rect 1547 1000 1609 1034
rect 1643 1000 1745 1034
rect 1779 1000 1841 1034
rect 1875 1000 1898 1034
rect 98 991 1898 1000
rect 30 950 1966 959
rect 30 916 53 950
rect 87 916 285 950
rect 319 916 517 950
rect 551 916 749 950
rect 783 916 981 950
rect 1015 916 1213 950
rect 1247 916 1445 950
rect 1479 916 1677 950
rect 1711 916 1909 950
rect 1943 916 1966 950
rect 30 907 1966 916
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
flabel metal1 98 991 178 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2372 2116 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 2116 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
