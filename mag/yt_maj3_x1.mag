magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 886 1242
rect 3146 774 3852 1242
<< nmos >>
rect 2563 1005 2623 1055
rect 2831 1005 2891 1055
rect 225 212 1825 332
rect 2027 311 2087 341
rect 2295 301 2355 351
rect 2563 301 2623 351
rect 2831 301 2891 351
rect 3099 301 3159 351
rect 3367 311 3427 341
<< pmos >>
rect 356 836 756 1036
rect 3276 836 3676 1036
<< ndiff >>
rect 2489 1055 2549 1060
rect 2637 1055 2697 1060
rect 2489 1046 2563 1055
rect 2489 1014 2503 1046
rect 2535 1014 2563 1046
rect 2489 1005 2563 1014
rect 2623 1046 2697 1055
rect 2623 1014 2651 1046
rect 2683 1014 2697 1046
rect 2623 1005 2697 1014
rect 2489 1000 2549 1005
rect 2637 1000 2697 1005
rect 2757 1055 2817 1060
rect 2905 1055 2965 1060
rect 2757 1046 2831 1055
rect 2757 1014 2771 1046
rect 2803 1014 2831 1046
rect 2757 1005 2831 1014
rect 2891 1046 2965 1055
rect 2891 1014 2919 1046
rect 2951 1014 2965 1046
rect 2891 1005 2965 1014
rect 2757 1000 2817 1005
rect 2905 1000 2965 1005
rect 1953 342 2013 356
rect 157 318 225 332
rect 157 226 171 318
rect 203 226 225 318
rect 157 212 225 226
rect 1825 318 1893 332
rect 1825 226 1847 318
rect 1879 226 1893 318
rect 1953 310 1967 342
rect 1999 341 2013 342
rect 2101 342 2161 356
rect 2101 341 2115 342
rect 1999 311 2027 341
rect 2087 311 2115 341
rect 1999 310 2013 311
rect 1953 296 2013 310
rect 1825 212 1893 226
rect 2101 310 2115 311
rect 2147 310 2161 342
rect 2101 296 2161 310
rect 2221 351 2281 356
rect 2369 351 2429 356
rect 2221 342 2295 351
rect 2221 310 2235 342
rect 2267 310 2295 342
rect 2221 301 2295 310
rect 2355 342 2429 351
rect 2355 310 2383 342
rect 2415 310 2429 342
rect 2355 301 2429 310
rect 2221 296 2281 301
rect 2369 296 2429 301
rect 2489 351 2549 356
rect 2637 351 2697 356
rect 2489 342 2563 351
rect 2489 310 2503 342
rect 2535 310 2563 342
rect 2489 301 2563 310
rect 2623 342 2697 351
rect 2623 310 2651 342
rect 2683 310 2697 342
rect 2623 301 2697 310
rect 2489 296 2549 301
rect 2637 296 2697 301
rect 2757 351 2817 356
rect 2905 351 2965 356
rect 2757 342 2831 351
rect 2757 310 2771 342
rect 2803 310 2831 342
rect 2757 301 2831 310
rect 2891 342 2965 351
rect 2891 310 2919 342
rect 2951 310 2965 342
rect 2891 301 2965 310
rect 2757 296 2817 301
rect 2905 296 2965 301
rect 3025 351 3085 356
rect 3173 351 3233 356
rect 3025 342 3099 351
rect 3025 310 3039 342
rect 3071 310 3099 342
rect 3025 301 3099 310
rect 3159 342 3233 351
rect 3159 310 3187 342
rect 3219 310 3233 342
rect 3159 301 3233 310
rect 3025 296 3085 301
rect 3173 296 3233 301
rect 3293 342 3353 356
rect 3293 310 3307 342
rect 3339 341 3353 342
rect 3441 342 3501 356
rect 3441 341 3455 342
rect 3339 311 3367 341
rect 3427 311 3455 341
rect 3339 310 3353 311
rect 3293 296 3353 310
rect 3441 310 3455 311
rect 3487 310 3501 342
rect 3441 296 3501 310
<< pdiff >>
rect 288 1022 356 1036
rect 288 850 302 1022
rect 334 850 356 1022
rect 288 836 356 850
rect 756 1022 824 1036
rect 756 850 778 1022
rect 810 850 824 1022
rect 756 836 824 850
rect 3208 1022 3276 1036
rect 3208 850 3222 1022
rect 3254 850 3276 1022
rect 3208 836 3276 850
rect 3676 1022 3744 1036
rect 3676 850 3698 1022
rect 3730 850 3744 1022
rect 3676 836 3744 850
<< ndiffc >>
rect 2503 1014 2535 1046
rect 2651 1014 2683 1046
rect 2771 1014 2803 1046
rect 2919 1014 2951 1046
rect 171 226 203 318
rect 1847 226 1879 318
rect 1967 310 1999 342
rect 2115 310 2147 342
rect 2235 310 2267 342
rect 2383 310 2415 342
rect 2503 310 2535 342
rect 2651 310 2683 342
rect 2771 310 2803 342
rect 2919 310 2951 342
rect 3039 310 3071 342
rect 3187 310 3219 342
rect 3307 310 3339 342
rect 3455 310 3487 342
<< pdiffc >>
rect 302 850 334 1022
rect 778 850 810 1022
rect 3222 850 3254 1022
rect 3698 850 3730 1022
<< nsubdiff >>
rect 228 1180 288 1194
rect 228 1118 242 1180
rect 274 1118 288 1180
rect 228 1104 288 1118
rect 3744 1180 3804 1194
rect 3744 1118 3758 1180
rect 3790 1118 3804 1180
rect 3744 1104 3804 1118
<< ptapdiff >>
rect 0 1528 4032 1542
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
rect 4000 1496 4032 1528
rect 0 1482 4032 1496
rect 2369 1197 3085 1211
rect 2369 858 2383 1197
rect 2415 1151 3039 1165
rect 2415 904 2429 1151
rect 3025 904 3039 1151
rect 2415 890 3039 904
rect 3071 858 3085 1197
rect 2369 844 3085 858
rect 37 598 3621 612
rect 37 52 51 598
rect 83 552 3575 566
rect 83 52 97 552
rect 37 30 97 52
rect 3561 52 3575 552
rect 3607 52 3621 598
rect 3561 30 3621 52
rect 0 16 4032 30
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
rect 4000 -16 4032 16
rect 0 -30 4032 -16
<< nsubdiffcont >>
rect 242 1118 274 1180
rect 3758 1118 3790 1180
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
rect 2383 1165 3071 1197
rect 2383 890 2415 1165
rect 3039 890 3071 1165
rect 2383 858 3071 890
rect 51 566 3607 598
rect 51 52 83 566
rect 3575 52 3607 566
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
<< poly >>
rect 356 1096 756 1110
rect 356 1064 370 1096
rect 742 1064 756 1096
rect 356 1036 756 1064
rect 2563 1055 2623 1091
rect 2563 972 2623 1005
rect 2831 1055 2891 1091
rect 2563 940 2577 972
rect 2609 940 2623 972
rect 2563 926 2623 940
rect 2831 972 2891 1005
rect 2831 940 2845 972
rect 2877 940 2891 972
rect 2831 926 2891 940
rect 3276 1096 3676 1110
rect 3276 1064 3290 1096
rect 3662 1064 3676 1096
rect 3276 1036 3676 1064
rect 356 800 756 836
rect 3276 800 3676 836
rect 225 332 1825 368
rect 2027 341 2087 377
rect 2027 268 2087 311
rect 2295 351 2355 387
rect 2027 236 2041 268
rect 2073 236 2087 268
rect 2027 222 2087 236
rect 2295 268 2355 301
rect 2563 351 2623 387
rect 2295 236 2309 268
rect 2341 236 2355 268
rect 2295 222 2355 236
rect 2563 268 2623 301
rect 2831 351 2891 387
rect 2563 236 2577 268
rect 2609 236 2623 268
rect 2563 222 2623 236
rect 2831 268 2891 301
rect 3099 351 3159 387
rect 2831 236 2845 268
rect 2877 236 2891 268
rect 2831 222 2891 236
rect 3099 268 3159 301
rect 3367 341 3427 377
rect 3099 236 3113 268
rect 3145 236 3159 268
rect 3099 222 3159 236
rect 3367 268 3427 311
rect 3367 236 3381 268
rect 3413 236 3427 268
rect 3367 222 3427 236
rect 225 184 1825 212
rect 225 152 239 184
rect 1811 152 1825 184
rect 225 138 1825 152
<< polycont >>
rect 370 1064 742 1096
rect 2577 940 2609 972
rect 2845 940 2877 972
rect 3290 1064 3662 1096
rect 2041 236 2073 268
rect 2309 236 2341 268
rect 2577 236 2609 268
rect 2845 236 2877 268
rect 3113 236 3145 268
rect 3381 236 3413 268
rect 239 152 1811 184
<< metal1 >>
rect 0 1528 4032 1556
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
rect 4000 1496 4032 1528
rect 0 1468 4032 1496
rect 535 1364 577 1374
rect 535 1344 536 1364
rect 360 1324 536 1344
rect 576 1344 577 1364
rect 3455 1364 3497 1374
rect 3455 1344 3456 1364
rect 576 1324 752 1344
rect 228 1180 288 1194
rect 228 1118 242 1180
rect 274 1118 288 1180
rect 228 1022 288 1118
rect 360 1096 752 1324
rect 3280 1324 3456 1344
rect 3496 1344 3497 1364
rect 3496 1324 3672 1344
rect 360 1064 370 1096
rect 742 1064 752 1096
rect 2369 1197 3085 1211
rect 228 956 302 1022
rect 228 916 238 956
rect 278 916 302 956
rect 228 850 302 916
rect 334 850 344 1022
rect 768 850 778 1022
rect 810 850 820 1022
rect 768 800 820 850
rect 2369 858 2383 1197
rect 2415 1151 3039 1165
rect 2415 904 2429 1151
rect 2493 1067 2545 1084
rect 2493 1027 2499 1067
rect 2539 1027 2545 1067
rect 2493 1014 2503 1027
rect 2535 1014 2545 1027
rect 2641 1067 2813 1077
rect 2641 1046 2707 1067
rect 2641 1014 2651 1046
rect 2683 1027 2707 1046
rect 2747 1046 2813 1067
rect 2747 1027 2771 1046
rect 2683 1014 2771 1027
rect 2803 1014 2813 1046
rect 2909 1067 2961 1084
rect 2909 1027 2915 1067
rect 2955 1027 2961 1067
rect 2909 1014 2919 1027
rect 2951 1014 2961 1027
rect 2533 940 2577 972
rect 2609 940 2653 972
rect 2801 940 2845 972
rect 2877 940 2921 972
rect 3025 904 3039 1151
rect 2415 890 3039 904
rect 3071 858 3085 1197
rect 3280 1096 3672 1324
rect 3280 1064 3290 1096
rect 3662 1064 3672 1096
rect 3744 1180 3804 1194
rect 3744 1118 3758 1180
rect 3790 1118 3804 1180
rect 3744 1022 3804 1118
rect 2369 844 3085 858
rect 3212 850 3222 1022
rect 3254 850 3264 1022
rect 3688 850 3698 1022
rect 3730 956 3804 1022
rect 3730 916 3754 956
rect 3794 916 3804 956
rect 3730 850 3804 916
rect 3212 800 3264 850
rect 0 712 4032 800
rect 37 598 3621 612
rect 37 52 51 598
rect 83 552 3575 566
rect 83 318 97 552
rect 1957 484 3497 516
rect 1957 342 2009 484
rect 2225 416 2545 448
rect 2225 342 2277 416
rect 1837 318 1967 342
rect 83 226 171 318
rect 203 226 213 318
rect 1837 226 1847 318
rect 1879 310 1967 318
rect 1999 310 2009 342
rect 2105 310 2115 342
rect 2147 310 2235 342
rect 2267 310 2277 342
rect 2373 363 2425 380
rect 2373 323 2379 363
rect 2419 323 2425 363
rect 2373 310 2383 323
rect 2415 310 2425 323
rect 2493 342 2545 416
rect 2909 416 3229 448
rect 2493 310 2503 342
rect 2535 310 2545 342
rect 2641 363 2813 373
rect 2641 342 2707 363
rect 2641 310 2651 342
rect 2683 323 2707 342
rect 2747 342 2813 363
rect 2747 323 2771 342
rect 2683 310 2771 323
rect 2803 310 2813 342
rect 2909 342 2961 416
rect 2909 310 2919 342
rect 2951 310 2961 342
rect 3029 363 3081 380
rect 3029 323 3035 363
rect 3075 323 3081 363
rect 3029 310 3039 323
rect 3071 310 3081 323
rect 3177 342 3229 416
rect 3445 342 3497 484
rect 3177 310 3187 342
rect 3219 310 3307 342
rect 3339 310 3349 342
rect 3445 310 3455 342
rect 3487 310 3497 342
rect 1879 226 1889 310
rect 2563 272 2623 273
rect 2563 268 2573 272
rect 2613 268 2623 272
rect 3099 272 3159 273
rect 3099 268 3109 272
rect 3149 268 3159 272
rect 1997 236 2041 268
rect 2073 236 2117 268
rect 2265 236 2309 268
rect 2341 236 2385 268
rect 2533 236 2573 268
rect 2613 236 2653 268
rect 2835 236 2845 268
rect 2877 236 2887 268
rect 3069 236 3109 268
rect 3149 236 3189 268
rect 3337 236 3381 268
rect 3413 236 3457 268
rect 83 52 97 226
rect 1004 188 1046 198
rect 1004 184 1005 188
rect 1045 184 1046 188
rect 2309 184 2341 236
rect 2563 232 2573 236
rect 2613 232 2623 236
rect 2563 231 2623 232
rect 2845 184 2877 236
rect 3099 232 3109 236
rect 3149 232 3159 236
rect 3099 231 3159 232
rect 229 152 239 184
rect 1811 152 1821 184
rect 2309 152 2877 184
rect 1004 148 1005 152
rect 1045 148 1046 152
rect 1004 138 1046 148
rect 37 44 97 52
rect 3561 52 3575 552
rect 3607 52 3621 598
rect 3561 44 3621 52
rect 0 16 4032 44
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
rect 4000 -16 4032 16
rect 0 -44 4032 -16
<< via1 >>
rect 536 1324 576 1364
rect 3456 1324 3496 1364
rect 238 916 278 956
rect 2499 1046 2539 1067
rect 2499 1027 2503 1046
rect 2503 1027 2535 1046
rect 2535 1027 2539 1046
rect 2707 1027 2747 1067
rect 2915 1046 2955 1067
rect 2915 1027 2919 1046
rect 2919 1027 2951 1046
rect 2951 1027 2955 1046
rect 3754 916 3794 956
rect 2379 342 2419 363
rect 2379 323 2383 342
rect 2383 323 2415 342
rect 2415 323 2419 342
rect 2707 323 2747 363
rect 3035 342 3075 363
rect 3035 323 3039 342
rect 3039 323 3071 342
rect 3071 323 3075 342
rect 2573 268 2613 272
rect 3109 268 3149 272
rect 2573 236 2577 268
rect 2577 236 2609 268
rect 2609 236 2613 268
rect 3109 236 3113 268
rect 3113 236 3145 268
rect 3145 236 3149 268
rect 1005 184 1045 188
rect 2573 232 2613 236
rect 3109 232 3149 236
rect 1005 152 1045 184
rect 1005 148 1045 152
<< metal2 >>
rect 536 1364 576 1373
rect 3456 1364 3496 1373
rect 0 1324 536 1364
rect 576 1324 3456 1364
rect 3496 1324 4032 1364
rect 536 1315 576 1324
rect 3456 1315 3496 1324
rect 2379 1067 2539 1076
rect 2379 1027 2499 1067
rect 2379 1018 2539 1027
rect 2707 1067 2747 1076
rect 2379 965 2419 1018
rect 238 956 2419 965
rect 278 916 2419 956
rect 238 907 2419 916
rect 2379 363 2419 907
rect 2379 314 2419 323
rect 2707 363 2747 1027
rect 2915 1067 3075 1076
rect 2955 1027 3075 1067
rect 2915 1018 3075 1027
rect 2707 314 2747 323
rect 3035 965 3075 1018
rect 3035 956 3794 965
rect 3035 916 3754 956
rect 3035 907 3794 916
rect 3035 363 3075 907
rect 3035 314 3075 323
rect 2564 232 2573 272
rect 2613 232 3109 272
rect 3149 232 3158 272
rect 1005 188 1045 197
rect 0 148 1005 188
rect 1045 148 4032 188
rect 1005 139 1045 148
<< labels >>
flabel metal1 1997 236 2117 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 3337 236 3457 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 2265 236 2385 268 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 2533 236 2609 268 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 2533 940 2653 972 0 FreeSans 160 0 0 0 C
port 5 nsew signal input
flabel metal1 2801 940 2921 972 0 FreeSans 160 0 0 0 C_N
port 6 nsew signal input
flabel metal1 3029 310 3039 342 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 2373 310 2383 342 0 FreeSans 160 0 0 0 Y_N
port 8 nsew signal output
flabel metal2 0 148 4032 188 0 FreeSans 160 0 0 0 VBN
port 9 nsew analog bidirectional
flabel metal2 0 1324 4032 1364 0 FreeSans 160 0 0 0 VBP
port 10 nsew analog bidirectional
flabel metal1 0 712 4032 800 0 FreeSans 160 0 0 0 VDD
port 11 nsew power bidirectional
flabel metal1 0 -44 4032 44 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
flabel metal1 0 1468 4032 1556 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 4032 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
