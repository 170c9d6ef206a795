magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 1108 1322
rect 8684 774 9612 1322
<< nmos >>
rect 5929 1000 6059 1086
rect 6237 1000 6367 1086
rect 6545 1000 6675 1086
rect 6871 1000 7001 1086
rect 7179 1000 7309 1086
rect 7487 1000 7617 1086
rect 225 212 3825 440
rect 4021 296 4119 364
rect 4297 296 4395 364
rect 4573 296 4671 364
rect 4873 311 5011 341
rect 5201 311 5339 341
rect 5529 311 5667 341
rect 5875 311 6013 341
rect 6203 311 6341 341
rect 6531 311 6669 341
rect 6877 311 7015 341
rect 7205 311 7343 341
rect 7533 311 7671 341
rect 7879 311 8017 341
rect 8207 311 8345 341
rect 8535 311 8673 341
rect 8875 296 8973 364
rect 9151 296 9249 364
rect 9427 296 9525 364
<< pmos >>
rect 356 836 978 1116
rect 8814 836 9436 1116
<< ndiff >>
rect 5861 1072 5929 1086
rect 5861 1014 5875 1072
rect 5907 1014 5929 1072
rect 5861 1000 5929 1014
rect 6059 1072 6127 1086
rect 6059 1014 6081 1072
rect 6113 1014 6127 1072
rect 6059 1000 6127 1014
rect 6169 1072 6237 1086
rect 6169 1014 6183 1072
rect 6215 1014 6237 1072
rect 6169 1000 6237 1014
rect 6367 1072 6435 1086
rect 6367 1014 6389 1072
rect 6421 1014 6435 1072
rect 6367 1000 6435 1014
rect 6477 1072 6545 1086
rect 6477 1014 6491 1072
rect 6523 1014 6545 1072
rect 6477 1000 6545 1014
rect 6675 1072 6743 1086
rect 6675 1014 6697 1072
rect 6729 1014 6743 1072
rect 6675 1000 6743 1014
rect 6803 1072 6871 1086
rect 6803 1014 6817 1072
rect 6849 1014 6871 1072
rect 6803 1000 6871 1014
rect 7001 1072 7069 1086
rect 7001 1014 7023 1072
rect 7055 1014 7069 1072
rect 7001 1000 7069 1014
rect 7111 1072 7179 1086
rect 7111 1014 7125 1072
rect 7157 1014 7179 1072
rect 7111 1000 7179 1014
rect 7309 1072 7377 1086
rect 7309 1014 7331 1072
rect 7363 1014 7377 1072
rect 7309 1000 7377 1014
rect 7419 1072 7487 1086
rect 7419 1014 7433 1072
rect 7465 1014 7487 1072
rect 7419 1000 7487 1014
rect 7617 1072 7685 1086
rect 7617 1014 7639 1072
rect 7671 1014 7685 1072
rect 7617 1000 7685 1014
rect 157 426 225 440
rect 157 226 171 426
rect 203 226 225 426
rect 157 212 225 226
rect 3825 426 3893 440
rect 3825 226 3847 426
rect 3879 226 3893 426
rect 3953 350 4021 364
rect 3953 310 3967 350
rect 3999 310 4021 350
rect 3953 296 4021 310
rect 4119 350 4187 364
rect 4119 310 4141 350
rect 4173 310 4187 350
rect 4119 296 4187 310
rect 4229 350 4297 364
rect 4229 310 4243 350
rect 4275 310 4297 350
rect 4229 296 4297 310
rect 4395 350 4463 364
rect 4395 310 4417 350
rect 4449 310 4463 350
rect 4395 296 4463 310
rect 4505 350 4573 364
rect 4505 310 4519 350
rect 4551 310 4573 350
rect 4505 296 4573 310
rect 4671 350 4739 364
rect 4671 310 4693 350
rect 4725 310 4739 350
rect 4671 296 4739 310
rect 4799 342 4859 356
rect 4799 310 4813 342
rect 4845 341 4859 342
rect 5025 342 5085 356
rect 5025 341 5039 342
rect 4845 311 4873 341
rect 5011 311 5039 341
rect 4845 310 4859 311
rect 4799 296 4859 310
rect 3825 212 3893 226
rect 5025 310 5039 311
rect 5071 310 5085 342
rect 5025 296 5085 310
rect 5127 342 5187 356
rect 5127 310 5141 342
rect 5173 341 5187 342
rect 5353 342 5413 356
rect 5353 341 5367 342
rect 5173 311 5201 341
rect 5339 311 5367 341
rect 5173 310 5187 311
rect 5127 296 5187 310
rect 5353 310 5367 311
rect 5399 310 5413 342
rect 5353 296 5413 310
rect 5455 342 5515 356
rect 5455 310 5469 342
rect 5501 341 5515 342
rect 5681 342 5741 356
rect 5681 341 5695 342
rect 5501 311 5529 341
rect 5667 311 5695 341
rect 5501 310 5515 311
rect 5455 296 5515 310
rect 5681 310 5695 311
rect 5727 310 5741 342
rect 5681 296 5741 310
rect 5801 342 5861 356
rect 5801 310 5815 342
rect 5847 341 5861 342
rect 6027 342 6087 356
rect 6027 341 6041 342
rect 5847 311 5875 341
rect 6013 311 6041 341
rect 5847 310 5861 311
rect 5801 296 5861 310
rect 6027 310 6041 311
rect 6073 310 6087 342
rect 6027 296 6087 310
rect 6129 342 6189 356
rect 6129 310 6143 342
rect 6175 341 6189 342
rect 6355 342 6415 356
rect 6355 341 6369 342
rect 6175 311 6203 341
rect 6341 311 6369 341
rect 6175 310 6189 311
rect 6129 296 6189 310
rect 6355 310 6369 311
rect 6401 310 6415 342
rect 6355 296 6415 310
rect 6457 342 6517 356
rect 6457 310 6471 342
rect 6503 341 6517 342
rect 6683 342 6743 356
rect 6683 341 6697 342
rect 6503 311 6531 341
rect 6669 311 6697 341
rect 6503 310 6517 311
rect 6457 296 6517 310
rect 6683 310 6697 311
rect 6729 310 6743 342
rect 6683 296 6743 310
rect 6803 342 6863 356
rect 6803 310 6817 342
rect 6849 341 6863 342
rect 7029 342 7089 356
rect 7029 341 7043 342
rect 6849 311 6877 341
rect 7015 311 7043 341
rect 6849 310 6863 311
rect 6803 296 6863 310
rect 7029 310 7043 311
rect 7075 310 7089 342
rect 7029 296 7089 310
rect 7131 342 7191 356
rect 7131 310 7145 342
rect 7177 341 7191 342
rect 7357 342 7417 356
rect 7357 341 7371 342
rect 7177 311 7205 341
rect 7343 311 7371 341
rect 7177 310 7191 311
rect 7131 296 7191 310
rect 7357 310 7371 311
rect 7403 310 7417 342
rect 7357 296 7417 310
rect 7459 342 7519 356
rect 7459 310 7473 342
rect 7505 341 7519 342
rect 7685 342 7745 356
rect 7685 341 7699 342
rect 7505 311 7533 341
rect 7671 311 7699 341
rect 7505 310 7519 311
rect 7459 296 7519 310
rect 7685 310 7699 311
rect 7731 310 7745 342
rect 7685 296 7745 310
rect 7805 342 7865 356
rect 7805 310 7819 342
rect 7851 341 7865 342
rect 8031 342 8091 356
rect 8031 341 8045 342
rect 7851 311 7879 341
rect 8017 311 8045 341
rect 7851 310 7865 311
rect 7805 296 7865 310
rect 8031 310 8045 311
rect 8077 310 8091 342
rect 8031 296 8091 310
rect 8133 342 8193 356
rect 8133 310 8147 342
rect 8179 341 8193 342
rect 8359 342 8419 356
rect 8359 341 8373 342
rect 8179 311 8207 341
rect 8345 311 8373 341
rect 8179 310 8193 311
rect 8133 296 8193 310
rect 8359 310 8373 311
rect 8405 310 8419 342
rect 8359 296 8419 310
rect 8461 342 8521 356
rect 8461 310 8475 342
rect 8507 341 8521 342
rect 8687 342 8747 356
rect 8687 341 8701 342
rect 8507 311 8535 341
rect 8673 311 8701 341
rect 8507 310 8521 311
rect 8461 296 8521 310
rect 8687 310 8701 311
rect 8733 310 8747 342
rect 8687 296 8747 310
rect 8807 350 8875 364
rect 8807 310 8821 350
rect 8853 310 8875 350
rect 8807 296 8875 310
rect 8973 350 9041 364
rect 8973 310 8995 350
rect 9027 310 9041 350
rect 8973 296 9041 310
rect 9083 350 9151 364
rect 9083 310 9097 350
rect 9129 310 9151 350
rect 9083 296 9151 310
rect 9249 350 9317 364
rect 9249 310 9271 350
rect 9303 310 9317 350
rect 9249 296 9317 310
rect 9359 350 9427 364
rect 9359 310 9373 350
rect 9405 310 9427 350
rect 9359 296 9427 310
rect 9525 350 9593 364
rect 9525 310 9547 350
rect 9579 310 9593 350
rect 9525 296 9593 310
<< pdiff >>
rect 288 1102 356 1116
rect 288 850 302 1102
rect 334 850 356 1102
rect 288 836 356 850
rect 978 1102 1046 1116
rect 978 850 1000 1102
rect 1032 850 1046 1102
rect 978 836 1046 850
rect 8746 1102 8814 1116
rect 8746 850 8760 1102
rect 8792 850 8814 1102
rect 8746 836 8814 850
rect 9436 1102 9504 1116
rect 9436 850 9458 1102
rect 9490 850 9504 1102
rect 9436 836 9504 850
<< ndiffc >>
rect 5875 1014 5907 1072
rect 6081 1014 6113 1072
rect 6183 1014 6215 1072
rect 6389 1014 6421 1072
rect 6491 1014 6523 1072
rect 6697 1014 6729 1072
rect 6817 1014 6849 1072
rect 7023 1014 7055 1072
rect 7125 1014 7157 1072
rect 7331 1014 7363 1072
rect 7433 1014 7465 1072
rect 7639 1014 7671 1072
rect 171 226 203 426
rect 3847 226 3879 426
rect 3967 310 3999 350
rect 4141 310 4173 350
rect 4243 310 4275 350
rect 4417 310 4449 350
rect 4519 310 4551 350
rect 4693 310 4725 350
rect 4813 310 4845 342
rect 5039 310 5071 342
rect 5141 310 5173 342
rect 5367 310 5399 342
rect 5469 310 5501 342
rect 5695 310 5727 342
rect 5815 310 5847 342
rect 6041 310 6073 342
rect 6143 310 6175 342
rect 6369 310 6401 342
rect 6471 310 6503 342
rect 6697 310 6729 342
rect 6817 310 6849 342
rect 7043 310 7075 342
rect 7145 310 7177 342
rect 7371 310 7403 342
rect 7473 310 7505 342
rect 7699 310 7731 342
rect 7819 310 7851 342
rect 8045 310 8077 342
rect 8147 310 8179 342
rect 8373 310 8405 342
rect 8475 310 8507 342
rect 8701 310 8733 342
rect 8821 310 8853 350
rect 8995 310 9027 350
rect 9097 310 9129 350
rect 9271 310 9303 350
rect 9373 310 9405 350
rect 9547 310 9579 350
<< pdiffc >>
rect 302 850 334 1102
rect 1000 850 1032 1102
rect 8760 850 8792 1102
rect 9458 850 9490 1102
<< nsubdiff >>
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 9504 1260 9564 1274
rect 228 1184 288 1198
rect 9504 1198 9518 1260
rect 9550 1198 9564 1260
rect 9504 1184 9564 1198
<< ptapdiff >>
rect 0 1528 9792 1542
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
rect 9664 1496 9728 1528
rect 9760 1496 9792 1528
rect 0 1482 9792 1496
rect 5741 1228 7805 1242
rect 5741 858 5755 1228
rect 5787 1182 7759 1196
rect 5787 904 5801 1182
rect 7745 904 7759 1182
rect 5787 890 7759 904
rect 7791 858 7805 1228
rect 5741 844 7805 858
rect 37 654 9713 668
rect 37 52 51 654
rect 83 608 9667 622
rect 83 52 97 608
rect 37 30 97 52
rect 9653 52 9667 608
rect 9699 52 9713 654
rect 9653 30 9713 52
rect 0 16 9792 30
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
rect 9664 -16 9728 16
rect 9760 -16 9792 16
rect 0 -30 9792 -16
<< nsubdiffcont >>
rect 242 1198 274 1260
rect 9518 1198 9550 1260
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
rect 9728 1496 9760 1528
rect 5755 1196 7791 1228
rect 5755 890 5787 1196
rect 7759 890 7791 1196
rect 5755 858 7791 890
rect 51 622 9699 654
rect 51 52 83 622
rect 9667 52 9699 622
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
rect 9728 -16 9760 16
<< poly >>
rect 356 1176 978 1190
rect 356 1144 370 1176
rect 964 1144 978 1176
rect 356 1116 978 1144
rect 5929 1086 6059 1122
rect 6237 1086 6367 1122
rect 6545 1086 6675 1122
rect 6871 1086 7001 1122
rect 7179 1086 7309 1122
rect 7487 1086 7617 1122
rect 5929 972 6059 1000
rect 5929 940 5943 972
rect 6045 940 6059 972
rect 5929 926 6059 940
rect 6237 972 6367 1000
rect 6237 940 6251 972
rect 6353 940 6367 972
rect 6237 926 6367 940
rect 6545 972 6675 1000
rect 6545 940 6559 972
rect 6661 940 6675 972
rect 6545 926 6675 940
rect 6871 972 7001 1000
rect 6871 940 6885 972
rect 6987 940 7001 972
rect 6871 926 7001 940
rect 7179 972 7309 1000
rect 7179 940 7193 972
rect 7295 940 7309 972
rect 7179 926 7309 940
rect 7487 972 7617 1000
rect 7487 940 7501 972
rect 7603 940 7617 972
rect 7487 926 7617 940
rect 8814 1176 9436 1190
rect 8814 1144 8828 1176
rect 9422 1144 9436 1176
rect 8814 1116 9436 1144
rect 356 800 978 836
rect 8814 800 9436 836
rect 225 440 3825 476
rect 4021 364 4119 400
rect 4297 364 4395 400
rect 4573 364 4671 400
rect 4873 341 5011 377
rect 4021 268 4119 296
rect 4021 236 4035 268
rect 4105 236 4119 268
rect 4021 222 4119 236
rect 4297 268 4395 296
rect 4297 236 4311 268
rect 4381 236 4395 268
rect 4297 222 4395 236
rect 4573 268 4671 296
rect 4573 236 4587 268
rect 4657 236 4671 268
rect 4573 222 4671 236
rect 4873 268 5011 311
rect 5201 341 5339 377
rect 4873 236 4887 268
rect 4997 236 5011 268
rect 4873 222 5011 236
rect 5201 268 5339 311
rect 5529 341 5667 377
rect 5201 236 5215 268
rect 5325 236 5339 268
rect 5201 222 5339 236
rect 5529 268 5667 311
rect 5875 341 6013 377
rect 5529 236 5543 268
rect 5653 236 5667 268
rect 5529 222 5667 236
rect 5875 268 6013 311
rect 6203 341 6341 377
rect 5875 236 5889 268
rect 5999 236 6013 268
rect 5875 222 6013 236
rect 6203 268 6341 311
rect 6531 341 6669 377
rect 6203 236 6217 268
rect 6327 236 6341 268
rect 6203 222 6341 236
rect 6531 268 6669 311
rect 6877 341 7015 377
rect 6531 236 6545 268
rect 6655 236 6669 268
rect 6531 222 6669 236
rect 6877 268 7015 311
rect 7205 341 7343 377
rect 6877 236 6891 268
rect 7001 236 7015 268
rect 6877 222 7015 236
rect 7205 268 7343 311
rect 7533 341 7671 377
rect 7205 236 7219 268
rect 7329 236 7343 268
rect 7205 222 7343 236
rect 7533 268 7671 311
rect 7879 341 8017 377
rect 7533 236 7547 268
rect 7657 236 7671 268
rect 7533 222 7671 236
rect 7879 268 8017 311
rect 8207 341 8345 377
rect 7879 236 7893 268
rect 8003 236 8017 268
rect 7879 222 8017 236
rect 8207 268 8345 311
rect 8535 341 8673 377
rect 8875 364 8973 400
rect 9151 364 9249 400
rect 9427 364 9525 400
rect 8207 236 8221 268
rect 8331 236 8345 268
rect 8207 222 8345 236
rect 8535 268 8673 311
rect 8535 236 8549 268
rect 8659 236 8673 268
rect 8535 222 8673 236
rect 8875 268 8973 296
rect 8875 236 8889 268
rect 8959 236 8973 268
rect 8875 222 8973 236
rect 9151 268 9249 296
rect 9151 236 9165 268
rect 9235 236 9249 268
rect 9151 222 9249 236
rect 9427 268 9525 296
rect 9427 236 9441 268
rect 9511 236 9525 268
rect 9427 222 9525 236
rect 225 184 3825 212
rect 225 152 239 184
rect 3811 152 3825 184
rect 225 138 3825 152
<< polycont >>
rect 370 1144 964 1176
rect 5943 940 6045 972
rect 6251 940 6353 972
rect 6559 940 6661 972
rect 6885 940 6987 972
rect 7193 940 7295 972
rect 7501 940 7603 972
rect 8828 1144 9422 1176
rect 4035 236 4105 268
rect 4311 236 4381 268
rect 4587 236 4657 268
rect 4887 236 4997 268
rect 5215 236 5325 268
rect 5543 236 5653 268
rect 5889 236 5999 268
rect 6217 236 6327 268
rect 6545 236 6655 268
rect 6891 236 7001 268
rect 7219 236 7329 268
rect 7547 236 7657 268
rect 7893 236 8003 268
rect 8221 236 8331 268
rect 8549 236 8659 268
rect 8889 236 8959 268
rect 9165 236 9235 268
rect 9441 236 9511 268
rect 239 152 3811 184
<< metal1 >>
rect 0 1528 9792 1556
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
rect 9664 1496 9728 1528
rect 9760 1496 9792 1528
rect 0 1468 9792 1496
rect 646 1364 688 1374
rect 646 1344 647 1364
rect 360 1324 647 1344
rect 687 1344 688 1364
rect 9104 1364 9146 1374
rect 9104 1344 9105 1364
rect 687 1324 974 1344
rect 228 1260 288 1274
rect 228 1198 242 1260
rect 274 1198 288 1260
rect 228 1102 288 1198
rect 360 1176 974 1324
rect 8818 1324 9105 1344
rect 9145 1344 9146 1364
rect 9145 1324 9432 1344
rect 360 1144 370 1176
rect 964 1144 974 1176
rect 5741 1228 7805 1242
rect 228 996 302 1102
rect 228 956 238 996
rect 278 956 302 996
rect 228 850 302 956
rect 334 850 344 1102
rect 990 850 1000 1102
rect 1032 850 1042 1102
rect 990 800 1042 850
rect 5741 858 5755 1228
rect 5787 1182 7759 1196
rect 5787 904 5801 1182
rect 5865 1072 5917 1084
rect 6687 1072 6859 1077
rect 7629 1072 7681 1084
rect 5865 1067 5875 1072
rect 5907 1067 5917 1072
rect 5865 1027 5871 1067
rect 5911 1027 5917 1067
rect 5865 1014 5875 1027
rect 5907 1014 5917 1027
rect 6071 1014 6081 1072
rect 6113 1014 6183 1072
rect 6215 1014 6225 1072
rect 6379 1014 6389 1072
rect 6421 1014 6491 1072
rect 6523 1014 6533 1072
rect 6687 1014 6697 1072
rect 6729 1067 6817 1072
rect 6729 1027 6753 1067
rect 6793 1027 6817 1067
rect 6729 1014 6817 1027
rect 6849 1014 6859 1072
rect 7013 1014 7023 1072
rect 7055 1014 7125 1072
rect 7157 1014 7167 1072
rect 7321 1014 7331 1072
rect 7363 1014 7433 1072
rect 7465 1014 7475 1072
rect 7629 1067 7639 1072
rect 7671 1067 7681 1072
rect 7629 1027 7635 1067
rect 7675 1027 7681 1067
rect 7629 1014 7639 1027
rect 7671 1014 7681 1027
rect 5933 940 5943 972
rect 6045 940 6251 972
rect 6353 940 6559 972
rect 6661 940 6671 972
rect 6875 940 6885 972
rect 6987 940 7193 972
rect 7295 940 7501 972
rect 7603 940 7613 972
rect 7745 904 7759 1182
rect 5787 890 7759 904
rect 7791 858 7805 1228
rect 8818 1176 9432 1324
rect 8818 1144 8828 1176
rect 9422 1144 9432 1176
rect 9504 1260 9564 1274
rect 9504 1198 9518 1260
rect 9550 1198 9564 1260
rect 9504 1102 9564 1198
rect 5741 844 7805 858
rect 8750 850 8760 1102
rect 8792 850 8802 1102
rect 9448 850 9458 1102
rect 9490 996 9564 1102
rect 9490 956 9514 996
rect 9554 956 9564 996
rect 9490 850 9564 956
rect 8750 800 8802 850
rect 0 712 9792 800
rect 37 654 9713 668
rect 37 52 51 654
rect 83 608 9667 622
rect 83 426 97 608
rect 3957 540 9589 572
rect 83 226 171 426
rect 203 226 213 426
rect 3837 226 3847 426
rect 3879 350 3889 426
rect 3957 350 4009 540
rect 4803 472 5857 504
rect 3879 310 3967 350
rect 3999 310 4009 350
rect 4131 310 4141 350
rect 4173 310 4243 350
rect 4275 310 4285 350
rect 4407 310 4417 350
rect 4449 310 4519 350
rect 4551 310 4561 350
rect 4683 310 4693 350
rect 4725 342 4735 350
rect 4803 342 4855 472
rect 5685 363 5737 380
rect 4725 310 4813 342
rect 4845 310 4855 342
rect 5029 310 5039 342
rect 5071 310 5141 342
rect 5173 310 5183 342
rect 5357 310 5367 342
rect 5399 310 5469 342
rect 5501 310 5511 342
rect 5685 323 5691 363
rect 5731 323 5737 363
rect 5685 310 5695 323
rect 5727 310 5737 323
rect 5805 342 5857 472
rect 7689 472 8743 504
rect 6687 363 6859 373
rect 6687 342 6753 363
rect 5805 310 5815 342
rect 5847 310 5857 342
rect 6031 310 6041 342
rect 6073 310 6143 342
rect 6175 310 6185 342
rect 6359 310 6369 342
rect 6401 310 6471 342
rect 6503 310 6513 342
rect 6687 310 6697 342
rect 6729 323 6753 342
rect 6793 342 6859 363
rect 7689 342 7741 472
rect 6793 323 6817 342
rect 6729 310 6817 323
rect 6849 310 6859 342
rect 7033 310 7043 342
rect 7075 310 7145 342
rect 7177 310 7187 342
rect 7361 310 7371 342
rect 7403 310 7473 342
rect 7505 310 7515 342
rect 7689 310 7699 342
rect 7731 310 7741 342
rect 7809 363 7861 380
rect 7809 323 7815 363
rect 7855 323 7861 363
rect 8691 342 8743 472
rect 9537 350 9589 540
rect 8811 342 8821 350
rect 7809 310 7819 323
rect 7851 310 7861 323
rect 8035 310 8045 342
rect 8077 310 8147 342
rect 8179 310 8189 342
rect 8363 310 8373 342
rect 8405 310 8475 342
rect 8507 310 8517 342
rect 8691 310 8701 342
rect 8733 310 8821 342
rect 8853 310 8863 350
rect 8985 310 8995 350
rect 9027 310 9097 350
rect 9129 310 9139 350
rect 9261 310 9271 350
rect 9303 310 9373 350
rect 9405 310 9415 350
rect 9537 310 9547 350
rect 9579 310 9589 350
rect 3879 226 3889 310
rect 6242 272 6302 273
rect 6242 268 6252 272
rect 6292 268 6302 272
rect 8246 272 8306 273
rect 8246 268 8256 272
rect 8296 268 8306 272
rect 4025 236 4035 268
rect 4105 236 4311 268
rect 4381 236 4587 268
rect 4657 236 4667 268
rect 4877 236 4887 268
rect 4997 236 5215 268
rect 5325 236 5543 268
rect 5653 236 5663 268
rect 5879 236 5889 268
rect 5999 236 6217 268
rect 6327 236 6545 268
rect 6655 236 6665 268
rect 6881 236 6891 268
rect 7001 236 7219 268
rect 7329 236 7547 268
rect 7657 236 7667 268
rect 7883 236 7893 268
rect 8003 236 8221 268
rect 8331 236 8549 268
rect 8659 236 8669 268
rect 8879 236 8889 268
rect 8959 236 9165 268
rect 9235 236 9441 268
rect 9511 236 9521 268
rect 83 52 97 226
rect 2004 188 2046 198
rect 2004 184 2005 188
rect 2045 184 2046 188
rect 5254 184 5286 236
rect 6242 232 6252 236
rect 6292 232 6302 236
rect 6242 231 6302 232
rect 7258 184 7290 236
rect 8246 232 8256 236
rect 8296 232 8306 236
rect 8246 231 8306 232
rect 229 152 239 184
rect 3811 152 3821 184
rect 5254 152 7290 184
rect 2004 148 2005 152
rect 2045 148 2046 152
rect 2004 138 2046 148
rect 37 44 97 52
rect 9653 52 9667 608
rect 9699 52 9713 654
rect 9653 44 9713 52
rect 0 16 9792 44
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
rect 9664 -16 9728 16
rect 9760 -16 9792 16
rect 0 -44 9792 -16
<< via1 >>
rect 647 1324 687 1364
rect 9105 1324 9145 1364
rect 238 956 278 996
rect 5871 1027 5875 1067
rect 5875 1027 5907 1067
rect 5907 1027 5911 1067
rect 6753 1027 6793 1067
rect 7635 1027 7639 1067
rect 7639 1027 7671 1067
rect 7671 1027 7675 1067
rect 9514 956 9554 996
rect 5691 342 5731 363
rect 5691 323 5695 342
rect 5695 323 5727 342
rect 5727 323 5731 342
rect 6753 323 6793 363
rect 7815 342 7855 363
rect 7815 323 7819 342
rect 7819 323 7851 342
rect 7851 323 7855 342
rect 6252 268 6292 272
rect 8256 268 8296 272
rect 6252 236 6292 268
rect 8256 236 8296 268
rect 2005 184 2045 188
rect 6252 232 6292 236
rect 8256 232 8296 236
rect 2005 152 2045 184
rect 2005 148 2045 152
<< metal2 >>
rect 647 1364 687 1373
rect 9105 1364 9145 1373
rect 0 1324 647 1364
rect 687 1324 9105 1364
rect 9145 1324 9792 1364
rect 647 1315 687 1324
rect 9105 1315 9145 1324
rect 5691 1067 5911 1076
rect 5691 1027 5871 1067
rect 5691 1018 5911 1027
rect 6753 1067 6793 1076
rect 5691 1005 5731 1018
rect 238 996 5731 1005
rect 278 956 5731 996
rect 238 947 5731 956
rect 5691 363 5731 947
rect 5691 314 5731 323
rect 6753 363 6793 1027
rect 7635 1067 7855 1076
rect 7675 1027 7855 1067
rect 7635 1018 7855 1027
rect 6753 314 6793 323
rect 7815 1005 7855 1018
rect 7815 996 9554 1005
rect 7815 956 9514 996
rect 7815 947 9554 956
rect 7815 363 7855 947
rect 7815 314 7855 323
rect 6243 232 6252 272
rect 6292 232 8256 272
rect 8296 232 8305 272
rect 2005 188 2045 197
rect 0 148 2005 188
rect 2045 148 9792 188
rect 2005 139 2045 148
<< labels >>
flabel metal1 4286 236 4406 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 9140 236 9260 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 5210 236 5330 268 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 6212 236 6292 268 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 6242 940 6362 972 0 FreeSans 160 0 0 0 C
port 5 nsew signal input
flabel metal1 7184 940 7304 972 0 FreeSans 160 0 0 0 C_N
port 6 nsew signal input
flabel metal1 7809 310 7819 342 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 5685 310 5695 342 0 FreeSans 160 0 0 0 Y_N
port 8 nsew signal output
flabel metal2 0 148 9792 188 0 FreeSans 160 0 0 0 VBN
port 9 nsew analog bidirectional
flabel metal2 0 1324 9792 1364 0 FreeSans 160 0 0 0 VBP
port 10 nsew analog bidirectional
flabel metal1 0 712 9792 800 0 FreeSans 160 0 0 0 VDD
port 11 nsew power bidirectional
flabel metal1 0 -44 9792 44 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
flabel metal1 0 1468 9792 1556 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 9792 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
