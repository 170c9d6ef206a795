magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 1046 1322
rect 3658 774 4524 1322
<< nmos >>
rect 231 304 307 348
rect 515 304 591 348
rect 793 212 4393 432
<< pmos >>
rect 356 836 916 1116
rect 3788 836 4348 1116
<< ndiff >>
rect 725 418 793 432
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
rect 725 226 739 418
rect 771 226 793 418
rect 725 212 793 226
rect 4393 418 4461 432
rect 4393 226 4415 418
rect 4447 226 4461 418
rect 4393 212 4461 226
<< pdiff >>
rect 288 1102 356 1116
rect 288 850 302 1102
rect 334 850 356 1102
rect 288 836 356 850
rect 916 1102 984 1116
rect 916 850 938 1102
rect 970 850 984 1102
rect 916 836 984 850
rect 3720 1102 3788 1116
rect 3720 850 3734 1102
rect 3766 850 3788 1102
rect 3720 836 3788 850
rect 4348 1102 4416 1116
rect 4348 850 4370 1102
rect 4402 850 4416 1102
rect 4348 836 4416 850
<< ndiffc >>
rect 171 310 203 342
rect 335 310 367 342
rect 455 310 487 342
rect 619 310 651 342
rect 739 226 771 418
rect 4415 226 4447 418
<< pdiffc >>
rect 302 850 334 1102
rect 938 850 970 1102
rect 3734 850 3766 1102
rect 4370 850 4402 1102
<< nsubdiff >>
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1184 288 1198
rect 4416 1260 4476 1274
rect 4416 1198 4430 1260
rect 4462 1198 4476 1260
rect 4416 1184 4476 1198
<< ptapdiff >>
rect 0 1528 4704 1542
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
rect 2656 1496 2720 1528
rect 2752 1496 2816 1528
rect 2848 1496 2912 1528
rect 2944 1496 3008 1528
rect 3040 1496 3104 1528
rect 3136 1496 3200 1528
rect 3232 1496 3296 1528
rect 3328 1496 3392 1528
rect 3424 1496 3488 1528
rect 3520 1496 3584 1528
rect 3616 1496 3680 1528
rect 3712 1496 3776 1528
rect 3808 1496 3872 1528
rect 3904 1496 3968 1528
rect 4000 1496 4064 1528
rect 4096 1496 4160 1528
rect 4192 1496 4256 1528
rect 4288 1496 4352 1528
rect 4384 1496 4448 1528
rect 4480 1496 4544 1528
rect 4576 1496 4640 1528
rect 4672 1496 4704 1528
rect 0 1482 4704 1496
rect 37 578 4581 592
rect 37 52 51 578
rect 83 532 4535 546
rect 83 52 97 532
rect 37 30 97 52
rect 4521 52 4535 532
rect 4567 52 4581 578
rect 4521 30 4581 52
rect 0 16 4704 30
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
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4704 16
rect 0 -30 4704 -16
<< nsubdiffcont >>
rect 242 1198 274 1260
rect 4430 1198 4462 1260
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
rect 2720 1496 2752 1528
rect 2816 1496 2848 1528
rect 2912 1496 2944 1528
rect 3008 1496 3040 1528
rect 3104 1496 3136 1528
rect 3200 1496 3232 1528
rect 3296 1496 3328 1528
rect 3392 1496 3424 1528
rect 3488 1496 3520 1528
rect 3584 1496 3616 1528
rect 3680 1496 3712 1528
rect 3776 1496 3808 1528
rect 3872 1496 3904 1528
rect 3968 1496 4000 1528
rect 4064 1496 4096 1528
rect 4160 1496 4192 1528
rect 4256 1496 4288 1528
rect 4352 1496 4384 1528
rect 4448 1496 4480 1528
rect 4544 1496 4576 1528
rect 4640 1496 4672 1528
rect 51 546 4567 578
rect 51 52 83 546
rect 4535 52 4567 546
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
rect 2720 -16 2752 16
rect 2816 -16 2848 16
rect 2912 -16 2944 16
rect 3008 -16 3040 16
rect 3104 -16 3136 16
rect 3200 -16 3232 16
rect 3296 -16 3328 16
rect 3392 -16 3424 16
rect 3488 -16 3520 16
rect 3584 -16 3616 16
rect 3680 -16 3712 16
rect 3776 -16 3808 16
rect 3872 -16 3904 16
rect 3968 -16 4000 16
rect 4064 -16 4096 16
rect 4160 -16 4192 16
rect 4256 -16 4288 16
rect 4352 -16 4384 16
rect 4448 -16 4480 16
rect 4544 -16 4576 16
rect 4640 -16 4672 16
<< poly >>
rect 356 1176 916 1190
rect 356 1144 370 1176
rect 902 1144 916 1176
rect 356 1116 916 1144
rect 3788 1176 4348 1190
rect 3788 1144 3802 1176
rect 4334 1144 4348 1176
rect 3788 1116 4348 1144
rect 356 800 916 836
rect 3788 800 4348 836
rect 793 432 4393 468
rect 231 348 307 384
rect 231 268 307 304
rect 515 348 591 384
rect 231 236 245 268
rect 293 236 307 268
rect 231 222 307 236
rect 515 268 591 304
rect 515 236 529 268
rect 577 236 591 268
rect 515 222 591 236
rect 793 184 4393 212
rect 793 152 807 184
rect 4379 152 4393 184
rect 793 138 4393 152
<< polycont >>
rect 370 1144 902 1176
rect 3802 1144 4334 1176
rect 245 236 293 268
rect 529 236 577 268
rect 807 152 4379 184
<< metal1 >>
rect 0 1528 4704 1556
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
rect 2656 1496 2720 1528
rect 2752 1496 2816 1528
rect 2848 1496 2912 1528
rect 2944 1496 3008 1528
rect 3040 1496 3104 1528
rect 3136 1496 3200 1528
rect 3232 1496 3296 1528
rect 3328 1496 3392 1528
rect 3424 1496 3488 1528
rect 3520 1496 3584 1528
rect 3616 1496 3680 1528
rect 3712 1496 3776 1528
rect 3808 1496 3872 1528
rect 3904 1496 3968 1528
rect 4000 1496 4064 1528
rect 4096 1496 4160 1528
rect 4192 1496 4256 1528
rect 4288 1496 4352 1528
rect 4384 1496 4448 1528
rect 4480 1496 4544 1528
rect 4576 1496 4640 1528
rect 4672 1496 4704 1528
rect 0 1468 4704 1496
rect 615 1364 657 1374
rect 615 1344 616 1364
rect 360 1324 616 1344
rect 656 1344 657 1364
rect 4047 1364 4089 1374
rect 4047 1344 4048 1364
rect 656 1324 912 1344
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1102 288 1198
rect 360 1176 912 1324
rect 360 1144 370 1176
rect 902 1144 912 1176
rect 3792 1324 4048 1344
rect 4088 1344 4089 1364
rect 4088 1324 4344 1344
rect 3792 1176 4344 1324
rect 3792 1144 3802 1176
rect 4334 1144 4344 1176
rect 4416 1260 4476 1274
rect 4416 1198 4430 1260
rect 4462 1198 4476 1260
rect 4416 1102 4476 1198
rect 228 996 302 1102
rect 228 956 238 996
rect 278 956 302 996
rect 228 850 302 956
rect 334 850 344 1102
rect 928 850 938 1102
rect 970 850 980 1102
rect 928 800 980 850
rect 3724 850 3734 1102
rect 3766 850 3776 1102
rect 4360 850 4370 1102
rect 4402 996 4476 1102
rect 4402 956 4426 996
rect 4466 956 4476 996
rect 4402 850 4476 956
rect 3724 800 3776 850
rect 0 712 4704 800
rect 37 578 4581 592
rect 37 52 51 578
rect 83 532 4535 546
rect 83 52 97 532
rect 325 464 781 496
rect 161 363 213 380
rect 161 323 167 363
rect 207 323 213 363
rect 161 310 171 323
rect 203 310 213 323
rect 325 342 377 464
rect 325 310 335 342
rect 367 310 377 342
rect 445 342 497 464
rect 729 418 781 464
rect 4521 418 4535 532
rect 445 310 455 342
rect 487 310 497 342
rect 609 363 661 380
rect 609 323 615 363
rect 655 323 661 363
rect 609 310 619 323
rect 651 310 661 323
rect 209 236 245 268
rect 293 236 329 268
rect 493 236 529 268
rect 577 236 613 268
rect 729 226 739 418
rect 771 226 781 418
rect 4405 226 4415 418
rect 4447 226 4535 418
rect 2572 188 2614 198
rect 2572 184 2573 188
rect 2613 184 2614 188
rect 797 152 807 184
rect 4379 152 4389 184
rect 2572 148 2573 152
rect 2613 148 2614 152
rect 2572 138 2614 148
rect 37 44 97 52
rect 4521 52 4535 226
rect 4567 52 4581 578
rect 4521 44 4581 52
rect 0 16 4704 44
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
rect 2656 -16 2720 16
rect 2752 -16 2816 16
rect 2848 -16 2912 16
rect 2944 -16 3008 16
rect 3040 -16 3104 16
rect 3136 -16 3200 16
rect 3232 -16 3296 16
rect 3328 -16 3392 16
rect 3424 -16 3488 16
rect 3520 -16 3584 16
rect 3616 -16 3680 16
rect 3712 -16 3776 16
rect 3808 -16 3872 16
rect 3904 -16 3968 16
rect 4000 -16 4064 16
rect 4096 -16 4160 16
rect 4192 -16 4256 16
rect 4288 -16 4352 16
rect 4384 -16 4448 16
rect 4480 -16 4544 16
rect 4576 -16 4640 16
rect 4672 -16 4704 16
rect 0 -44 4704 -16
<< via1 >>
rect 616 1324 656 1364
rect 4048 1324 4088 1364
rect 238 956 278 996
rect 4426 956 4466 996
rect 167 342 207 363
rect 167 323 171 342
rect 171 323 203 342
rect 203 323 207 342
rect 615 342 655 363
rect 615 323 619 342
rect 619 323 651 342
rect 651 323 655 342
rect 2573 184 2613 188
rect 2573 152 2613 184
rect 2573 148 2613 152
<< metal2 >>
rect 616 1364 656 1373
rect 4048 1364 4088 1373
rect 0 1324 616 1364
rect 656 1324 4048 1364
rect 4088 1324 4704 1364
rect 616 1315 656 1324
rect 4048 1315 4088 1324
rect 238 996 278 1005
rect 4426 996 4466 1005
rect 167 956 238 996
rect 167 363 278 956
rect 207 343 278 363
rect 615 956 4426 996
rect 615 363 655 956
rect 4426 947 4466 956
rect 167 314 207 323
rect 615 314 655 323
rect 2573 188 2613 197
rect 0 148 2573 188
rect 2613 148 4704 188
rect 2573 139 2613 148
<< labels >>
flabel metal1 209 236 329 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 493 236 613 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 609 310 619 342 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 161 310 171 342 0 FreeSans 160 0 0 0 Y_N
port 4 nsew signal output
flabel metal2 0 148 4704 188 0 FreeSans 160 0 0 0 VBN
port 5 nsew analog bidirectional
flabel metal2 0 1324 4704 1364 0 FreeSans 160 0 0 0 VBP
port 6 nsew analog bidirectional
flabel metal1 0 712 4704 800 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -44 4704 44 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 0 1468 4704 1556 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4704 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
