magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 1108 1322
rect 6668 774 7596 1322
<< nmos >>
rect 3929 1000 4059 1086
rect 4237 1000 4367 1086
rect 4545 1000 4675 1086
rect 4871 1000 5001 1086
rect 5179 1000 5309 1086
rect 5487 1000 5617 1086
rect 225 212 1825 336
rect 2021 296 2119 364
rect 2297 296 2395 364
rect 2573 296 2671 364
rect 2873 311 3011 341
rect 3201 311 3339 341
rect 3529 311 3667 341
rect 3875 311 4013 341
rect 4203 311 4341 341
rect 4531 311 4669 341
rect 4877 311 5015 341
rect 5205 311 5343 341
rect 5533 311 5671 341
rect 5879 311 6017 341
rect 6207 311 6345 341
rect 6535 311 6673 341
rect 6875 296 6973 364
rect 7151 296 7249 364
rect 7427 296 7525 364
<< pmos >>
rect 356 836 978 1116
rect 6798 836 7420 1116
<< ndiff >>
rect 3861 1072 3929 1086
rect 3861 1014 3875 1072
rect 3907 1014 3929 1072
rect 3861 1000 3929 1014
rect 4059 1072 4127 1086
rect 4059 1014 4081 1072
rect 4113 1014 4127 1072
rect 4059 1000 4127 1014
rect 4169 1072 4237 1086
rect 4169 1014 4183 1072
rect 4215 1014 4237 1072
rect 4169 1000 4237 1014
rect 4367 1072 4435 1086
rect 4367 1014 4389 1072
rect 4421 1014 4435 1072
rect 4367 1000 4435 1014
rect 4477 1072 4545 1086
rect 4477 1014 4491 1072
rect 4523 1014 4545 1072
rect 4477 1000 4545 1014
rect 4675 1072 4743 1086
rect 4675 1014 4697 1072
rect 4729 1014 4743 1072
rect 4675 1000 4743 1014
rect 4803 1072 4871 1086
rect 4803 1014 4817 1072
rect 4849 1014 4871 1072
rect 4803 1000 4871 1014
rect 5001 1072 5069 1086
rect 5001 1014 5023 1072
rect 5055 1014 5069 1072
rect 5001 1000 5069 1014
rect 5111 1072 5179 1086
rect 5111 1014 5125 1072
rect 5157 1014 5179 1072
rect 5111 1000 5179 1014
rect 5309 1072 5377 1086
rect 5309 1014 5331 1072
rect 5363 1014 5377 1072
rect 5309 1000 5377 1014
rect 5419 1072 5487 1086
rect 5419 1014 5433 1072
rect 5465 1014 5487 1072
rect 5419 1000 5487 1014
rect 5617 1072 5685 1086
rect 5617 1014 5639 1072
rect 5671 1014 5685 1072
rect 5617 1000 5685 1014
rect 1953 350 2021 364
rect 157 322 225 336
rect 157 226 171 322
rect 203 226 225 322
rect 157 212 225 226
rect 1825 322 1893 336
rect 1825 226 1847 322
rect 1879 226 1893 322
rect 1953 310 1967 350
rect 1999 310 2021 350
rect 1953 296 2021 310
rect 2119 350 2187 364
rect 2119 310 2141 350
rect 2173 310 2187 350
rect 2119 296 2187 310
rect 2229 350 2297 364
rect 2229 310 2243 350
rect 2275 310 2297 350
rect 2229 296 2297 310
rect 2395 350 2463 364
rect 2395 310 2417 350
rect 2449 310 2463 350
rect 2395 296 2463 310
rect 2505 350 2573 364
rect 2505 310 2519 350
rect 2551 310 2573 350
rect 2505 296 2573 310
rect 2671 350 2739 364
rect 2671 310 2693 350
rect 2725 310 2739 350
rect 2671 296 2739 310
rect 2799 342 2859 356
rect 2799 310 2813 342
rect 2845 341 2859 342
rect 3025 342 3085 356
rect 3025 341 3039 342
rect 2845 311 2873 341
rect 3011 311 3039 341
rect 2845 310 2859 311
rect 2799 296 2859 310
rect 1825 212 1893 226
rect 3025 310 3039 311
rect 3071 310 3085 342
rect 3025 296 3085 310
rect 3127 342 3187 356
rect 3127 310 3141 342
rect 3173 341 3187 342
rect 3353 342 3413 356
rect 3353 341 3367 342
rect 3173 311 3201 341
rect 3339 311 3367 341
rect 3173 310 3187 311
rect 3127 296 3187 310
rect 3353 310 3367 311
rect 3399 310 3413 342
rect 3353 296 3413 310
rect 3455 342 3515 356
rect 3455 310 3469 342
rect 3501 341 3515 342
rect 3681 342 3741 356
rect 3681 341 3695 342
rect 3501 311 3529 341
rect 3667 311 3695 341
rect 3501 310 3515 311
rect 3455 296 3515 310
rect 3681 310 3695 311
rect 3727 310 3741 342
rect 3681 296 3741 310
rect 3801 342 3861 356
rect 3801 310 3815 342
rect 3847 341 3861 342
rect 4027 342 4087 356
rect 4027 341 4041 342
rect 3847 311 3875 341
rect 4013 311 4041 341
rect 3847 310 3861 311
rect 3801 296 3861 310
rect 4027 310 4041 311
rect 4073 310 4087 342
rect 4027 296 4087 310
rect 4129 342 4189 356
rect 4129 310 4143 342
rect 4175 341 4189 342
rect 4355 342 4415 356
rect 4355 341 4369 342
rect 4175 311 4203 341
rect 4341 311 4369 341
rect 4175 310 4189 311
rect 4129 296 4189 310
rect 4355 310 4369 311
rect 4401 310 4415 342
rect 4355 296 4415 310
rect 4457 342 4517 356
rect 4457 310 4471 342
rect 4503 341 4517 342
rect 4683 342 4743 356
rect 4683 341 4697 342
rect 4503 311 4531 341
rect 4669 311 4697 341
rect 4503 310 4517 311
rect 4457 296 4517 310
rect 4683 310 4697 311
rect 4729 310 4743 342
rect 4683 296 4743 310
rect 4803 342 4863 356
rect 4803 310 4817 342
rect 4849 341 4863 342
rect 5029 342 5089 356
rect 5029 341 5043 342
rect 4849 311 4877 341
rect 5015 311 5043 341
rect 4849 310 4863 311
rect 4803 296 4863 310
rect 5029 310 5043 311
rect 5075 310 5089 342
rect 5029 296 5089 310
rect 5131 342 5191 356
rect 5131 310 5145 342
rect 5177 341 5191 342
rect 5357 342 5417 356
rect 5357 341 5371 342
rect 5177 311 5205 341
rect 5343 311 5371 341
rect 5177 310 5191 311
rect 5131 296 5191 310
rect 5357 310 5371 311
rect 5403 310 5417 342
rect 5357 296 5417 310
rect 5459 342 5519 356
rect 5459 310 5473 342
rect 5505 341 5519 342
rect 5685 342 5745 356
rect 5685 341 5699 342
rect 5505 311 5533 341
rect 5671 311 5699 341
rect 5505 310 5519 311
rect 5459 296 5519 310
rect 5685 310 5699 311
rect 5731 310 5745 342
rect 5685 296 5745 310
rect 5805 342 5865 356
rect 5805 310 5819 342
rect 5851 341 5865 342
rect 6031 342 6091 356
rect 6031 341 6045 342
rect 5851 311 5879 341
rect 6017 311 6045 341
rect 5851 310 5865 311
rect 5805 296 5865 310
rect 6031 310 6045 311
rect 6077 310 6091 342
rect 6031 296 6091 310
rect 6133 342 6193 356
rect 6133 310 6147 342
rect 6179 341 6193 342
rect 6359 342 6419 356
rect 6359 341 6373 342
rect 6179 311 6207 341
rect 6345 311 6373 341
rect 6179 310 6193 311
rect 6133 296 6193 310
rect 6359 310 6373 311
rect 6405 310 6419 342
rect 6359 296 6419 310
rect 6461 342 6521 356
rect 6461 310 6475 342
rect 6507 341 6521 342
rect 6687 342 6747 356
rect 6687 341 6701 342
rect 6507 311 6535 341
rect 6673 311 6701 341
rect 6507 310 6521 311
rect 6461 296 6521 310
rect 6687 310 6701 311
rect 6733 310 6747 342
rect 6687 296 6747 310
rect 6807 350 6875 364
rect 6807 310 6821 350
rect 6853 310 6875 350
rect 6807 296 6875 310
rect 6973 350 7041 364
rect 6973 310 6995 350
rect 7027 310 7041 350
rect 6973 296 7041 310
rect 7083 350 7151 364
rect 7083 310 7097 350
rect 7129 310 7151 350
rect 7083 296 7151 310
rect 7249 350 7317 364
rect 7249 310 7271 350
rect 7303 310 7317 350
rect 7249 296 7317 310
rect 7359 350 7427 364
rect 7359 310 7373 350
rect 7405 310 7427 350
rect 7359 296 7427 310
rect 7525 350 7593 364
rect 7525 310 7547 350
rect 7579 310 7593 350
rect 7525 296 7593 310
<< pdiff >>
rect 288 1102 356 1116
rect 288 850 302 1102
rect 334 850 356 1102
rect 288 836 356 850
rect 978 1102 1046 1116
rect 978 850 1000 1102
rect 1032 850 1046 1102
rect 978 836 1046 850
rect 6730 1102 6798 1116
rect 6730 850 6744 1102
rect 6776 850 6798 1102
rect 6730 836 6798 850
rect 7420 1102 7488 1116
rect 7420 850 7442 1102
rect 7474 850 7488 1102
rect 7420 836 7488 850
<< ndiffc >>
rect 3875 1014 3907 1072
rect 4081 1014 4113 1072
rect 4183 1014 4215 1072
rect 4389 1014 4421 1072
rect 4491 1014 4523 1072
rect 4697 1014 4729 1072
rect 4817 1014 4849 1072
rect 5023 1014 5055 1072
rect 5125 1014 5157 1072
rect 5331 1014 5363 1072
rect 5433 1014 5465 1072
rect 5639 1014 5671 1072
rect 171 226 203 322
rect 1847 226 1879 322
rect 1967 310 1999 350
rect 2141 310 2173 350
rect 2243 310 2275 350
rect 2417 310 2449 350
rect 2519 310 2551 350
rect 2693 310 2725 350
rect 2813 310 2845 342
rect 3039 310 3071 342
rect 3141 310 3173 342
rect 3367 310 3399 342
rect 3469 310 3501 342
rect 3695 310 3727 342
rect 3815 310 3847 342
rect 4041 310 4073 342
rect 4143 310 4175 342
rect 4369 310 4401 342
rect 4471 310 4503 342
rect 4697 310 4729 342
rect 4817 310 4849 342
rect 5043 310 5075 342
rect 5145 310 5177 342
rect 5371 310 5403 342
rect 5473 310 5505 342
rect 5699 310 5731 342
rect 5819 310 5851 342
rect 6045 310 6077 342
rect 6147 310 6179 342
rect 6373 310 6405 342
rect 6475 310 6507 342
rect 6701 310 6733 342
rect 6821 310 6853 350
rect 6995 310 7027 350
rect 7097 310 7129 350
rect 7271 310 7303 350
rect 7373 310 7405 350
rect 7547 310 7579 350
<< pdiffc >>
rect 302 850 334 1102
rect 1000 850 1032 1102
rect 6744 850 6776 1102
rect 7442 850 7474 1102
<< nsubdiff >>
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 7488 1260 7548 1274
rect 228 1184 288 1198
rect 7488 1198 7502 1260
rect 7534 1198 7548 1260
rect 7488 1184 7548 1198
<< ptapdiff >>
rect 0 1528 7776 1542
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
rect 4672 1496 4736 1528
rect 4768 1496 4832 1528
rect 4864 1496 4928 1528
rect 4960 1496 5024 1528
rect 5056 1496 5120 1528
rect 5152 1496 5216 1528
rect 5248 1496 5312 1528
rect 5344 1496 5408 1528
rect 5440 1496 5504 1528
rect 5536 1496 5600 1528
rect 5632 1496 5696 1528
rect 5728 1496 5792 1528
rect 5824 1496 5888 1528
rect 5920 1496 5984 1528
rect 6016 1496 6080 1528
rect 6112 1496 6176 1528
rect 6208 1496 6272 1528
rect 6304 1496 6368 1528
rect 6400 1496 6464 1528
rect 6496 1496 6560 1528
rect 6592 1496 6656 1528
rect 6688 1496 6752 1528
rect 6784 1496 6848 1528
rect 6880 1496 6944 1528
rect 6976 1496 7040 1528
rect 7072 1496 7136 1528
rect 7168 1496 7232 1528
rect 7264 1496 7328 1528
rect 7360 1496 7424 1528
rect 7456 1496 7520 1528
rect 7552 1496 7616 1528
rect 7648 1496 7712 1528
rect 7744 1496 7776 1528
rect 0 1482 7776 1496
rect 3741 1228 5805 1242
rect 3741 858 3755 1228
rect 3787 1182 5759 1196
rect 3787 904 3801 1182
rect 5745 904 5759 1182
rect 3787 890 5759 904
rect 5791 858 5805 1228
rect 3741 844 5805 858
rect 37 598 7713 612
rect 37 52 51 598
rect 83 552 7667 566
rect 83 52 97 552
rect 37 30 97 52
rect 7653 52 7667 552
rect 7699 52 7713 598
rect 7653 30 7713 52
rect 0 16 7776 30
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
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7776 16
rect 0 -30 7776 -16
<< nsubdiffcont >>
rect 242 1198 274 1260
rect 7502 1198 7534 1260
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
rect 4736 1496 4768 1528
rect 4832 1496 4864 1528
rect 4928 1496 4960 1528
rect 5024 1496 5056 1528
rect 5120 1496 5152 1528
rect 5216 1496 5248 1528
rect 5312 1496 5344 1528
rect 5408 1496 5440 1528
rect 5504 1496 5536 1528
rect 5600 1496 5632 1528
rect 5696 1496 5728 1528
rect 5792 1496 5824 1528
rect 5888 1496 5920 1528
rect 5984 1496 6016 1528
rect 6080 1496 6112 1528
rect 6176 1496 6208 1528
rect 6272 1496 6304 1528
rect 6368 1496 6400 1528
rect 6464 1496 6496 1528
rect 6560 1496 6592 1528
rect 6656 1496 6688 1528
rect 6752 1496 6784 1528
rect 6848 1496 6880 1528
rect 6944 1496 6976 1528
rect 7040 1496 7072 1528
rect 7136 1496 7168 1528
rect 7232 1496 7264 1528
rect 7328 1496 7360 1528
rect 7424 1496 7456 1528
rect 7520 1496 7552 1528
rect 7616 1496 7648 1528
rect 7712 1496 7744 1528
rect 3755 1196 5791 1228
rect 3755 890 3787 1196
rect 5759 890 5791 1196
rect 3755 858 5791 890
rect 51 566 7699 598
rect 51 52 83 566
rect 7667 52 7699 566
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
rect 4736 -16 4768 16
rect 4832 -16 4864 16
rect 4928 -16 4960 16
rect 5024 -16 5056 16
rect 5120 -16 5152 16
rect 5216 -16 5248 16
rect 5312 -16 5344 16
rect 5408 -16 5440 16
rect 5504 -16 5536 16
rect 5600 -16 5632 16
rect 5696 -16 5728 16
rect 5792 -16 5824 16
rect 5888 -16 5920 16
rect 5984 -16 6016 16
rect 6080 -16 6112 16
rect 6176 -16 6208 16
rect 6272 -16 6304 16
rect 6368 -16 6400 16
rect 6464 -16 6496 16
rect 6560 -16 6592 16
rect 6656 -16 6688 16
rect 6752 -16 6784 16
rect 6848 -16 6880 16
rect 6944 -16 6976 16
rect 7040 -16 7072 16
rect 7136 -16 7168 16
rect 7232 -16 7264 16
rect 7328 -16 7360 16
rect 7424 -16 7456 16
rect 7520 -16 7552 16
rect 7616 -16 7648 16
rect 7712 -16 7744 16
<< poly >>
rect 356 1176 978 1190
rect 356 1144 370 1176
rect 964 1144 978 1176
rect 356 1116 978 1144
rect 3929 1086 4059 1122
rect 4237 1086 4367 1122
rect 4545 1086 4675 1122
rect 4871 1086 5001 1122
rect 5179 1086 5309 1122
rect 5487 1086 5617 1122
rect 3929 972 4059 1000
rect 3929 940 3943 972
rect 4045 940 4059 972
rect 3929 926 4059 940
rect 4237 972 4367 1000
rect 4237 940 4251 972
rect 4353 940 4367 972
rect 4237 926 4367 940
rect 4545 972 4675 1000
rect 4545 940 4559 972
rect 4661 940 4675 972
rect 4545 926 4675 940
rect 4871 972 5001 1000
rect 4871 940 4885 972
rect 4987 940 5001 972
rect 4871 926 5001 940
rect 5179 972 5309 1000
rect 5179 940 5193 972
rect 5295 940 5309 972
rect 5179 926 5309 940
rect 5487 972 5617 1000
rect 5487 940 5501 972
rect 5603 940 5617 972
rect 5487 926 5617 940
rect 6798 1176 7420 1190
rect 6798 1144 6812 1176
rect 7406 1144 7420 1176
rect 6798 1116 7420 1144
rect 356 800 978 836
rect 6798 800 7420 836
rect 225 336 1825 372
rect 2021 364 2119 400
rect 2297 364 2395 400
rect 2573 364 2671 400
rect 2873 341 3011 377
rect 2021 268 2119 296
rect 2021 236 2035 268
rect 2105 236 2119 268
rect 2021 222 2119 236
rect 2297 268 2395 296
rect 2297 236 2311 268
rect 2381 236 2395 268
rect 2297 222 2395 236
rect 2573 268 2671 296
rect 2573 236 2587 268
rect 2657 236 2671 268
rect 2573 222 2671 236
rect 2873 268 3011 311
rect 3201 341 3339 377
rect 2873 236 2887 268
rect 2997 236 3011 268
rect 2873 222 3011 236
rect 3201 268 3339 311
rect 3529 341 3667 377
rect 3201 236 3215 268
rect 3325 236 3339 268
rect 3201 222 3339 236
rect 3529 268 3667 311
rect 3875 341 4013 377
rect 3529 236 3543 268
rect 3653 236 3667 268
rect 3529 222 3667 236
rect 3875 268 4013 311
rect 4203 341 4341 377
rect 3875 236 3889 268
rect 3999 236 4013 268
rect 3875 222 4013 236
rect 4203 268 4341 311
rect 4531 341 4669 377
rect 4203 236 4217 268
rect 4327 236 4341 268
rect 4203 222 4341 236
rect 4531 268 4669 311
rect 4877 341 5015 377
rect 4531 236 4545 268
rect 4655 236 4669 268
rect 4531 222 4669 236
rect 4877 268 5015 311
rect 5205 341 5343 377
rect 4877 236 4891 268
rect 5001 236 5015 268
rect 4877 222 5015 236
rect 5205 268 5343 311
rect 5533 341 5671 377
rect 5205 236 5219 268
rect 5329 236 5343 268
rect 5205 222 5343 236
rect 5533 268 5671 311
rect 5879 341 6017 377
rect 5533 236 5547 268
rect 5657 236 5671 268
rect 5533 222 5671 236
rect 5879 268 6017 311
rect 6207 341 6345 377
rect 5879 236 5893 268
rect 6003 236 6017 268
rect 5879 222 6017 236
rect 6207 268 6345 311
rect 6535 341 6673 377
rect 6875 364 6973 400
rect 7151 364 7249 400
rect 7427 364 7525 400
rect 6207 236 6221 268
rect 6331 236 6345 268
rect 6207 222 6345 236
rect 6535 268 6673 311
rect 6535 236 6549 268
rect 6659 236 6673 268
rect 6535 222 6673 236
rect 6875 268 6973 296
rect 6875 236 6889 268
rect 6959 236 6973 268
rect 6875 222 6973 236
rect 7151 268 7249 296
rect 7151 236 7165 268
rect 7235 236 7249 268
rect 7151 222 7249 236
rect 7427 268 7525 296
rect 7427 236 7441 268
rect 7511 236 7525 268
rect 7427 222 7525 236
rect 225 184 1825 212
rect 225 152 239 184
rect 1811 152 1825 184
rect 225 138 1825 152
<< polycont >>
rect 370 1144 964 1176
rect 3943 940 4045 972
rect 4251 940 4353 972
rect 4559 940 4661 972
rect 4885 940 4987 972
rect 5193 940 5295 972
rect 5501 940 5603 972
rect 6812 1144 7406 1176
rect 2035 236 2105 268
rect 2311 236 2381 268
rect 2587 236 2657 268
rect 2887 236 2997 268
rect 3215 236 3325 268
rect 3543 236 3653 268
rect 3889 236 3999 268
rect 4217 236 4327 268
rect 4545 236 4655 268
rect 4891 236 5001 268
rect 5219 236 5329 268
rect 5547 236 5657 268
rect 5893 236 6003 268
rect 6221 236 6331 268
rect 6549 236 6659 268
rect 6889 236 6959 268
rect 7165 236 7235 268
rect 7441 236 7511 268
rect 239 152 1811 184
<< metal1 >>
rect 0 1528 7776 1556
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
rect 4672 1496 4736 1528
rect 4768 1496 4832 1528
rect 4864 1496 4928 1528
rect 4960 1496 5024 1528
rect 5056 1496 5120 1528
rect 5152 1496 5216 1528
rect 5248 1496 5312 1528
rect 5344 1496 5408 1528
rect 5440 1496 5504 1528
rect 5536 1496 5600 1528
rect 5632 1496 5696 1528
rect 5728 1496 5792 1528
rect 5824 1496 5888 1528
rect 5920 1496 5984 1528
rect 6016 1496 6080 1528
rect 6112 1496 6176 1528
rect 6208 1496 6272 1528
rect 6304 1496 6368 1528
rect 6400 1496 6464 1528
rect 6496 1496 6560 1528
rect 6592 1496 6656 1528
rect 6688 1496 6752 1528
rect 6784 1496 6848 1528
rect 6880 1496 6944 1528
rect 6976 1496 7040 1528
rect 7072 1496 7136 1528
rect 7168 1496 7232 1528
rect 7264 1496 7328 1528
rect 7360 1496 7424 1528
rect 7456 1496 7520 1528
rect 7552 1496 7616 1528
rect 7648 1496 7712 1528
rect 7744 1496 7776 1528
rect 0 1468 7776 1496
rect 646 1364 688 1374
rect 646 1344 647 1364
rect 360 1324 647 1344
rect 687 1344 688 1364
rect 7088 1364 7130 1374
rect 7088 1344 7089 1364
rect 687 1324 974 1344
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1102 288 1198
rect 360 1176 974 1324
rect 6802 1324 7089 1344
rect 7129 1344 7130 1364
rect 7129 1324 7416 1344
rect 360 1144 370 1176
rect 964 1144 974 1176
rect 3741 1228 5805 1242
rect 228 996 302 1102
rect 228 956 238 996
rect 278 956 302 996
rect 228 850 302 956
rect 334 850 344 1102
rect 990 850 1000 1102
rect 1032 850 1042 1102
rect 990 800 1042 850
rect 3741 858 3755 1228
rect 3787 1182 5759 1196
rect 3787 904 3801 1182
rect 3865 1072 3917 1084
rect 4687 1072 4859 1077
rect 5629 1072 5681 1084
rect 3865 1067 3875 1072
rect 3907 1067 3917 1072
rect 3865 1027 3871 1067
rect 3911 1027 3917 1067
rect 3865 1014 3875 1027
rect 3907 1014 3917 1027
rect 4071 1014 4081 1072
rect 4113 1014 4183 1072
rect 4215 1014 4225 1072
rect 4379 1014 4389 1072
rect 4421 1014 4491 1072
rect 4523 1014 4533 1072
rect 4687 1014 4697 1072
rect 4729 1067 4817 1072
rect 4729 1027 4753 1067
rect 4793 1027 4817 1067
rect 4729 1014 4817 1027
rect 4849 1014 4859 1072
rect 5013 1014 5023 1072
rect 5055 1014 5125 1072
rect 5157 1014 5167 1072
rect 5321 1014 5331 1072
rect 5363 1014 5433 1072
rect 5465 1014 5475 1072
rect 5629 1067 5639 1072
rect 5671 1067 5681 1072
rect 5629 1027 5635 1067
rect 5675 1027 5681 1067
rect 5629 1014 5639 1027
rect 5671 1014 5681 1027
rect 3933 940 3943 972
rect 4045 940 4251 972
rect 4353 940 4559 972
rect 4661 940 4671 972
rect 4875 940 4885 972
rect 4987 940 5193 972
rect 5295 940 5501 972
rect 5603 940 5613 972
rect 5745 904 5759 1182
rect 3787 890 5759 904
rect 5791 858 5805 1228
rect 6802 1176 7416 1324
rect 6802 1144 6812 1176
rect 7406 1144 7416 1176
rect 7488 1260 7548 1274
rect 7488 1198 7502 1260
rect 7534 1198 7548 1260
rect 7488 1102 7548 1198
rect 3741 844 5805 858
rect 6734 850 6744 1102
rect 6776 850 6786 1102
rect 7432 850 7442 1102
rect 7474 996 7548 1102
rect 7474 956 7498 996
rect 7538 956 7548 996
rect 7474 850 7548 956
rect 6734 800 6786 850
rect 0 712 7776 800
rect 37 598 7713 612
rect 37 52 51 598
rect 83 552 7667 566
rect 83 322 97 552
rect 1957 484 7589 516
rect 1957 350 2009 484
rect 2803 416 3857 448
rect 1957 342 1967 350
rect 1837 322 1967 342
rect 83 226 171 322
rect 203 226 213 322
rect 1837 226 1847 322
rect 1879 310 1967 322
rect 1999 310 2009 350
rect 2131 310 2141 350
rect 2173 310 2243 350
rect 2275 310 2285 350
rect 2407 310 2417 350
rect 2449 310 2519 350
rect 2551 310 2561 350
rect 2683 310 2693 350
rect 2725 342 2735 350
rect 2803 342 2855 416
rect 3685 363 3737 380
rect 2725 310 2813 342
rect 2845 310 2855 342
rect 3029 310 3039 342
rect 3071 310 3141 342
rect 3173 310 3183 342
rect 3357 310 3367 342
rect 3399 310 3469 342
rect 3501 310 3511 342
rect 3685 323 3691 363
rect 3731 323 3737 363
rect 3685 310 3695 323
rect 3727 310 3737 323
rect 3805 342 3857 416
rect 5689 416 6743 448
rect 4687 363 4859 373
rect 4687 342 4753 363
rect 3805 310 3815 342
rect 3847 310 3857 342
rect 4031 310 4041 342
rect 4073 310 4143 342
rect 4175 310 4185 342
rect 4359 310 4369 342
rect 4401 310 4471 342
rect 4503 310 4513 342
rect 4687 310 4697 342
rect 4729 323 4753 342
rect 4793 342 4859 363
rect 5689 342 5741 416
rect 4793 323 4817 342
rect 4729 310 4817 323
rect 4849 310 4859 342
rect 5033 310 5043 342
rect 5075 310 5145 342
rect 5177 310 5187 342
rect 5361 310 5371 342
rect 5403 310 5473 342
rect 5505 310 5515 342
rect 5689 310 5699 342
rect 5731 310 5741 342
rect 5809 363 5861 380
rect 5809 323 5815 363
rect 5855 323 5861 363
rect 6691 342 6743 416
rect 7537 350 7589 484
rect 6811 342 6821 350
rect 5809 310 5819 323
rect 5851 310 5861 323
rect 6035 310 6045 342
rect 6077 310 6147 342
rect 6179 310 6189 342
rect 6363 310 6373 342
rect 6405 310 6475 342
rect 6507 310 6517 342
rect 6691 310 6701 342
rect 6733 310 6821 342
rect 6853 310 6863 350
rect 6985 310 6995 350
rect 7027 310 7097 350
rect 7129 310 7139 350
rect 7261 310 7271 350
rect 7303 310 7373 350
rect 7405 310 7415 350
rect 7537 310 7547 350
rect 7579 310 7589 350
rect 1879 226 1889 310
rect 4242 272 4302 273
rect 4242 268 4252 272
rect 4292 268 4302 272
rect 6246 272 6306 273
rect 6246 268 6256 272
rect 6296 268 6306 272
rect 2025 236 2035 268
rect 2105 236 2311 268
rect 2381 236 2587 268
rect 2657 236 2667 268
rect 2877 236 2887 268
rect 2997 236 3215 268
rect 3325 236 3543 268
rect 3653 236 3663 268
rect 3879 236 3889 268
rect 3999 236 4217 268
rect 4327 236 4545 268
rect 4655 236 4665 268
rect 4881 236 4891 268
rect 5001 236 5219 268
rect 5329 236 5547 268
rect 5657 236 5667 268
rect 5883 236 5893 268
rect 6003 236 6221 268
rect 6331 236 6549 268
rect 6659 236 6669 268
rect 6879 236 6889 268
rect 6959 236 7165 268
rect 7235 236 7441 268
rect 7511 236 7521 268
rect 83 52 97 226
rect 1004 188 1046 198
rect 1004 184 1005 188
rect 1045 184 1046 188
rect 3254 184 3286 236
rect 4242 232 4252 236
rect 4292 232 4302 236
rect 4242 231 4302 232
rect 5258 184 5290 236
rect 6246 232 6256 236
rect 6296 232 6306 236
rect 6246 231 6306 232
rect 229 152 239 184
rect 1811 152 1821 184
rect 3254 152 5290 184
rect 1004 148 1005 152
rect 1045 148 1046 152
rect 1004 138 1046 148
rect 37 44 97 52
rect 7653 52 7667 552
rect 7699 52 7713 598
rect 7653 44 7713 52
rect 0 16 7776 44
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
rect 4672 -16 4736 16
rect 4768 -16 4832 16
rect 4864 -16 4928 16
rect 4960 -16 5024 16
rect 5056 -16 5120 16
rect 5152 -16 5216 16
rect 5248 -16 5312 16
rect 5344 -16 5408 16
rect 5440 -16 5504 16
rect 5536 -16 5600 16
rect 5632 -16 5696 16
rect 5728 -16 5792 16
rect 5824 -16 5888 16
rect 5920 -16 5984 16
rect 6016 -16 6080 16
rect 6112 -16 6176 16
rect 6208 -16 6272 16
rect 6304 -16 6368 16
rect 6400 -16 6464 16
rect 6496 -16 6560 16
rect 6592 -16 6656 16
rect 6688 -16 6752 16
rect 6784 -16 6848 16
rect 6880 -16 6944 16
rect 6976 -16 7040 16
rect 7072 -16 7136 16
rect 7168 -16 7232 16
rect 7264 -16 7328 16
rect 7360 -16 7424 16
rect 7456 -16 7520 16
rect 7552 -16 7616 16
rect 7648 -16 7712 16
rect 7744 -16 7776 16
rect 0 -44 7776 -16
<< via1 >>
rect 647 1324 687 1364
rect 7089 1324 7129 1364
rect 238 956 278 996
rect 3871 1027 3875 1067
rect 3875 1027 3907 1067
rect 3907 1027 3911 1067
rect 4753 1027 4793 1067
rect 5635 1027 5639 1067
rect 5639 1027 5671 1067
rect 5671 1027 5675 1067
rect 7498 956 7538 996
rect 3691 342 3731 363
rect 3691 323 3695 342
rect 3695 323 3727 342
rect 3727 323 3731 342
rect 4753 323 4793 363
rect 5815 342 5855 363
rect 5815 323 5819 342
rect 5819 323 5851 342
rect 5851 323 5855 342
rect 4252 268 4292 272
rect 6256 268 6296 272
rect 4252 236 4292 268
rect 6256 236 6296 268
rect 1005 184 1045 188
rect 4252 232 4292 236
rect 6256 232 6296 236
rect 1005 152 1045 184
rect 1005 148 1045 152
<< metal2 >>
rect 647 1364 687 1373
rect 7089 1364 7129 1373
rect 0 1324 647 1364
rect 687 1324 7089 1364
rect 7129 1324 7776 1364
rect 647 1315 687 1324
rect 7089 1315 7129 1324
rect 3691 1067 3911 1076
rect 3691 1027 3871 1067
rect 3691 1018 3911 1027
rect 4753 1067 4793 1076
rect 3691 1005 3731 1018
rect 238 996 3731 1005
rect 278 956 3731 996
rect 238 947 3731 956
rect 3691 363 3731 947
rect 3691 314 3731 323
rect 4753 363 4793 1027
rect 5635 1067 5855 1076
rect 5675 1027 5855 1067
rect 5635 1018 5855 1027
rect 4753 314 4793 323
rect 5815 1005 5855 1018
rect 5815 996 7538 1005
rect 5815 956 7498 996
rect 5815 947 7538 956
rect 5815 363 5855 947
rect 5815 314 5855 323
rect 4243 232 4252 272
rect 4292 232 6256 272
rect 6296 232 6305 272
rect 1005 188 1045 197
rect 0 148 1005 188
rect 1045 148 7776 188
rect 1005 139 1045 148
<< labels >>
flabel metal1 2286 236 2406 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 7140 236 7260 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 3210 236 3330 268 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 4212 236 4292 268 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 4242 940 4362 972 0 FreeSans 160 0 0 0 C
port 5 nsew signal input
flabel metal1 5184 940 5304 972 0 FreeSans 160 0 0 0 C_N
port 6 nsew signal input
flabel metal1 5809 310 5819 342 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 3685 310 3695 342 0 FreeSans 160 0 0 0 Y_N
port 8 nsew signal output
flabel metal2 0 148 7776 188 0 FreeSans 160 0 0 0 VBN
port 9 nsew analog bidirectional
flabel metal2 0 1324 7776 1364 0 FreeSans 160 0 0 0 VBP
port 10 nsew analog bidirectional
flabel metal1 0 712 7776 800 0 FreeSans 160 0 0 0 VDD
port 11 nsew power bidirectional
flabel metal1 0 -44 7776 44 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
flabel metal1 0 1468 7776 1556 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 7776 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
