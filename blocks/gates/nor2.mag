magic
tech sky130A
magscale 1 2
timestamp 1797406466
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1843 552 2720
<< nmos >>
rect 169 136 199 220
rect 353 136 383 220
<< pmos >>
rect 169 2243 199 2579
rect 353 2243 383 2579
<< ndiff >>
rect 63 208 169 220
rect 63 148 75 208
rect 109 148 169 208
rect 63 136 169 148
rect 199 208 353 220
rect 199 148 259 208
rect 293 148 353 208
rect 199 136 353 148
rect 383 208 489 220
rect 383 148 443 208
rect 477 148 489 208
rect 383 136 489 148
<< pdiff >>
rect 63 2567 169 2579
rect 63 2255 75 2567
rect 109 2255 169 2567
rect 63 2243 169 2255
rect 199 2243 353 2579
rect 383 2567 489 2579
rect 383 2255 443 2567
rect 477 2255 489 2567
rect 383 2243 489 2255
<< ndiffc >>
rect 75 148 109 208
rect 259 148 293 208
rect 443 148 477 208
<< pdiffc >>
rect 75 2255 109 2567
rect 443 2255 477 2567
<< psubdiff >>
rect 36 65 516 73
rect 36 31 75 65
rect 109 31 167 65
rect 201 31 259 65
rect 293 31 351 65
rect 385 31 443 65
rect 477 31 516 65
rect 36 23 516 31
<< nsubdiff >>
rect 36 2676 516 2684
rect 36 2642 75 2676
rect 109 2642 167 2676
rect 201 2642 259 2676
rect 293 2642 351 2676
rect 385 2642 443 2676
rect 477 2642 516 2676
rect 36 2634 516 2642
<< psubdiffcont >>
rect 75 31 109 65
rect 167 31 201 65
rect 259 31 293 65
rect 351 31 385 65
rect 443 31 477 65
<< nsubdiffcont >>
rect 75 2642 109 2676
rect 167 2642 201 2676
rect 259 2642 293 2676
rect 351 2642 385 2676
rect 443 2642 477 2676
<< poly >>
rect 169 2579 199 2605
rect 353 2579 383 2605
rect 169 1848 199 2243
rect 353 1848 383 2243
rect 157 1832 211 1848
rect 157 1798 167 1832
rect 201 1798 211 1832
rect 157 1782 211 1798
rect 341 1832 395 1848
rect 341 1798 351 1832
rect 385 1798 395 1832
rect 341 1782 395 1798
rect 157 908 211 924
rect 157 874 167 908
rect 201 874 211 908
rect 157 858 211 874
rect 341 908 395 924
rect 341 874 351 908
rect 385 874 395 908
rect 341 858 395 874
rect 169 220 199 858
rect 353 220 383 858
rect 169 110 199 136
rect 353 110 383 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 167 874 201 908
rect 351 874 385 908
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
rect 477 2642 516 2676
rect 75 2567 109 2642
rect 75 2239 109 2255
rect 443 2567 477 2583
rect 167 1832 201 1848
rect 167 950 201 1798
rect 351 1832 385 1848
rect 167 908 201 916
rect 167 858 201 874
rect 75 208 109 224
rect 75 65 109 148
rect 259 208 293 1000
rect 351 950 385 1798
rect 443 1034 477 2255
rect 351 908 385 916
rect 351 858 385 874
rect 259 132 293 148
rect 443 208 477 224
rect 443 65 477 148
rect 36 31 75 65
rect 109 31 121 65
rect 155 31 167 65
rect 201 31 213 65
rect 247 31 259 65
rect 293 31 305 65
rect 339 31 351 65
rect 385 31 397 65
rect 431 31 443 65
rect 477 31 516 65
<< viali >>
rect 121 2642 155 2676
rect 213 2642 247 2676
rect 305 2642 339 2676
rect 397 2642 431 2676
rect 167 916 201 950
rect 259 1000 293 1034
rect 443 1000 477 1034
rect 351 916 385 950
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
<< metal1 >>
rect 0 2676 552 2720
rect 0 2642 121 2676
rect 155 2642 213 2676
rect 247 2642 305 2676
rect 339 2642 397 2676
rect 431 2642 552 2676
rect 0 2624 552 2642
rect 198 1034 538 1043
rect 198 1000 259 1034
rect 293 1000 443 1034
rect 477 1000 538 1034
rect 198 991 538 1000
rect 106 950 262 959
rect 106 916 167 950
rect 201 916 262 950
rect 106 907 262 916
rect 290 950 446 959
rect 290 916 351 950
rect 385 916 446 950
rect 290 907 446 916
rect 0 65 552 96
rect 0 31 121 65
rect 155 31 213 65
rect 247 31 305 65
rect 339 31 397 65
rect 431 31 552 65
rect 0 0 552 31
<< labels >>
flabel metal1 106 907 186 959 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 290 907 370 959 0 FreeSans 160 0 0 0 b
port 2 nsew
flabel metal1 198 991 278 1043 0 FreeSans 160 0 0 0 y
port 3 nsew
flabel metal1 0 2624 552 2720 0 FreeSans 160 0 0 0 vdd
port 4 nsew
flabel metal1 0 0 552 96 0 FreeSans 160 0 0 0 vss
port 5 nsew
<< end >>
