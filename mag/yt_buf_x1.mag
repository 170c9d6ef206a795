magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 1046 1322
rect 1642 774 2508 1322
<< nmos >>
rect 231 304 307 348
rect 515 304 591 348
rect 793 212 2393 332
<< pmos >>
rect 356 836 916 1116
rect 1772 836 2332 1116
<< ndiff >>
rect 157 348 217 356
rect 321 348 381 356
rect 157 342 231 348
rect 157 310 171 342
rect 203 310 231 342
rect 157 304 231 310
rect 307 342 381 348
rect 307 310 335 342
rect 367 310 381 342
rect 307 304 381 310
rect 157 296 217 304
rect 321 296 381 304
rect 441 348 501 356
rect 605 348 665 356
rect 441 342 515 348
rect 441 310 455 342
rect 487 310 515 342
rect 441 304 515 310
rect 591 342 665 348
rect 591 310 619 342
rect 651 310 665 342
rect 591 304 665 310
rect 441 296 501 304
rect 605 296 665 304
rect 725 318 793 332
rect 725 226 739 318
rect 771 226 793 318
rect 725 212 793 226
rect 2393 318 2461 332
rect 2393 226 2415 318
rect 2447 226 2461 318
rect 2393 212 2461 226
<< pdiff >>
rect 288 1102 356 1116
rect 288 850 302 1102
rect 334 850 356 1102
rect 288 836 356 850
rect 916 1102 984 1116
rect 916 850 938 1102
rect 970 850 984 1102
rect 916 836 984 850
rect 1704 1102 1772 1116
rect 1704 850 1718 1102
rect 1750 850 1772 1102
rect 1704 836 1772 850
rect 2332 1102 2400 1116
rect 2332 850 2354 1102
rect 2386 850 2400 1102
rect 2332 836 2400 850
<< ndiffc >>
rect 171 310 203 342
rect 335 310 367 342
rect 455 310 487 342
rect 619 310 651 342
rect 739 226 771 318
rect 2415 226 2447 318
<< pdiffc >>
rect 302 850 334 1102
rect 938 850 970 1102
rect 1718 850 1750 1102
rect 2354 850 2386 1102
<< nsubdiff >>
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1184 288 1198
rect 2400 1260 2460 1274
rect 2400 1198 2414 1260
rect 2446 1198 2460 1260
rect 2400 1184 2460 1198
<< ptapdiff >>
rect 0 1528 2688 1542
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
rect 2560 1496 2624 1528
rect 2656 1496 2688 1528
rect 0 1482 2688 1496
rect 37 530 2581 544
rect 37 52 51 530
rect 83 484 2535 498
rect 83 52 97 484
rect 37 30 97 52
rect 2521 52 2535 484
rect 2567 52 2581 530
rect 2521 30 2581 52
rect 0 16 2688 30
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
rect 2560 -16 2624 16
rect 2656 -16 2688 16
rect 0 -30 2688 -16
<< nsubdiffcont >>
rect 242 1198 274 1260
rect 2414 1198 2446 1260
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
rect 2624 1496 2656 1528
rect 51 498 2567 530
rect 51 52 83 498
rect 2535 52 2567 498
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
rect 2624 -16 2656 16
<< poly >>
rect 356 1176 916 1190
rect 356 1144 370 1176
rect 902 1144 916 1176
rect 356 1116 916 1144
rect 1772 1176 2332 1190
rect 1772 1144 1786 1176
rect 2318 1144 2332 1176
rect 1772 1116 2332 1144
rect 356 800 916 836
rect 1772 800 2332 836
rect 231 348 307 384
rect 231 268 307 304
rect 515 348 591 384
rect 793 332 2393 368
rect 231 236 245 268
rect 293 236 307 268
rect 231 222 307 236
rect 515 268 591 304
rect 515 236 529 268
rect 577 236 591 268
rect 515 222 591 236
rect 793 184 2393 212
rect 793 152 807 184
rect 2379 152 2393 184
rect 793 138 2393 152
<< polycont >>
rect 370 1144 902 1176
rect 1786 1144 2318 1176
rect 245 236 293 268
rect 529 236 577 268
rect 807 152 2379 184
<< metal1 >>
rect 0 1528 2688 1556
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
rect 2560 1496 2624 1528
rect 2656 1496 2688 1528
rect 0 1468 2688 1496
rect 615 1364 657 1374
rect 615 1344 616 1364
rect 360 1324 616 1344
rect 656 1344 657 1364
rect 2031 1364 2073 1374
rect 2031 1344 2032 1364
rect 656 1324 912 1344
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1102 288 1198
rect 360 1176 912 1324
rect 360 1144 370 1176
rect 902 1144 912 1176
rect 1776 1324 2032 1344
rect 2072 1344 2073 1364
rect 2072 1324 2328 1344
rect 1776 1176 2328 1324
rect 1776 1144 1786 1176
rect 2318 1144 2328 1176
rect 2400 1260 2460 1274
rect 2400 1198 2414 1260
rect 2446 1198 2460 1260
rect 2400 1102 2460 1198
rect 228 996 302 1102
rect 228 956 238 996
rect 278 956 302 996
rect 228 850 302 956
rect 334 850 344 1102
rect 928 850 938 1102
rect 970 850 980 1102
rect 928 800 980 850
rect 1708 850 1718 1102
rect 1750 850 1760 1102
rect 2344 850 2354 1102
rect 2386 996 2460 1102
rect 2386 956 2410 996
rect 2450 956 2460 996
rect 2386 850 2460 956
rect 1708 800 1760 850
rect 0 712 2688 800
rect 37 530 2581 544
rect 37 52 51 530
rect 83 484 2535 498
rect 83 52 97 484
rect 325 416 781 448
rect 161 363 213 380
rect 161 323 167 363
rect 207 323 213 363
rect 161 310 171 323
rect 203 310 213 323
rect 325 342 377 416
rect 325 310 335 342
rect 367 310 377 342
rect 445 342 497 416
rect 445 310 455 342
rect 487 310 497 342
rect 609 363 661 380
rect 609 323 615 363
rect 655 323 661 363
rect 609 310 619 323
rect 651 310 661 323
rect 729 318 781 416
rect 2521 318 2535 484
rect 209 236 245 268
rect 293 236 329 268
rect 493 236 529 268
rect 577 236 613 268
rect 729 226 739 318
rect 771 226 781 318
rect 2405 226 2415 318
rect 2447 226 2535 318
rect 1572 188 1614 198
rect 1572 184 1573 188
rect 1613 184 1614 188
rect 797 152 807 184
rect 2379 152 2389 184
rect 1572 148 1573 152
rect 1613 148 1614 152
rect 1572 138 1614 148
rect 37 44 97 52
rect 2521 52 2535 226
rect 2567 52 2581 530
rect 2521 44 2581 52
rect 0 16 2688 44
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
rect 2560 -16 2624 16
rect 2656 -16 2688 16
rect 0 -44 2688 -16
<< via1 >>
rect 616 1324 656 1364
rect 2032 1324 2072 1364
rect 238 956 278 996
rect 2410 956 2450 996
rect 167 342 207 363
rect 167 323 171 342
rect 171 323 203 342
rect 203 323 207 342
rect 615 342 655 363
rect 615 323 619 342
rect 619 323 651 342
rect 651 323 655 342
rect 1573 184 1613 188
rect 1573 152 1613 184
rect 1573 148 1613 152
<< metal2 >>
rect 616 1364 656 1373
rect 2032 1364 2072 1373
rect 0 1324 616 1364
rect 656 1324 2032 1364
rect 2072 1324 2688 1364
rect 616 1315 656 1324
rect 2032 1315 2072 1324
rect 238 996 278 1005
rect 2410 996 2450 1005
rect 167 956 238 996
rect 167 363 278 956
rect 207 343 278 363
rect 615 956 2410 996
rect 615 363 655 956
rect 2410 947 2450 956
rect 167 314 207 323
rect 615 314 655 323
rect 1573 188 1613 197
rect 0 148 1573 188
rect 1613 148 2688 188
rect 1573 139 1613 148
<< labels >>
flabel metal1 209 236 329 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 493 236 613 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 609 310 619 342 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 161 310 171 342 0 FreeSans 160 0 0 0 Y_N
port 4 nsew signal output
flabel metal2 0 148 2688 188 0 FreeSans 160 0 0 0 VBN
port 5 nsew analog bidirectional
flabel metal2 0 1324 2688 1364 0 FreeSans 160 0 0 0 VBP
port 6 nsew analog bidirectional
flabel metal1 0 712 2688 800 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -44 2688 44 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 0 1468 2688 1556 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2688 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
