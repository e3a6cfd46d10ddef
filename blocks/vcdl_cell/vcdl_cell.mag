magic
tech sky130A
magscale 1 2
timestamp 1797406468
<< checkpaint >>
rect -1260 -1260 1261 1261
<< nwell >>
rect 0 1843 4416 2720
<< nmos >>
rect 169 136 199 536
rect 353 136 383 536
rect 720 136 1120 776
rect 1273 136 1303 776
rect 1457 136 1487 776
rect 1640 136 2040 776
rect 2192 136 2592 776
rect 2745 136 2775 776
rect 2929 136 2959 776
rect 3112 136 3512 776
rect 3664 136 4064 776
rect 4217 136 4247 776
<< pmos >>
rect 169 2179 199 2579
rect 353 2179 383 2579
rect 537 2179 567 2579
rect 721 2179 751 2579
rect 1089 1979 1119 2579
<< ndiff >>
rect 615 764 720 776
rect 63 524 169 536
rect 63 148 75 524
rect 109 148 169 524
rect 63 136 169 148
rect 199 524 353 536
rect 199 148 259 524
rect 293 148 353 524
rect 199 136 353 148
rect 383 524 489 536
rect 383 148 443 524
rect 477 148 489 524
rect 383 136 489 148
rect 615 148 627 764
rect 661 148 720 764
rect 615 136 720 148
rect 1120 764 1273 776
rect 1120 148 1179 764
rect 1213 148 1273 764
rect 1120 136 1273 148
rect 1303 764 1457 776
rect 1303 148 1363 764
rect 1397 148 1457 764
rect 1303 136 1457 148
rect 1487 764 1640 776
rect 1487 148 1547 764
rect 1581 148 1640 764
rect 1487 136 1640 148
rect 2040 764 2192 776
rect 2040 148 2099 764
rect 2133 148 2192 764
rect 2040 136 2192 148
rect 2592 764 2745 776
rect 2592 148 2651 764
rect 2685 148 2745 764
rect 2592 136 2745 148
rect 2775 764 2929 776
rect 2775 148 2835 764
rect 2869 148 2929 764
rect 2775 136 2929 148
rect 2959 764 3112 776
rect 2959 148 3019 764
rect 3053 148 3112 764
rect 2959 136 3112 148
rect 3512 764 3664 776
rect 3512 148 3571 764
rect 3605 148 3664 764
rect 3512 136 3664 148
rect 4064 764 4217 776
rect 4064 148 4123 764
rect 4157 148 4217 764
rect 4064 136 4217 148
rect 4247 764 4353 776
rect 4247 148 4307 764
rect 4341 148 4353 764
rect 4247 136 4353 148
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
rect 983 2567 1089 2579
rect 983 1991 995 2567
rect 1029 1991 1089 2567
rect 983 1979 1089 1991
rect 1119 2567 1225 2579
rect 1119 1991 1179 2567
rect 1213 1991 1225 2567
rect 1119 1979 1225 1991
<< ndiffc >>
rect 75 148 109 524
rect 259 148 293 524
rect 443 148 477 524
rect 627 148 661 764
rect 1179 148 1213 764
rect 1363 148 1397 764
rect 1547 148 1581 764
rect 2099 148 2133 764
rect 2651 148 2685 764
rect 2835 148 2869 764
rect 3019 148 3053 764
rect 3571 148 3605 764
rect 4123 148 4157 764
rect 4307 148 4341 764
<< pdiffc >>
rect 75 2191 109 2567
rect 259 2191 293 2567
rect 443 2191 477 2567
rect 627 2191 661 2567
rect 811 2191 845 2567
rect 995 1991 1029 2567
rect 1179 1991 1213 2567
<< psubdiff >>
rect 36 65 4380 73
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
rect 3053 31 3111 65
rect 3145 31 3203 65
rect 3237 31 3295 65
rect 3329 31 3387 65
rect 3421 31 3479 65
rect 3513 31 3571 65
rect 3605 31 3663 65
rect 3697 31 3755 65
rect 3789 31 3847 65
rect 3881 31 3939 65
rect 3973 31 4031 65
rect 4065 31 4123 65
rect 4157 31 4215 65
rect 4249 31 4307 65
rect 4341 31 4380 65
rect 36 23 4380 31
<< nsubdiff >>
rect 36 2676 4380 2684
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
rect 3053 2642 3111 2676
rect 3145 2642 3203 2676
rect 3237 2642 3295 2676
rect 3329 2642 3387 2676
rect 3421 2642 3479 2676
rect 3513 2642 3571 2676
rect 3605 2642 3663 2676
rect 3697 2642 3755 2676
rect 3789 2642 3847 2676
rect 3881 2642 3939 2676
rect 3973 2642 4031 2676
rect 4065 2642 4123 2676
rect 4157 2642 4215 2676
rect 4249 2642 4307 2676
rect 4341 2642 4380 2676
rect 36 2634 4380 2642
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
rect 3111 31 3145 65
rect 3203 31 3237 65
rect 3295 31 3329 65
rect 3387 31 3421 65
rect 3479 31 3513 65
rect 3571 31 3605 65
rect 3663 31 3697 65
rect 3755 31 3789 65
rect 3847 31 3881 65
rect 3939 31 3973 65
rect 4031 31 4065 65
rect 4123 31 4157 65
rect 4215 31 4249 65
rect 4307 31 4341 65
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
rect 3111 2642 3145 2676
rect 3203 2642 3237 2676
rect 3295 2642 3329 2676
rect 3387 2642 3421 2676
rect 3479 2642 3513 2676
rect 3571 2642 3605 2676
rect 3663 2642 3697 2676
rect 3755 2642 3789 2676
rect 3847 2642 3881 2676
rect 3939 2642 3973 2676
rect 4031 2642 4065 2676
rect 4123 2642 4157 2676
rect 4215 2642 4249 2676
rect 4307 2642 4341 2676
<< poly >>
rect 169 2579 199 2605
rect 353 2579 383 2605
rect 537 2579 567 2605
rect 721 2579 751 2605
rect 1089 2579 1119 2605
rect 169 1848 199 2179
rect 353 1848 383 2179
rect 537 1848 567 2179
rect 721 1848 751 2179
rect 1089 1848 1119 1979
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
rect 1077 1832 1131 1848
rect 1077 1798 1087 1832
rect 1121 1798 1131 1832
rect 1077 1782 1131 1798
rect 157 908 211 924
rect 157 874 167 908
rect 201 874 211 908
rect 157 858 211 874
rect 341 908 395 924
rect 341 874 351 908
rect 385 874 395 908
rect 341 858 395 874
rect 720 908 1120 924
rect 720 874 903 908
rect 937 874 1120 908
rect 169 536 199 858
rect 353 536 383 858
rect 720 776 1120 874
rect 1261 908 1315 924
rect 1261 874 1271 908
rect 1305 874 1315 908
rect 1261 858 1315 874
rect 1445 908 1499 924
rect 1445 874 1455 908
rect 1489 874 1499 908
rect 1445 858 1499 874
rect 1640 908 2040 924
rect 1640 874 1823 908
rect 1857 874 2040 908
rect 1273 776 1303 858
rect 1457 776 1487 858
rect 1640 776 2040 874
rect 2192 908 2592 924
rect 2192 874 2375 908
rect 2409 874 2592 908
rect 2192 776 2592 874
rect 2733 908 2787 924
rect 2733 874 2743 908
rect 2777 874 2787 908
rect 2733 858 2787 874
rect 2917 908 2971 924
rect 2917 874 2927 908
rect 2961 874 2971 908
rect 2917 858 2971 874
rect 3112 908 3512 924
rect 3112 874 3295 908
rect 3329 874 3512 908
rect 2745 776 2775 858
rect 2929 776 2959 858
rect 3112 776 3512 874
rect 3664 908 4064 924
rect 3664 874 3847 908
rect 3881 874 4064 908
rect 3664 776 4064 874
rect 4205 908 4259 924
rect 4205 874 4215 908
rect 4249 874 4259 908
rect 4205 858 4259 874
rect 4217 776 4247 858
rect 169 110 199 136
rect 353 110 383 136
rect 720 110 1120 136
rect 1273 110 1303 136
rect 1457 110 1487 136
rect 1640 110 2040 136
rect 2192 110 2592 136
rect 2745 110 2775 136
rect 2929 110 2959 136
rect 3112 110 3512 136
rect 3664 110 4064 136
rect 4217 110 4247 136
<< polycont >>
rect 167 1798 201 1832
rect 351 1798 385 1832
rect 535 1798 569 1832
rect 719 1798 753 1832
rect 1087 1798 1121 1832
rect 167 874 201 908
rect 351 874 385 908
rect 903 874 937 908
rect 1271 874 1305 908
rect 1455 874 1489 908
rect 1823 874 1857 908
rect 2375 874 2409 908
rect 2743 874 2777 908
rect 2927 874 2961 908
rect 3295 874 3329 908
rect 3847 874 3881 908
rect 4215 874 4249 908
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
rect 3053 2642 3065 2676
rect 3099 2642 3111 2676
rect 3145 2642 3157 2676
rect 3191 2642 3203 2676
rect 3237 2642 3249 2676
rect 3283 2642 3295 2676
rect 3329 2642 3341 2676
rect 3375 2642 3387 2676
rect 3421 2642 3433 2676
rect 3467 2642 3479 2676
rect 3513 2642 3525 2676
rect 3559 2642 3571 2676
rect 3605 2642 3617 2676
rect 3651 2642 3663 2676
rect 3697 2642 3709 2676
rect 3743 2642 3755 2676
rect 3789 2642 3801 2676
rect 3835 2642 3847 2676
rect 3881 2642 3893 2676
rect 3927 2642 3939 2676
rect 3973 2642 3985 2676
rect 4019 2642 4031 2676
rect 4065 2642 4077 2676
rect 4111 2642 4123 2676
rect 4157 2642 4169 2676
rect 4203 2642 4215 2676
rect 4249 2642 4261 2676
rect 4295 2642 4307 2676
rect 4341 2642 4380 2676
rect 75 2567 109 2583
rect 75 950 109 2191
rect 259 2567 293 2642
rect 259 2175 293 2191
rect 443 2567 477 2583
rect 75 524 109 916
rect 167 1832 201 1848
rect 167 1034 201 1798
rect 167 908 201 1000
rect 167 858 201 874
rect 351 1832 385 1848
rect 351 1034 385 1798
rect 351 908 385 1000
rect 351 858 385 874
rect 443 950 477 2191
rect 627 2567 661 2642
rect 627 2175 661 2191
rect 811 2567 845 2583
rect 535 1832 569 1848
rect 535 1034 569 1798
rect 719 1832 753 1848
rect 719 1034 753 1798
rect 75 132 109 148
rect 259 524 293 540
rect 259 65 293 148
rect 443 524 477 916
rect 443 132 477 148
rect 627 764 661 1000
rect 811 950 845 2191
rect 995 2567 1029 2583
rect 903 908 937 1084
rect 995 1034 1029 1991
rect 1179 2567 1213 2642
rect 1179 1975 1213 1991
rect 1087 1832 1121 1848
rect 1087 950 1121 1798
rect 903 858 937 874
rect 627 132 661 148
rect 1179 764 1213 1168
rect 1271 908 1305 916
rect 1271 858 1305 874
rect 1455 908 1489 916
rect 1455 858 1489 874
rect 1179 132 1213 148
rect 1363 764 1397 780
rect 1363 65 1397 148
rect 1547 764 1581 1168
rect 1823 908 1857 1084
rect 1823 858 1857 874
rect 1547 132 1581 148
rect 2099 764 2133 1000
rect 2375 908 2409 1084
rect 2375 858 2409 874
rect 2099 132 2133 148
rect 2651 764 2685 1168
rect 2743 908 2777 916
rect 2743 858 2777 874
rect 2927 908 2961 916
rect 2927 858 2961 874
rect 2651 132 2685 148
rect 2835 764 2869 780
rect 2835 65 2869 148
rect 3019 764 3053 1168
rect 3295 908 3329 1084
rect 3295 858 3329 874
rect 3019 132 3053 148
rect 3571 764 3605 1000
rect 3847 908 3881 1084
rect 3847 858 3881 874
rect 3571 132 3605 148
rect 4123 764 4157 1168
rect 4215 908 4249 916
rect 4215 858 4249 874
rect 4123 132 4157 148
rect 4307 764 4341 780
rect 4307 65 4341 148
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
rect 3053 31 3065 65
rect 3099 31 3111 65
rect 3145 31 3157 65
rect 3191 31 3203 65
rect 3237 31 3249 65
rect 3283 31 3295 65
rect 3329 31 3341 65
rect 3375 31 3387 65
rect 3421 31 3433 65
rect 3467 31 3479 65
rect 3513 31 3525 65
rect 3559 31 3571 65
rect 3605 31 3617 65
rect 3651 31 3663 65
rect 3697 31 3709 65
rect 3743 31 3755 65
rect 3789 31 3801 65
rect 3835 31 3847 65
rect 3881 31 3893 65
rect 3927 31 3939 65
rect 3973 31 3985 65
rect 4019 31 4031 65
rect 4065 31 4077 65
rect 4111 31 4123 65
rect 4157 31 4169 65
rect 4203 31 4215 65
rect 4249 31 4261 65
rect 4295 31 4307 65
rect 4341 31 4380 65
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
rect 3065 2642 3099 2676
rect 3157 2642 3191 2676
rect 3249 2642 3283 2676
rect 3341 2642 3375 2676
rect 3433 2642 3467 2676
rect 3525 2642 3559 2676
rect 3617 2642 3651 2676
rect 3709 2642 3743 2676
rect 3801 2642 3835 2676
rect 3893 2642 3927 2676
rect 3985 2642 4019 2676
rect 4077 2642 4111 2676
rect 4169 2642 4203 2676
rect 4261 2642 4295 2676
rect 75 916 109 950
rect 167 1000 201 1034
rect 351 1000 385 1034
rect 535 1000 569 1034
rect 627 1000 661 1034
rect 719 1000 753 1034
rect 443 916 477 950
rect 811 916 845 950
rect 903 1084 937 1118
rect 995 1000 1029 1034
rect 1087 916 1121 950
rect 1179 1168 1213 1202
rect 1547 1168 1581 1202
rect 1271 916 1305 950
rect 1455 916 1489 950
rect 2651 1168 2685 1202
rect 1823 1084 1857 1118
rect 2375 1084 2409 1118
rect 2099 1000 2133 1034
rect 3019 1168 3053 1202
rect 2743 916 2777 950
rect 2927 916 2961 950
rect 4123 1168 4157 1202
rect 3295 1084 3329 1118
rect 3847 1084 3881 1118
rect 3571 1000 3605 1034
rect 4215 916 4249 950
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
rect 3065 31 3099 65
rect 3157 31 3191 65
rect 3249 31 3283 65
rect 3341 31 3375 65
rect 3433 31 3467 65
rect 3525 31 3559 65
rect 3617 31 3651 65
rect 3709 31 3743 65
rect 3801 31 3835 65
rect 3893 31 3927 65
rect 3985 31 4019 65
rect 4077 31 4111 65
rect 4169 31 4203 65
rect 4261 31 4295 65
<< metal1 >>
rect 0 2676 4416 2720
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
rect 3007 2642 3065 2676
rect 3099 2642 3157 2676
rect 3191 2642 3249 2676
rect 3283 2642 3341 2676
rect 3375 2642 3433 2676
rect 3467 2642 3525 2676
rect 3559 2642 3617 2676
rect 3651 2642 3709 2676
rect 3743 2642 3801 2676
rect 3835 2642 3893 2676
rect 3927 2642 3985 2676
rect 4019 2642 4077 2676
rect 4111 2642 4169 2676
rect 4203 2642 4261 2676
rect 4295 2642 4416 2676
rect 0 2624 4416 2642
rect 1118 1202 4218 1211
rect 1118 1168 1179 1202
rect 1213 1168 1547 1202
rect 1581 1168 2651 1202
rect 2685 1168 3019 1202
rect 3053 1168 4123 1202
rect 4157 1168 4218 1202
rect 1118 1159 4218 1168
rect 842 1118 3942 1127
rect 842 1084 903 1118
rect 937 1084 1823 1118
rect 1857 1084 2375 1118
rect 2409 1084 3295 1118
rect 3329 1084 3847 1118
rect 3881 1084 3942 1118
rect 842 1075 3942 1084
rect 106 1034 3666 1043
rect 106 1000 167 1034
rect 201 1000 351 1034
rect 385 1000 535 1034
rect 569 1000 627 1034
rect 661 1000 719 1034
rect 753 1000 995 1034
rect 1029 1000 2099 1034
rect 2133 1000 3571 1034
rect 3605 1000 3666 1034
rect 106 991 3666 1000
rect 14 950 906 959
rect 14 916 75 950
rect 109 916 443 950
rect 477 916 811 950
rect 845 916 906 950
rect 14 907 906 916
rect 1026 950 4310 959
rect 1026 916 1087 950
rect 1121 916 1271 950
rect 1305 916 1455 950
rect 1489 916 2743 950
rect 2777 916 2927 950
rect 2961 916 4215 950
rect 4249 916 4310 950
rect 1026 907 4310 916
rect 0 65 4416 96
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
rect 3007 31 3065 65
rect 3099 31 3157 65
rect 3191 31 3249 65
rect 3283 31 3341 65
rect 3375 31 3433 65
rect 3467 31 3525 65
rect 3559 31 3617 65
rect 3651 31 3709 65
rect 3743 31 3801 65
rect 3835 31 3893 65
rect 3927 31 3985 65
rect 4019 31 4077 65
rect 4111 31 4169 65
rect 4203 31 4261 65
rect 4295 31 4416 65
rect 0 0 4416 31
<< labels >>
flabel metal1 1026 907 1106 959 0 FreeSans 160 0 0 0 in
port 1 nsew
flabel metal1 14 907 94 959 0 FreeSans 160 0 0 0 out
port 2 nsew
flabel metal1 106 991 186 1043 0 FreeSans 160 0 0 0 x
port 3 nsew
flabel metal1 842 1075 922 1127 0 FreeSans 160 0 0 0 vbias
port 4 nsew
flabel metal1 0 2624 4416 2720 0 FreeSans 160 0 0 0 vdd
port 5 nsew
flabel metal1 0 0 4416 96 0 FreeSans 160 0 0 0 vss
port 6 nsew
<< end >>
