magic
tech sky130A
magscale 1 2
timestamp 1797406465
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1843 368 2720
<< nmos >>
rect 169 136 199 472
<< pmos >>
rect 169 1907 199 2579
<< ndiff >>
rect 63 460 169 472
rect 63 148 75 460
rect 109 148 169 460
rect 63 136 169 148
rect 199 460 305 472
rect 199 148 259 460
rect 293 148 305 460
rect 199 136 305 148
<< pdiff >>
rect 63 2567 169 2579
rect 63 1919 75 2567
rect 109 1919 169 2567
rect 63 1907 169 1919
rect 199 2567 305 2579
rect 199 1919 259 2567
rect 293 1919 305 2567
rect 199 1907 305 1919
<< ndiffc >>
rect 75 148 109 460
rect 259 148 293 460
<< pdiffc >>
rect 75 1919 109 2567
rect 259 1919 293 2567
<< psubdiff >>
rect 36 65 332 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 332 65
rect 36 23 332 31
<< nsubdiff >>
rect 36 2676 332 2684
rect 36 2642 75 2676
rect 109 2642 167 2676
rect 201 2642 259 2676
rect 293 2642 332 2676
rect 36 2634 332 2642
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
<< nsubdiffcont >>
rect 75 2642 109 2676
rect 167 2642 201 2676
rect 259 2642 293 2676
<< poly >>
rect 169 2579 199 2605
rect 169 1848 199 1907
rect 157 1832 211 1848
rect 157 1798 167 1832
rect 201 1798 211 1832
rect 157 1782 211 1798
rect 157 908 211 924
rect 157 874 167 908
rect 201 874 211 908
rect 157 858 211 874
rect 169 472 199 858
rect 169 110 199 136
<< polycont >>
rect 167 1798 201 1832
rect 167 874 201 908
<< locali >>
rect 36 2642 75 2676
rect 109 2642 121 2676
rect 155 2642 167 2676
rect 201 2642 213 2676
rect 247 2642 259 2676
rect 293 2642 332 2676
rect 75 2567 109 2583
rect 75 950 109 1919
rect 259 2567 293 2642
rect 259 1903 293 1919
rect 75 460 109 916
rect 167 1832 201 1848
rect 167 1034 201 1798
rect 167 908 201 1000
rect 167 858 201 874
rect 75 132 109 148
rect 259 460 293 476
rect 259 65 293 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 332 65
<< viali >>
rect 121 2642 155 2676
rect 213 2642 247 2676
rect 75 916 109 950
rect 167 1000 201 1034
rect 121 31 155 65
rect 213 31 247 65
<< metal1 >>
rect 0 2676 368 2720
rect 0 2642 121 2676
rect 155 2642 213 2676
rect 247 2642 368 2676
rect 0 2624 368 2642
rect 106 1034 262 1043
rect 106 1000 167 1034
rect 201 1000 262 1034
rect 106 991 262 1000
rect 14 950 170 959
rect 14 916 75 950
rect 109 916 170 950
rect 14 907 170 916
rect 0 65 368 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 368 65
rect 0 0 368 31
<< labels >>
flabel metal1 106 991 186 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 14 907 94 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2624 368 2720 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 368 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
