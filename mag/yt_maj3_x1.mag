magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 1106 1322
rect 8590 774 9516 1322
<< nmos >>
rect 5905 1000 6025 1112
rect 6203 1000 6323 1112
rect 6501 1000 6621 1112
rect 6817 1000 6937 1112
rect 7115 1000 7235 1112
rect 7413 1000 7533 1112
rect 225 212 3825 438
rect 4021 296 4121 380
rect 4299 296 4399 380
rect 4577 296 4677 380
rect 4873 296 5013 368
rect 5191 296 5331 368
rect 5509 296 5649 368
rect 5845 296 5985 368
rect 6163 296 6303 368
rect 6481 296 6621 368
rect 6817 296 6957 368
rect 7135 296 7275 368
rect 7453 296 7593 368
rect 7789 296 7929 368
rect 8107 296 8247 368
rect 8425 296 8565 368
rect 8761 296 8861 380
rect 9039 296 9139 380
rect 9317 296 9417 380
<< pmos >>
rect 356 836 976 1116
rect 8720 836 9340 1116
<< ndiff >>
rect 5837 1098 5905 1112
rect 5837 1014 5851 1098
rect 5883 1014 5905 1098
rect 5837 1000 5905 1014
rect 6025 1098 6093 1112
rect 6025 1014 6047 1098
rect 6079 1014 6093 1098
rect 6025 1000 6093 1014
rect 6135 1098 6203 1112
rect 6135 1014 6149 1098
rect 6181 1014 6203 1098
rect 6135 1000 6203 1014
rect 6323 1098 6391 1112
rect 6323 1014 6345 1098
rect 6377 1014 6391 1098
rect 6323 1000 6391 1014
rect 6433 1098 6501 1112
rect 6433 1014 6447 1098
rect 6479 1014 6501 1098
rect 6433 1000 6501 1014
rect 6621 1098 6689 1112
rect 6621 1014 6643 1098
rect 6675 1014 6689 1098
rect 6621 1000 6689 1014
rect 6749 1098 6817 1112
rect 6749 1014 6763 1098
rect 6795 1014 6817 1098
rect 6749 1000 6817 1014
rect 6937 1098 7005 1112
rect 6937 1014 6959 1098
rect 6991 1014 7005 1098
rect 6937 1000 7005 1014
rect 7047 1098 7115 1112
rect 7047 1014 7061 1098
rect 7093 1014 7115 1098
rect 7047 1000 7115 1014
rect 7235 1098 7303 1112
rect 7235 1014 7257 1098
rect 7289 1014 7303 1098
rect 7235 1000 7303 1014
rect 7345 1098 7413 1112
rect 7345 1014 7359 1098
rect 7391 1014 7413 1098
rect 7345 1000 7413 1014
rect 7533 1098 7601 1112
rect 7533 1014 7555 1098
rect 7587 1014 7601 1098
rect 7533 1000 7601 1014
rect 157 424 225 438
rect 157 226 171 424
rect 203 226 225 424
rect 157 212 225 226
rect 3825 424 3893 438
rect 3825 226 3847 424
rect 3879 226 3893 424
rect 3953 366 4021 380
rect 3953 310 3967 366
rect 3999 310 4021 366
rect 3953 296 4021 310
rect 4121 366 4189 380
rect 4121 310 4143 366
rect 4175 310 4189 366
rect 4121 296 4189 310
rect 4231 366 4299 380
rect 4231 310 4245 366
rect 4277 310 4299 366
rect 4231 296 4299 310
rect 4399 366 4467 380
rect 4399 310 4421 366
rect 4453 310 4467 366
rect 4399 296 4467 310
rect 4509 366 4577 380
rect 4509 310 4523 366
rect 4555 310 4577 366
rect 4509 296 4577 310
rect 4677 366 4745 380
rect 4677 310 4699 366
rect 4731 310 4745 366
rect 4677 296 4745 310
rect 4805 354 4873 368
rect 4805 310 4819 354
rect 4851 310 4873 354
rect 4805 296 4873 310
rect 5013 354 5081 368
rect 5013 310 5035 354
rect 5067 310 5081 354
rect 5013 296 5081 310
rect 5123 354 5191 368
rect 5123 310 5137 354
rect 5169 310 5191 354
rect 5123 296 5191 310
rect 5331 354 5399 368
rect 5331 310 5353 354
rect 5385 310 5399 354
rect 5331 296 5399 310
rect 5441 354 5509 368
rect 5441 310 5455 354
rect 5487 310 5509 354
rect 5441 296 5509 310
rect 5649 354 5717 368
rect 5649 310 5671 354
rect 5703 310 5717 354
rect 5649 296 5717 310
rect 5777 354 5845 368
rect 5777 310 5791 354
rect 5823 310 5845 354
rect 5777 296 5845 310
rect 5985 354 6053 368
rect 5985 310 6007 354
rect 6039 310 6053 354
rect 5985 296 6053 310
rect 6095 354 6163 368
rect 6095 310 6109 354
rect 6141 310 6163 354
rect 6095 296 6163 310
rect 6303 354 6371 368
rect 6303 310 6325 354
rect 6357 310 6371 354
rect 6303 296 6371 310
rect 6413 354 6481 368
rect 6413 310 6427 354
rect 6459 310 6481 354
rect 6413 296 6481 310
rect 6621 354 6689 368
rect 6621 310 6643 354
rect 6675 310 6689 354
rect 6621 296 6689 310
rect 6749 354 6817 368
rect 6749 310 6763 354
rect 6795 310 6817 354
rect 6749 296 6817 310
rect 6957 354 7025 368
rect 6957 310 6979 354
rect 7011 310 7025 354
rect 6957 296 7025 310
rect 7067 354 7135 368
rect 7067 310 7081 354
rect 7113 310 7135 354
rect 7067 296 7135 310
rect 7275 354 7343 368
rect 7275 310 7297 354
rect 7329 310 7343 354
rect 7275 296 7343 310
rect 7385 354 7453 368
rect 7385 310 7399 354
rect 7431 310 7453 354
rect 7385 296 7453 310
rect 7593 354 7661 368
rect 7593 310 7615 354
rect 7647 310 7661 354
rect 7593 296 7661 310
rect 7721 354 7789 368
rect 7721 310 7735 354
rect 7767 310 7789 354
rect 7721 296 7789 310
rect 7929 354 7997 368
rect 7929 310 7951 354
rect 7983 310 7997 354
rect 7929 296 7997 310
rect 8039 354 8107 368
rect 8039 310 8053 354
rect 8085 310 8107 354
rect 8039 296 8107 310
rect 8247 354 8315 368
rect 8247 310 8269 354
rect 8301 310 8315 354
rect 8247 296 8315 310
rect 8357 354 8425 368
rect 8357 310 8371 354
rect 8403 310 8425 354
rect 8357 296 8425 310
rect 8565 354 8633 368
rect 8565 310 8587 354
rect 8619 310 8633 354
rect 8565 296 8633 310
rect 8693 366 8761 380
rect 8693 310 8707 366
rect 8739 310 8761 366
rect 8693 296 8761 310
rect 8861 366 8929 380
rect 8861 310 8883 366
rect 8915 310 8929 366
rect 8861 296 8929 310
rect 8971 366 9039 380
rect 8971 310 8985 366
rect 9017 310 9039 366
rect 8971 296 9039 310
rect 9139 366 9207 380
rect 9139 310 9161 366
rect 9193 310 9207 366
rect 9139 296 9207 310
rect 9249 366 9317 380
rect 9249 310 9263 366
rect 9295 310 9317 366
rect 9249 296 9317 310
rect 9417 366 9485 380
rect 9417 310 9439 366
rect 9471 310 9485 366
rect 9417 296 9485 310
rect 3825 212 3893 226
<< pdiff >>
rect 288 1102 356 1116
rect 288 850 302 1102
rect 334 850 356 1102
rect 288 836 356 850
rect 976 1102 1044 1116
rect 976 850 998 1102
rect 1030 850 1044 1102
rect 976 836 1044 850
rect 8652 1102 8720 1116
rect 8652 850 8666 1102
rect 8698 850 8720 1102
rect 8652 836 8720 850
rect 9340 1102 9408 1116
rect 9340 850 9362 1102
rect 9394 850 9408 1102
rect 9340 836 9408 850
<< ndiffc >>
rect 5851 1014 5883 1098
rect 6047 1014 6079 1098
rect 6149 1014 6181 1098
rect 6345 1014 6377 1098
rect 6447 1014 6479 1098
rect 6643 1014 6675 1098
rect 6763 1014 6795 1098
rect 6959 1014 6991 1098
rect 7061 1014 7093 1098
rect 7257 1014 7289 1098
rect 7359 1014 7391 1098
rect 7555 1014 7587 1098
rect 171 226 203 424
rect 3847 226 3879 424
rect 3967 310 3999 366
rect 4143 310 4175 366
rect 4245 310 4277 366
rect 4421 310 4453 366
rect 4523 310 4555 366
rect 4699 310 4731 366
rect 4819 310 4851 354
rect 5035 310 5067 354
rect 5137 310 5169 354
rect 5353 310 5385 354
rect 5455 310 5487 354
rect 5671 310 5703 354
rect 5791 310 5823 354
rect 6007 310 6039 354
rect 6109 310 6141 354
rect 6325 310 6357 354
rect 6427 310 6459 354
rect 6643 310 6675 354
rect 6763 310 6795 354
rect 6979 310 7011 354
rect 7081 310 7113 354
rect 7297 310 7329 354
rect 7399 310 7431 354
rect 7615 310 7647 354
rect 7735 310 7767 354
rect 7951 310 7983 354
rect 8053 310 8085 354
rect 8269 310 8301 354
rect 8371 310 8403 354
rect 8587 310 8619 354
rect 8707 310 8739 366
rect 8883 310 8915 366
rect 8985 310 9017 366
rect 9161 310 9193 366
rect 9263 310 9295 366
rect 9439 310 9471 366
<< pdiffc >>
rect 302 850 334 1102
rect 998 850 1030 1102
rect 8666 850 8698 1102
rect 9362 850 9394 1102
<< nsubdiff >>
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1184 288 1198
rect 9408 1260 9468 1274
rect 9408 1198 9422 1260
rect 9454 1198 9468 1260
rect 9408 1184 9468 1198
<< ptapdiff >>
rect 0 1528 9696 1542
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
rect 7744 1496 7808 1528
rect 7840 1496 7904 1528
rect 7936 1496 8000 1528
rect 8032 1496 8096 1528
rect 8128 1496 8192 1528
rect 8224 1496 8288 1528
rect 8320 1496 8384 1528
rect 8416 1496 8480 1528
rect 8512 1496 8576 1528
rect 8608 1496 8672 1528
rect 8704 1496 8768 1528
rect 8800 1496 8864 1528
rect 8896 1496 8960 1528
rect 8992 1496 9056 1528
rect 9088 1496 9152 1528
rect 9184 1496 9248 1528
rect 9280 1496 9344 1528
rect 9376 1496 9440 1528
rect 9472 1496 9536 1528
rect 9568 1496 9632 1528
rect 9664 1496 9696 1528
rect 0 1482 9696 1496
rect 5717 1254 7721 1268
rect 5717 858 5731 1254
rect 5763 1208 7675 1222
rect 5763 904 5777 1208
rect 7661 904 7675 1208
rect 5763 890 7675 904
rect 7707 858 7721 1254
rect 5717 844 7721 858
rect 37 652 9605 666
rect 37 52 51 652
rect 83 606 9559 620
rect 83 52 97 606
rect 37 30 97 52
rect 9545 52 9559 606
rect 9591 52 9605 652
rect 9545 30 9605 52
rect 0 16 9696 30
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
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9696 16
rect 0 -30 9696 -16
<< nsubdiffcont >>
rect 242 1198 274 1260
rect 9422 1198 9454 1260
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
rect 7808 1496 7840 1528
rect 7904 1496 7936 1528
rect 8000 1496 8032 1528
rect 8096 1496 8128 1528
rect 8192 1496 8224 1528
rect 8288 1496 8320 1528
rect 8384 1496 8416 1528
rect 8480 1496 8512 1528
rect 8576 1496 8608 1528
rect 8672 1496 8704 1528
rect 8768 1496 8800 1528
rect 8864 1496 8896 1528
rect 8960 1496 8992 1528
rect 9056 1496 9088 1528
rect 9152 1496 9184 1528
rect 9248 1496 9280 1528
rect 9344 1496 9376 1528
rect 9440 1496 9472 1528
rect 9536 1496 9568 1528
rect 9632 1496 9664 1528
rect 5731 1222 7707 1254
rect 5731 890 5763 1222
rect 7675 890 7707 1222
rect 5731 858 7707 890
rect 51 620 9591 652
rect 51 52 83 620
rect 9559 52 9591 620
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
rect 7808 -16 7840 16
rect 7904 -16 7936 16
rect 8000 -16 8032 16
rect 8096 -16 8128 16
rect 8192 -16 8224 16
rect 8288 -16 8320 16
rect 8384 -16 8416 16
rect 8480 -16 8512 16
rect 8576 -16 8608 16
rect 8672 -16 8704 16
rect 8768 -16 8800 16
rect 8864 -16 8896 16
rect 8960 -16 8992 16
rect 9056 -16 9088 16
rect 9152 -16 9184 16
rect 9248 -16 9280 16
rect 9344 -16 9376 16
rect 9440 -16 9472 16
rect 9536 -16 9568 16
rect 9632 -16 9664 16
<< poly >>
rect 356 1176 976 1190
rect 356 1144 370 1176
rect 962 1144 976 1176
rect 356 1116 976 1144
rect 5905 1112 6025 1148
rect 6203 1112 6323 1148
rect 6501 1112 6621 1148
rect 6817 1112 6937 1148
rect 7115 1112 7235 1148
rect 7413 1112 7533 1148
rect 5905 972 6025 1000
rect 5905 940 5919 972
rect 6011 940 6025 972
rect 5905 926 6025 940
rect 6203 972 6323 1000
rect 6203 940 6217 972
rect 6309 940 6323 972
rect 6203 926 6323 940
rect 6501 972 6621 1000
rect 6501 940 6515 972
rect 6607 940 6621 972
rect 6501 926 6621 940
rect 6817 972 6937 1000
rect 6817 940 6831 972
rect 6923 940 6937 972
rect 6817 926 6937 940
rect 7115 972 7235 1000
rect 7115 940 7129 972
rect 7221 940 7235 972
rect 7115 926 7235 940
rect 7413 972 7533 1000
rect 7413 940 7427 972
rect 7519 940 7533 972
rect 7413 926 7533 940
rect 8720 1176 9340 1190
rect 8720 1144 8734 1176
rect 9326 1144 9340 1176
rect 8720 1116 9340 1144
rect 356 800 976 836
rect 8720 800 9340 836
rect 225 438 3825 474
rect 4021 380 4121 416
rect 4299 380 4399 416
rect 4577 380 4677 416
rect 4873 368 5013 404
rect 5191 368 5331 404
rect 5509 368 5649 404
rect 5845 368 5985 404
rect 6163 368 6303 404
rect 6481 368 6621 404
rect 6817 368 6957 404
rect 7135 368 7275 404
rect 7453 368 7593 404
rect 7789 368 7929 404
rect 8107 368 8247 404
rect 8425 368 8565 404
rect 8761 380 8861 416
rect 9039 380 9139 416
rect 9317 380 9417 416
rect 4021 268 4121 296
rect 4021 236 4035 268
rect 4107 236 4121 268
rect 4021 222 4121 236
rect 4299 268 4399 296
rect 4299 236 4313 268
rect 4385 236 4399 268
rect 4299 222 4399 236
rect 4577 268 4677 296
rect 4577 236 4591 268
rect 4663 236 4677 268
rect 4577 222 4677 236
rect 4873 268 5013 296
rect 4873 236 4887 268
rect 4999 236 5013 268
rect 4873 222 5013 236
rect 5191 268 5331 296
rect 5191 236 5205 268
rect 5317 236 5331 268
rect 5191 222 5331 236
rect 5509 268 5649 296
rect 5509 236 5523 268
rect 5635 236 5649 268
rect 5509 222 5649 236
rect 5845 268 5985 296
rect 5845 236 5859 268
rect 5971 236 5985 268
rect 5845 222 5985 236
rect 6163 268 6303 296
rect 6163 236 6177 268
rect 6289 236 6303 268
rect 6163 222 6303 236
rect 6481 268 6621 296
rect 6481 236 6495 268
rect 6607 236 6621 268
rect 6481 222 6621 236
rect 6817 268 6957 296
rect 6817 236 6831 268
rect 6943 236 6957 268
rect 6817 222 6957 236
rect 7135 268 7275 296
rect 7135 236 7149 268
rect 7261 236 7275 268
rect 7135 222 7275 236
rect 7453 268 7593 296
rect 7453 236 7467 268
rect 7579 236 7593 268
rect 7453 222 7593 236
rect 7789 268 7929 296
rect 7789 236 7803 268
rect 7915 236 7929 268
rect 7789 222 7929 236
rect 8107 268 8247 296
rect 8107 236 8121 268
rect 8233 236 8247 268
rect 8107 222 8247 236
rect 8425 268 8565 296
rect 8425 236 8439 268
rect 8551 236 8565 268
rect 8425 222 8565 236
rect 8761 268 8861 296
rect 8761 236 8775 268
rect 8847 236 8861 268
rect 8761 222 8861 236
rect 9039 268 9139 296
rect 9039 236 9053 268
rect 9125 236 9139 268
rect 9039 222 9139 236
rect 9317 268 9417 296
rect 9317 236 9331 268
rect 9403 236 9417 268
rect 9317 222 9417 236
rect 225 184 3825 212
rect 225 152 239 184
rect 3811 152 3825 184
rect 225 138 3825 152
<< polycont >>
rect 370 1144 962 1176
rect 5919 940 6011 972
rect 6217 940 6309 972
rect 6515 940 6607 972
rect 6831 940 6923 972
rect 7129 940 7221 972
rect 7427 940 7519 972
rect 8734 1144 9326 1176
rect 4035 236 4107 268
rect 4313 236 4385 268
rect 4591 236 4663 268
rect 4887 236 4999 268
rect 5205 236 5317 268
rect 5523 236 5635 268
rect 5859 236 5971 268
rect 6177 236 6289 268
rect 6495 236 6607 268
rect 6831 236 6943 268
rect 7149 236 7261 268
rect 7467 236 7579 268
rect 7803 236 7915 268
rect 8121 236 8233 268
rect 8439 236 8551 268
rect 8775 236 8847 268
rect 9053 236 9125 268
rect 9331 236 9403 268
rect 239 152 3811 184
<< metal1 >>
rect 0 1528 9696 1556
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
rect 7744 1496 7808 1528
rect 7840 1496 7904 1528
rect 7936 1496 8000 1528
rect 8032 1496 8096 1528
rect 8128 1496 8192 1528
rect 8224 1496 8288 1528
rect 8320 1496 8384 1528
rect 8416 1496 8480 1528
rect 8512 1496 8576 1528
rect 8608 1496 8672 1528
rect 8704 1496 8768 1528
rect 8800 1496 8864 1528
rect 8896 1496 8960 1528
rect 8992 1496 9056 1528
rect 9088 1496 9152 1528
rect 9184 1496 9248 1528
rect 9280 1496 9344 1528
rect 9376 1496 9440 1528
rect 9472 1496 9536 1528
rect 9568 1496 9632 1528
rect 9664 1496 9696 1528
rect 0 1468 9696 1496
rect 645 1364 687 1374
rect 645 1344 646 1364
rect 360 1324 646 1344
rect 686 1344 687 1364
rect 9009 1364 9051 1374
rect 9009 1344 9010 1364
rect 686 1324 972 1344
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1102 288 1198
rect 360 1176 972 1324
rect 8724 1324 9010 1344
rect 9050 1344 9051 1364
rect 9050 1324 9336 1344
rect 360 1144 370 1176
rect 962 1144 972 1176
rect 5717 1254 7721 1268
rect 228 996 302 1102
rect 228 956 238 996
rect 278 956 302 996
rect 228 850 302 956
rect 334 850 344 1102
rect 988 850 998 1102
rect 1030 850 1040 1102
rect 988 800 1040 850
rect 5717 858 5731 1254
rect 5763 1208 7675 1222
rect 5763 904 5777 1208
rect 5841 1076 5851 1098
rect 5883 1076 5893 1098
rect 5841 1036 5847 1076
rect 5887 1036 5893 1076
rect 5841 1014 5851 1036
rect 5883 1014 5893 1036
rect 6037 1014 6047 1098
rect 6079 1014 6149 1098
rect 6181 1014 6191 1098
rect 6335 1014 6345 1098
rect 6377 1014 6447 1098
rect 6479 1014 6489 1098
rect 6633 1014 6643 1098
rect 6675 1076 6763 1098
rect 6675 1036 6699 1076
rect 6739 1036 6763 1076
rect 6675 1014 6763 1036
rect 6795 1014 6805 1098
rect 6949 1014 6959 1098
rect 6991 1014 7061 1098
rect 7093 1014 7103 1098
rect 7247 1014 7257 1098
rect 7289 1014 7359 1098
rect 7391 1014 7401 1098
rect 7545 1076 7555 1098
rect 7587 1076 7597 1098
rect 7545 1036 7551 1076
rect 7591 1036 7597 1076
rect 7545 1014 7555 1036
rect 7587 1014 7597 1036
rect 5909 940 5919 972
rect 6011 940 6217 972
rect 6309 940 6515 972
rect 6607 940 6617 972
rect 6821 940 6831 972
rect 6923 940 7129 972
rect 7221 940 7427 972
rect 7519 940 7529 972
rect 7661 904 7675 1208
rect 5763 890 7675 904
rect 7707 858 7721 1254
rect 8724 1176 9336 1324
rect 8724 1144 8734 1176
rect 9326 1144 9336 1176
rect 9408 1260 9468 1274
rect 9408 1198 9422 1260
rect 9454 1198 9468 1260
rect 9408 1102 9468 1198
rect 5717 844 7721 858
rect 8656 850 8666 1102
rect 8698 850 8708 1102
rect 9352 850 9362 1102
rect 9394 996 9468 1102
rect 9394 956 9418 996
rect 9458 956 9468 996
rect 9394 850 9468 956
rect 8656 800 8708 850
rect 0 712 9696 800
rect 37 652 9605 666
rect 37 52 51 652
rect 83 606 9559 620
rect 83 424 97 606
rect 3957 538 9481 570
rect 83 226 171 424
rect 203 226 213 424
rect 3837 226 3847 424
rect 3879 366 3889 424
rect 3957 366 4009 538
rect 4809 470 5833 502
rect 3879 310 3967 366
rect 3999 310 4009 366
rect 4133 310 4143 366
rect 4175 310 4245 366
rect 4277 310 4287 366
rect 4411 310 4421 366
rect 4453 310 4523 366
rect 4555 310 4565 366
rect 4689 310 4699 366
rect 4731 354 4741 366
rect 4809 354 4861 470
rect 5661 363 5713 380
rect 4731 310 4819 354
rect 4851 310 4861 354
rect 5025 310 5035 354
rect 5067 310 5137 354
rect 5169 310 5179 354
rect 5343 310 5353 354
rect 5385 310 5455 354
rect 5487 310 5497 354
rect 5661 323 5667 363
rect 5707 323 5713 363
rect 5661 310 5671 323
rect 5703 310 5713 323
rect 5781 354 5833 470
rect 7605 470 8629 502
rect 6633 363 6805 373
rect 6633 354 6699 363
rect 5781 310 5791 354
rect 5823 310 5833 354
rect 5997 310 6007 354
rect 6039 310 6109 354
rect 6141 310 6151 354
rect 6315 310 6325 354
rect 6357 310 6427 354
rect 6459 310 6469 354
rect 6633 310 6643 354
rect 6675 323 6699 354
rect 6739 354 6805 363
rect 7605 354 7657 470
rect 6739 323 6763 354
rect 6675 310 6763 323
rect 6795 310 6805 354
rect 6969 310 6979 354
rect 7011 310 7081 354
rect 7113 310 7123 354
rect 7287 310 7297 354
rect 7329 310 7399 354
rect 7431 310 7441 354
rect 7605 310 7615 354
rect 7647 310 7657 354
rect 7725 363 7777 380
rect 7725 323 7731 363
rect 7771 323 7777 363
rect 8577 354 8629 470
rect 9429 366 9481 538
rect 8697 354 8707 366
rect 7725 310 7735 323
rect 7767 310 7777 323
rect 7941 310 7951 354
rect 7983 310 8053 354
rect 8085 310 8095 354
rect 8259 310 8269 354
rect 8301 310 8371 354
rect 8403 310 8413 354
rect 8577 310 8587 354
rect 8619 310 8707 354
rect 8739 310 8749 366
rect 8873 310 8883 366
rect 8915 310 8985 366
rect 9017 310 9027 366
rect 9151 310 9161 366
rect 9193 310 9263 366
rect 9295 310 9305 366
rect 9429 310 9439 366
rect 9471 310 9481 366
rect 3879 226 3889 310
rect 6203 272 6263 273
rect 6203 268 6213 272
rect 6253 268 6263 272
rect 8147 272 8207 273
rect 8147 268 8157 272
rect 8197 268 8207 272
rect 4025 236 4035 268
rect 4107 236 4313 268
rect 4385 236 4591 268
rect 4663 236 4673 268
rect 4877 236 4887 268
rect 4999 236 5205 268
rect 5317 236 5523 268
rect 5635 236 5645 268
rect 5849 236 5859 268
rect 5971 236 6177 268
rect 6289 236 6495 268
rect 6607 236 6617 268
rect 6821 236 6831 268
rect 6943 236 7149 268
rect 7261 236 7467 268
rect 7579 236 7589 268
rect 7793 236 7803 268
rect 7915 236 8121 268
rect 8233 236 8439 268
rect 8551 236 8561 268
rect 8765 236 8775 268
rect 8847 236 9053 268
rect 9125 236 9331 268
rect 9403 236 9413 268
rect 83 52 97 226
rect 2004 188 2046 198
rect 2004 184 2005 188
rect 2045 184 2046 188
rect 5245 184 5277 236
rect 6203 232 6213 236
rect 6253 232 6263 236
rect 6203 231 6263 232
rect 7189 184 7221 236
rect 8147 232 8157 236
rect 8197 232 8207 236
rect 8147 231 8207 232
rect 229 152 239 184
rect 3811 152 3821 184
rect 5245 152 7221 184
rect 2004 148 2005 152
rect 2045 148 2046 152
rect 2004 138 2046 148
rect 37 44 97 52
rect 9545 52 9559 606
rect 9591 52 9605 652
rect 9545 44 9605 52
rect 0 16 9696 44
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
rect 7744 -16 7808 16
rect 7840 -16 7904 16
rect 7936 -16 8000 16
rect 8032 -16 8096 16
rect 8128 -16 8192 16
rect 8224 -16 8288 16
rect 8320 -16 8384 16
rect 8416 -16 8480 16
rect 8512 -16 8576 16
rect 8608 -16 8672 16
rect 8704 -16 8768 16
rect 8800 -16 8864 16
rect 8896 -16 8960 16
rect 8992 -16 9056 16
rect 9088 -16 9152 16
rect 9184 -16 9248 16
rect 9280 -16 9344 16
rect 9376 -16 9440 16
rect 9472 -16 9536 16
rect 9568 -16 9632 16
rect 9664 -16 9696 16
rect 0 -44 9696 -16
<< via1 >>
rect 646 1324 686 1364
rect 9010 1324 9050 1364
rect 238 956 278 996
rect 5847 1036 5851 1076
rect 5851 1036 5883 1076
rect 5883 1036 5887 1076
rect 6699 1036 6739 1076
rect 7551 1036 7555 1076
rect 7555 1036 7587 1076
rect 7587 1036 7591 1076
rect 9418 956 9458 996
rect 5667 354 5707 363
rect 5667 323 5671 354
rect 5671 323 5703 354
rect 5703 323 5707 354
rect 6699 323 6739 363
rect 7731 354 7771 363
rect 7731 323 7735 354
rect 7735 323 7767 354
rect 7767 323 7771 354
rect 6213 268 6253 272
rect 8157 268 8197 272
rect 6213 236 6253 268
rect 8157 236 8197 268
rect 2005 184 2045 188
rect 6213 232 6253 236
rect 8157 232 8197 236
rect 2005 152 2045 184
rect 2005 148 2045 152
<< metal2 >>
rect 646 1364 686 1373
rect 9010 1364 9050 1373
rect 0 1324 646 1364
rect 686 1324 9010 1364
rect 9050 1324 9696 1364
rect 646 1315 686 1324
rect 9010 1315 9050 1324
rect 5667 1076 5887 1085
rect 5667 1036 5847 1076
rect 5667 1027 5887 1036
rect 6699 1076 6739 1085
rect 5667 1005 5707 1027
rect 238 996 5707 1005
rect 278 956 5707 996
rect 238 947 5707 956
rect 5667 363 5707 947
rect 5667 314 5707 323
rect 6699 363 6739 1036
rect 7551 1076 7771 1085
rect 7591 1036 7771 1076
rect 7551 1027 7771 1036
rect 6699 314 6739 323
rect 7731 1005 7771 1027
rect 7731 996 9458 1005
rect 7731 956 9418 996
rect 7731 947 9458 956
rect 7731 363 7771 947
rect 7731 314 7771 323
rect 6204 232 6213 272
rect 6253 232 8157 272
rect 8197 232 8206 272
rect 2005 188 2045 197
rect 0 148 2005 188
rect 2045 148 9696 188
rect 2005 139 2045 148
<< labels >>
flabel metal1 4289 236 4409 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 9029 236 9149 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 5201 236 5321 268 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 6173 236 6253 268 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 6203 940 6323 972 0 FreeSans 160 0 0 0 C
port 5 nsew signal input
flabel metal1 7115 940 7235 972 0 FreeSans 160 0 0 0 C_N
port 6 nsew signal input
flabel metal1 7725 310 7735 354 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 5661 310 5671 354 0 FreeSans 160 0 0 0 Y_N
port 8 nsew signal output
flabel metal2 0 148 9696 188 0 FreeSans 160 0 0 0 VBN
port 9 nsew analog bidirectional
flabel metal2 0 1324 9696 1364 0 FreeSans 160 0 0 0 VBP
port 10 nsew analog bidirectional
flabel metal1 0 712 9696 800 0 FreeSans 160 0 0 0 VDD
port 11 nsew power bidirectional
flabel metal1 0 -44 9696 44 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
flabel metal1 0 1468 9696 1556 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 9696 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
