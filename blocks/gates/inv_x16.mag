magic
tech sky130A
magscale 1 2
timestamp 1797406467
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1843 920 2720
<< nmos >>
rect 169 136 199 808
rect 353 136 383 808
<< pmos >>
rect 169 1907 199 2579
rect 353 1907 383 2579
rect 537 1907 567 2579
rect 721 1907 751 2579
<< ndiff >>
rect 63 796 169 808
rect 63 148 75 796
rect 109 148 169 796
rect 63 136 169 148
rect 199 796 353 808
rect 199 148 259 796
rect 293 148 353 796
rect 199 136 353 148
rect 383 796 489 808
rect 383 148 443 796
rect 477 148 489 796
rect 383 136 489 148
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
rect 751 2567 857 2579
rect 751 1919 811 2567
rect 845 1919 857 2567
rect 751 1907 857 1919
<< ndiffc >>
rect 75 148 109 796
rect 259 148 293 796
rect 443 148 477 796
<< pdiffc >>
rect 75 1919 109 2567
rect 259 1919 293 2567
rect 443 1919 477 2567
rect 627 1919 661 2567
rect 811 1919 845 2567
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
rect 36 2676 884 2684
rect 36 2642 75 2676
rect 109 2642 167 2676
rect 201 2642 259 2676
rect 293 2642 351 2676
rect 385 2642 443 2676
rect 477 2642 535 2676
rect 569 2642 627 2676
rect 661 2642 719 2676
rect 753 2642 811 2676
rect 845 2642 884 2676
rect 36 2634 884 2642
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
rect 75 2642 109 2676
rect 167 2642 201 2676
rect 259 2642 293 2676
rect 351 2642 385 2676
rect 443 2642 477 2676
rect 535 2642 569 2676
rect 627 2642 661 2676
rect 719 2642 753 2676
rect 811 2642 845 2676
<< poly >>
rect 169 2579 199 2605
rect 353 2579 383 2605
rect 537 2579 567 2605
rect 721 2579 751 2605
rect 169 1848 199 1907
rect 353 1848 383 1907
rect 537 1848 567 1907
rect 721 1848 751 1907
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
rect 157 908 211 924
rect 157 874 167 908
rect 201 874 211 908
rect 157 858 211 874
rect 341 908 395 924
rect 341 874 351 908
rect 385 874 395 908
rect 341 858 395 874
rect 169 808 199 858
rect 353 808 383 858
rect 169 110 199 136
rect 353 110 383 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 535 1798 569 1832
rect 719 1798 753 1832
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
rect 477 2642 489 2676
rect 523 2642 535 2676
rect 569 2642 581 2676
rect 615 2642 627 2676
rect 661 2642 673 2676
rect 707 2642 719 2676
rect 753 2642 765 2676
rect 799 2642 811 2676
rect 845 2642 884 2676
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
rect 535 1832 569 1848
rect 535 1034 569 1798
rect 719 1832 753 1848
rect 719 1034 753 1798
rect 811 950 845 1919
rect 75 132 109 148
rect 259 796 293 812
rect 259 65 293 148
rect 443 796 477 916
rect 443 132 477 148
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
rect 121 2642 155 2676
rect 213 2642 247 2676
rect 305 2642 339 2676
rect 397 2642 431 2676
rect 489 2642 523 2676
rect 581 2642 615 2676
rect 673 2642 707 2676
rect 765 2642 799 2676
rect 75 916 109 950
rect 167 1000 201 1034
rect 351 1000 385 1034
rect 535 1000 569 1034
rect 719 1000 753 1034
rect 443 916 477 950
rect 811 916 845 950
rect 121 31 155 65
rect 213 31 247 65
rect 305 31 339 65
rect 397 31 431 65
rect 489 31 523 65
rect 581 31 615 65
rect 673 31 707 65
rect 765 31 799 65
<< metal1 >>
rect 0 2676 920 2720
rect 0 2642 121 2676
rect 155 2642 213 2676
rect 247 2642 305 2676
rect 339 2642 397 2676
rect 431 2642 489 2676
rect 523 2642 581 2676
rect 615 2642 673 2676
rect 707 2642 765 2676
rect 799 2642 920 2676
rect 0 2624 920 2642
rect 106 1034 814 1043
rect 106 1000 167 1034
rect 201 1000 351 1034
rect 385 1000 535 1034
rect 569 1000 719 1034
rect 753 1000 814 1034
rect 106 991 814 1000
rect 14 950 906 959
rect 14 916 75 950
rect 109 916 443 950
rect 477 916 811 950
rect 845 916 906 950
rect 14 907 906 916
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
flabel metal1 106 991 186 1043 0 FreeSans 160 0 0 0 a
port 1 nsew
flabel metal1 14 907 94 959 0 FreeSans 160 0 0 0 y
port 2 nsew
flabel metal1 0 2624 920 2720 0 FreeSans 160 0 0 0 vdd
port 3 nsew
flabel metal1 0 0 920 96 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< end >>
