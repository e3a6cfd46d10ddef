magic
tech sky130A
magscale 1 2
timestamp 1797452990
<< checkpaint >>
rect -1260 -1260 2732 3728
<< metal1 >>
rect 0 2372 1472 2468
rect 98 1411 296 1463
rect 348 1411 354 1463
rect 198 1327 204 1379
rect 256 1327 344 1379
rect 330 1243 388 1295
rect 440 1243 616 1295
rect 30 1159 112 1211
rect 164 1159 614 1211
rect 934 1159 940 1211
rect 992 1159 1117 1211
rect 400 1075 480 1127
rect 532 1075 546 1127
rect 901 1075 1032 1127
rect 1084 1075 1090 1127
rect 842 991 848 1043
rect 900 991 1281 1043
rect 1113 907 1216 959
rect 1268 907 1274 959
rect 0 0 1472 96
<< via1 >>
rect 296 1411 348 1463
rect 204 1327 256 1379
rect 388 1243 440 1295
rect 112 1159 164 1211
rect 940 1159 992 1211
rect 480 1075 532 1127
rect 1032 1075 1084 1127
rect 848 991 900 1043
rect 1216 907 1268 959
<< metal2 >>
rect 294 1463 350 1469
rect 294 1411 296 1463
rect 348 1411 350 1463
rect 202 1379 258 1385
rect 202 1327 204 1379
rect 256 1327 258 1379
rect 110 1211 166 1217
rect 110 1159 112 1211
rect 164 1159 166 1211
rect 110 208 166 1159
rect 202 334 258 1327
rect 294 460 350 1411
rect 386 1295 442 1301
rect 386 1243 388 1295
rect 440 1243 442 1295
rect 386 586 442 1243
rect 938 1211 994 1217
rect 938 1159 940 1211
rect 992 1159 994 1211
rect 386 521 442 530
rect 478 1127 534 1133
rect 478 1075 480 1127
rect 532 1075 534 1127
rect 294 395 350 404
rect 202 269 258 278
rect 478 334 534 1075
rect 478 269 534 278
rect 846 1043 902 1049
rect 846 991 848 1043
rect 900 991 902 1043
rect 846 334 902 991
rect 938 460 994 1159
rect 938 395 994 404
rect 1030 1127 1086 1133
rect 1030 1075 1032 1127
rect 1084 1075 1086 1127
rect 846 269 902 278
rect 110 143 166 152
rect 1030 208 1086 1075
rect 1030 143 1086 152
rect 1214 959 1270 965
rect 1214 907 1216 959
rect 1268 907 1270 959
rect 1214 208 1270 907
rect 1214 143 1270 152
<< via2 >>
rect 386 530 442 586
rect 294 404 350 460
rect 202 278 258 334
rect 478 278 534 334
rect 938 404 994 460
rect 846 278 902 334
rect 110 152 166 208
rect 1030 152 1086 208
rect 1214 152 1270 208
<< metal3 >>
rect 381 586 541 591
rect 381 530 386 586
rect 442 530 541 586
rect 381 525 541 530
rect 289 460 449 465
rect 289 404 294 460
rect 350 404 449 460
rect 289 399 449 404
rect 933 460 1093 465
rect 933 404 938 460
rect 994 404 1093 460
rect 933 399 1093 404
rect 197 334 357 339
rect 197 278 202 334
rect 258 278 357 334
rect 197 273 357 278
rect 473 334 633 339
rect 473 278 478 334
rect 534 278 633 334
rect 473 273 633 278
rect 841 334 1001 339
rect 841 278 846 334
rect 902 278 1001 334
rect 841 273 1001 278
rect 105 208 1091 213
rect 105 152 110 208
rect 166 152 1030 208
rect 1086 152 1091 208
rect 105 147 1091 152
rect 1209 208 1369 213
rect 1209 152 1214 208
rect 1270 152 1369 208
rect 1209 147 1369 152
use nor3 XS ../gates
timestamp 1797452980
transform 1 0 828 0 1 0
box 0 0 644 2468
use aoi22 XX ../gates
timestamp 1797452983
transform 1 0 0 0 1 0
box 0 0 828 2468
<< labels >>
flabel metal3 289 399 369 465 0 FreeSans 160 0 0 0 qn
port 1 nsew
flabel metal3 381 525 461 591 0 FreeSans 160 0 0 0 qn1
port 2 nsew
flabel metal3 473 273 553 339 0 FreeSans 160 0 0 0 qnb
port 3 nsew
flabel metal3 197 273 277 339 0 FreeSans 160 0 0 0 qn1b
port 4 nsew
flabel metal3 933 399 1013 465 0 FreeSans 160 0 0 0 qm1b
port 5 nsew
flabel metal3 1209 147 1289 213 0 FreeSans 160 0 0 0 armb
port 6 nsew
flabel metal3 841 273 921 339 0 FreeSans 160 0 0 0 sel
port 7 nsew
flabel metal1 0 2372 1472 2468 0 FreeSans 160 0 0 0 vdd
port 8 nsew
flabel metal1 0 0 1472 96 0 FreeSans 160 0 0 0 vss
port 9 nsew
flabel metal3 105 147 185 213 0 FreeSans 160 0 0 0 xn
<< end >>
