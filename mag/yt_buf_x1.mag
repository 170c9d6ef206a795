magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 886 1242
rect 1706 774 2412 1242
<< nmos >>
rect 231 311 281 341
rect 489 311 539 341
rect 741 212 2341 332
<< pmos >>
rect 356 836 756 1036
rect 1836 836 2236 1036
<< ndiff >>
rect 157 342 217 356
rect 157 310 171 342
rect 203 341 217 342
rect 295 342 355 356
rect 295 341 309 342
rect 203 311 231 341
rect 281 311 309 341
rect 203 310 217 311
rect 157 296 217 310
rect 295 310 309 311
rect 341 310 355 342
rect 295 296 355 310
rect 415 342 475 356
rect 415 310 429 342
rect 461 341 475 342
rect 553 342 613 356
rect 553 341 567 342
rect 461 311 489 341
rect 539 311 567 341
rect 461 310 475 311
rect 415 296 475 310
rect 553 310 567 311
rect 599 310 613 342
rect 553 296 613 310
rect 673 318 741 332
rect 673 226 687 318
rect 719 226 741 318
rect 673 212 741 226
rect 2341 318 2409 332
rect 2341 226 2363 318
rect 2395 226 2409 318
rect 2341 212 2409 226
<< pdiff >>
rect 288 1022 356 1036
rect 288 850 302 1022
rect 334 850 356 1022
rect 288 836 356 850
rect 756 1022 824 1036
rect 756 850 778 1022
rect 810 850 824 1022
rect 756 836 824 850
rect 1768 1022 1836 1036
rect 1768 850 1782 1022
rect 1814 850 1836 1022
rect 1768 836 1836 850
rect 2236 1022 2304 1036
rect 2236 850 2258 1022
rect 2290 850 2304 1022
rect 2236 836 2304 850
<< ndiffc >>
rect 171 310 203 342
rect 309 310 341 342
rect 429 310 461 342
rect 567 310 599 342
rect 687 226 719 318
rect 2363 226 2395 318
<< pdiffc >>
rect 302 850 334 1022
rect 778 850 810 1022
rect 1782 850 1814 1022
rect 2258 850 2290 1022
<< nsubdiff >>
rect 228 1180 288 1194
rect 228 1118 242 1180
rect 274 1118 288 1180
rect 228 1104 288 1118
rect 2304 1180 2364 1194
rect 2304 1118 2318 1180
rect 2350 1118 2364 1180
rect 2304 1104 2364 1118
<< ptapdiff >>
rect 0 1528 2592 1542
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1472 1528
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2528 1528
rect 2560 1496 2592 1528
rect 0 1482 2592 1496
rect 37 530 2529 544
rect 37 52 51 530
rect 83 484 2483 498
rect 83 52 97 484
rect 37 30 97 52
rect 2469 52 2483 484
rect 2515 52 2529 530
rect 2469 30 2529 52
rect 0 16 2592 30
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2592 16
rect 0 -30 2592 -16
<< nsubdiffcont >>
rect 242 1118 274 1180
rect 2318 1118 2350 1180
<< ptapdiffcont >>
rect 32 1496 64 1528
rect 128 1496 160 1528
rect 224 1496 256 1528
rect 320 1496 352 1528
rect 416 1496 448 1528
rect 512 1496 544 1528
rect 608 1496 640 1528
rect 704 1496 736 1528
rect 800 1496 832 1528
rect 896 1496 928 1528
rect 992 1496 1024 1528
rect 1088 1496 1120 1528
rect 1184 1496 1216 1528
rect 1280 1496 1312 1528
rect 1376 1496 1408 1528
rect 1472 1496 1504 1528
rect 1568 1496 1600 1528
rect 1664 1496 1696 1528
rect 1760 1496 1792 1528
rect 1856 1496 1888 1528
rect 1952 1496 1984 1528
rect 2048 1496 2080 1528
rect 2144 1496 2176 1528
rect 2240 1496 2272 1528
rect 2336 1496 2368 1528
rect 2432 1496 2464 1528
rect 2528 1496 2560 1528
rect 51 498 2515 530
rect 51 52 83 498
rect 2483 52 2515 498
rect 32 -16 64 16
rect 128 -16 160 16
rect 224 -16 256 16
rect 320 -16 352 16
rect 416 -16 448 16
rect 512 -16 544 16
rect 608 -16 640 16
rect 704 -16 736 16
rect 800 -16 832 16
rect 896 -16 928 16
rect 992 -16 1024 16
rect 1088 -16 1120 16
rect 1184 -16 1216 16
rect 1280 -16 1312 16
rect 1376 -16 1408 16
rect 1472 -16 1504 16
rect 1568 -16 1600 16
rect 1664 -16 1696 16
rect 1760 -16 1792 16
rect 1856 -16 1888 16
rect 1952 -16 1984 16
rect 2048 -16 2080 16
rect 2144 -16 2176 16
rect 2240 -16 2272 16
rect 2336 -16 2368 16
rect 2432 -16 2464 16
rect 2528 -16 2560 16
<< poly >>
rect 356 1096 756 1110
rect 356 1064 370 1096
rect 742 1064 756 1096
rect 356 1036 756 1064
rect 1836 1096 2236 1110
rect 1836 1064 1850 1096
rect 2222 1064 2236 1096
rect 1836 1036 2236 1064
rect 356 800 756 836
rect 1836 800 2236 836
rect 231 341 281 377
rect 231 282 281 311
rect 489 341 539 377
rect 489 282 539 311
rect 741 332 2341 368
rect 226 268 286 282
rect 226 236 240 268
rect 272 236 286 268
rect 226 222 286 236
rect 484 268 544 282
rect 484 236 498 268
rect 530 236 544 268
rect 484 222 544 236
rect 741 184 2341 212
rect 741 152 755 184
rect 2327 152 2341 184
rect 741 138 2341 152
<< polycont >>
rect 370 1064 742 1096
rect 1850 1064 2222 1096
rect 240 236 272 268
rect 498 236 530 268
rect 755 152 2327 184
<< metal1 >>
rect 0 1528 2592 1556
rect 0 1496 32 1528
rect 64 1496 128 1528
rect 160 1496 224 1528
rect 256 1496 320 1528
rect 352 1496 416 1528
rect 448 1496 512 1528
rect 544 1496 608 1528
rect 640 1496 704 1528
rect 736 1496 800 1528
rect 832 1496 896 1528
rect 928 1496 992 1528
rect 1024 1496 1088 1528
rect 1120 1496 1184 1528
rect 1216 1496 1280 1528
rect 1312 1496 1376 1528
rect 1408 1496 1472 1528
rect 1504 1496 1568 1528
rect 1600 1496 1664 1528
rect 1696 1496 1760 1528
rect 1792 1496 1856 1528
rect 1888 1496 1952 1528
rect 1984 1496 2048 1528
rect 2080 1496 2144 1528
rect 2176 1496 2240 1528
rect 2272 1496 2336 1528
rect 2368 1496 2432 1528
rect 2464 1496 2528 1528
rect 2560 1496 2592 1528
rect 0 1468 2592 1496
rect 535 1364 577 1374
rect 535 1344 536 1364
rect 360 1324 536 1344
rect 576 1344 577 1364
rect 2015 1364 2057 1374
rect 2015 1344 2016 1364
rect 576 1324 752 1344
rect 228 1180 288 1194
rect 228 1118 242 1180
rect 274 1118 288 1180
rect 228 1022 288 1118
rect 360 1096 752 1324
rect 360 1064 370 1096
rect 742 1064 752 1096
rect 1840 1324 2016 1344
rect 2056 1344 2057 1364
rect 2056 1324 2232 1344
rect 1840 1096 2232 1324
rect 1840 1064 1850 1096
rect 2222 1064 2232 1096
rect 2304 1180 2364 1194
rect 2304 1118 2318 1180
rect 2350 1118 2364 1180
rect 2304 1022 2364 1118
rect 228 956 302 1022
rect 228 916 238 956
rect 278 916 302 956
rect 228 850 302 916
rect 334 850 344 1022
rect 768 850 778 1022
rect 810 850 820 1022
rect 768 800 820 850
rect 1772 850 1782 1022
rect 1814 850 1824 1022
rect 2248 850 2258 1022
rect 2290 956 2364 1022
rect 2290 916 2314 956
rect 2354 916 2364 956
rect 2290 850 2364 916
rect 1772 800 1824 850
rect 0 712 2592 800
rect 37 530 2529 544
rect 37 52 51 530
rect 83 484 2483 498
rect 83 52 97 484
rect 299 416 729 448
rect 161 363 213 380
rect 161 323 167 363
rect 207 323 213 363
rect 161 310 171 323
rect 203 310 213 323
rect 299 342 351 416
rect 299 310 309 342
rect 341 310 351 342
rect 419 342 471 416
rect 419 310 429 342
rect 461 310 471 342
rect 557 363 609 380
rect 557 323 563 363
rect 603 323 609 363
rect 557 310 567 323
rect 599 310 609 323
rect 677 318 729 416
rect 2469 318 2483 484
rect 196 236 240 268
rect 272 236 316 268
rect 454 236 498 268
rect 530 236 574 268
rect 677 226 687 318
rect 719 226 729 318
rect 2353 226 2363 318
rect 2395 226 2483 318
rect 1520 188 1562 198
rect 1520 184 1521 188
rect 1561 184 1562 188
rect 745 152 755 184
rect 2327 152 2337 184
rect 1520 148 1521 152
rect 1561 148 1562 152
rect 1520 138 1562 148
rect 37 44 97 52
rect 2469 52 2483 226
rect 2515 52 2529 530
rect 2469 44 2529 52
rect 0 16 2592 44
rect 0 -16 32 16
rect 64 -16 128 16
rect 160 -16 224 16
rect 256 -16 320 16
rect 352 -16 416 16
rect 448 -16 512 16
rect 544 -16 608 16
rect 640 -16 704 16
rect 736 -16 800 16
rect 832 -16 896 16
rect 928 -16 992 16
rect 1024 -16 1088 16
rect 1120 -16 1184 16
rect 1216 -16 1280 16
rect 1312 -16 1376 16
rect 1408 -16 1472 16
rect 1504 -16 1568 16
rect 1600 -16 1664 16
rect 1696 -16 1760 16
rect 1792 -16 1856 16
rect 1888 -16 1952 16
rect 1984 -16 2048 16
rect 2080 -16 2144 16
rect 2176 -16 2240 16
rect 2272 -16 2336 16
rect 2368 -16 2432 16
rect 2464 -16 2528 16
rect 2560 -16 2592 16
rect 0 -44 2592 -16
<< via1 >>
rect 536 1324 576 1364
rect 2016 1324 2056 1364
rect 238 916 278 956
rect 2314 916 2354 956
rect 167 342 207 363
rect 167 323 171 342
rect 171 323 203 342
rect 203 323 207 342
rect 563 342 603 363
rect 563 323 567 342
rect 567 323 599 342
rect 599 323 603 342
rect 1521 184 1561 188
rect 1521 152 1561 184
rect 1521 148 1561 152
<< metal2 >>
rect 536 1364 576 1373
rect 2016 1364 2056 1373
rect 0 1324 536 1364
rect 576 1324 2016 1364
rect 2056 1324 2592 1364
rect 536 1315 576 1324
rect 2016 1315 2056 1324
rect 238 956 278 965
rect 2314 956 2354 965
rect 167 916 238 956
rect 167 363 278 916
rect 207 343 278 363
rect 563 916 2314 956
rect 563 363 603 916
rect 2314 907 2354 916
rect 167 314 207 323
rect 563 314 603 323
rect 1521 188 1561 197
rect 0 148 1521 188
rect 1561 148 2592 188
rect 1521 139 1561 148
<< labels >>
flabel metal1 196 236 316 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 454 236 574 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 557 310 567 342 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 161 310 171 342 0 FreeSans 160 0 0 0 Y_N
port 4 nsew signal output
flabel metal2 0 148 2592 188 0 FreeSans 160 0 0 0 VBN
port 5 nsew analog bidirectional
flabel metal2 0 1324 2592 1364 0 FreeSans 160 0 0 0 VBP
port 6 nsew analog bidirectional
flabel metal1 0 712 2592 800 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -44 2592 44 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 0 1468 2592 1556 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2592 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
