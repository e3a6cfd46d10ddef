magic
tech sky130A
magscale 1 2
timestamp 1797411335
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1591 920 2468
<< nmos >>
rect 98 136 298 220
rect 466 136 666 536
<< pmos >>
rect 98 2075 298 2327
<< ndiff >>
rect 409 508 466 536
rect 41 208 98 220
rect 41 148 53 208
rect 87 148 98 208
rect 41 136 98 148
rect 298 192 355 220
rect 298 148 309 192
rect 343 148 355 192
rect 298 136 355 148
rect 409 148 421 508
rect 455 148 466 508
rect 409 136 466 148
rect 666 508 723 536
rect 666 148 677 508
rect 711 148 723 508
rect 666 136 723 148
<< pdiff >>
rect 41 2315 98 2327
rect 41 2087 53 2315
rect 87 2087 98 2315
rect 41 2075 98 2087
rect 298 2315 355 2327
rect 298 2103 309 2315
rect 343 2103 355 2315
rect 298 2075 355 2103
<< ndiffc >>
rect 53 148 87 208
rect 309 148 343 192
rect 421 148 455 508
rect 677 148 711 508
<< pdiffc >>
rect 53 2087 87 2315
rect 309 2103 343 2315
<< psubdiff >>
rect 36 65 884 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 535 65
rect 569 31 627 65
rect 661 31 719 65
rect 753 31 811 65
rect 845 31 884 65
rect 36 23 884 31
<< nsubdiff >>
rect 36 2424 884 2432
rect 36 2390 75 2424
rect 109 2390 167 2424
rect 201 2390 259 2424
rect 293 2390 351 2424
rect 385 2390 443 2424
rect 477 2390 535 2424
rect 569 2390 627 2424
rect 661 2390 719 2424
rect 753 2390 811 2424
rect 845 2390 884 2424
rect 36 2382 884 2390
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
<< poly >>
rect 98 2327 298 2353
rect 98 1580 298 2075
rect 98 1546 181 1580
rect 215 1546 298 1580
rect 98 1530 298 1546
rect 98 908 298 924
rect 98 874 181 908
rect 215 874 298 908
rect 98 220 298 874
rect 466 908 666 924
rect 466 874 549 908
rect 583 874 666 908
rect 466 536 666 874
rect 98 110 298 136
rect 466 110 666 136
<< polycont >>
rect 181 1546 215 1580
rect 181 874 215 908
rect 549 874 583 908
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
rect 845 2390 884 2424
rect 53 2315 87 2331
rect 309 2315 343 2390
rect 309 2087 343 2103
rect 53 950 87 2087
rect 53 208 87 916
rect 181 1580 215 1596
rect 181 1034 215 1546
rect 181 908 215 1000
rect 181 858 215 874
rect 549 908 583 916
rect 549 858 583 874
rect 421 508 455 524
rect 53 132 87 148
rect 309 192 343 208
rect 309 65 343 148
rect 421 65 455 148
rect 677 508 711 524
rect 677 65 711 148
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
rect 845 31 884 65
<< viali >>
rect 121 2390 155 2424
rect 213 2390 247 2424
rect 305 2390 339 2424
rect 397 2390 431 2424
rect 489 2390 523 2424
rect 581 2390 615 2424
rect 673 2390 707 2424
rect 765 2390 799 2424
rect 53 916 87 950
rect 181 1000 215 1034
rect 549 916 583 950
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
rect 489 31 523 65
rect 581 31 615 65
rect 673 31 707 65
rect 765 31 799 65
<< metal1 >>
rect 0 2424 920 2468
rect 0 2390 121 2424
rect 155 2390 213 2424
rect 247 2390 305 2424
rect 339 2390 397 2424
rect 431 2390 489 2424
rect 523 2390 581 2424
rect 615 2390 673 2424
rect 707 2390 765 2424
rect 799 2390 920 2424
rect 0 2372 920 2390
rect 158 1034 238 1043
rect 158 1000 181 1034
rect 215 1000 238 1034
rect 158 991 238 1000
rect 30 950 606 959
rect 30 916 53 950
rect 87 916 549 950
rect 583 916 606 950
rect 30 907 606 916
rect 0 65 920 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 489 65
rect 523 31 581 65
rect 615 31 673 65
rect 707 31 765 65
rect 799 31 920 65
rect 0 0 920 31
<< labels >>
flabel metal1 158 991 238 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 30 907 110 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2372 920 2468 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 920 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
