magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 936 1242
rect 3096 774 3852 1242
<< nmos >>
rect 2511 1005 2571 1055
rect 2779 1005 2839 1055
rect 225 212 1825 336
rect 2021 296 2061 376
rect 2263 301 2313 351
rect 2521 301 2571 351
rect 2779 301 2829 351
rect 3037 301 3087 351
rect 3289 296 3329 376
<< pmos >>
rect 356 836 806 1036
rect 3226 836 3676 1036
<< ndiff >>
rect 2437 1055 2497 1060
rect 2585 1055 2645 1060
rect 2437 1046 2511 1055
rect 2437 1014 2451 1046
rect 2483 1014 2511 1046
rect 2437 1005 2511 1014
rect 2571 1046 2645 1055
rect 2571 1014 2599 1046
rect 2631 1014 2645 1046
rect 2571 1005 2645 1014
rect 2437 1000 2497 1005
rect 2585 1000 2645 1005
rect 2705 1055 2765 1060
rect 2853 1055 2913 1060
rect 2705 1046 2779 1055
rect 2705 1014 2719 1046
rect 2751 1014 2779 1046
rect 2705 1005 2779 1014
rect 2839 1046 2913 1055
rect 2839 1014 2867 1046
rect 2899 1014 2913 1046
rect 2839 1005 2913 1014
rect 2705 1000 2765 1005
rect 2853 1000 2913 1005
rect 1953 362 2021 376
rect 157 322 225 336
rect 157 226 171 322
rect 203 226 225 322
rect 157 212 225 226
rect 1825 322 1893 336
rect 1825 226 1847 322
rect 1879 226 1893 322
rect 1953 310 1967 362
rect 1999 310 2021 362
rect 1953 296 2021 310
rect 2061 362 2129 376
rect 2061 310 2083 362
rect 2115 310 2129 362
rect 2061 296 2129 310
rect 2189 351 2249 356
rect 2327 351 2387 356
rect 2189 342 2263 351
rect 2189 310 2203 342
rect 2235 310 2263 342
rect 2189 301 2263 310
rect 2313 342 2387 351
rect 2313 310 2341 342
rect 2373 310 2387 342
rect 2313 301 2387 310
rect 2189 296 2249 301
rect 2327 296 2387 301
rect 2447 351 2507 356
rect 2585 351 2645 356
rect 2447 342 2521 351
rect 2447 310 2461 342
rect 2493 310 2521 342
rect 2447 301 2521 310
rect 2571 342 2645 351
rect 2571 310 2599 342
rect 2631 310 2645 342
rect 2571 301 2645 310
rect 2447 296 2507 301
rect 2585 296 2645 301
rect 2705 351 2765 356
rect 2843 351 2903 356
rect 2705 342 2779 351
rect 2705 310 2719 342
rect 2751 310 2779 342
rect 2705 301 2779 310
rect 2829 342 2903 351
rect 2829 310 2857 342
rect 2889 310 2903 342
rect 2829 301 2903 310
rect 2705 296 2765 301
rect 2843 296 2903 301
rect 2963 351 3023 356
rect 3221 362 3289 376
rect 3101 351 3161 356
rect 2963 342 3037 351
rect 2963 310 2977 342
rect 3009 310 3037 342
rect 2963 301 3037 310
rect 3087 342 3161 351
rect 3087 310 3115 342
rect 3147 310 3161 342
rect 3087 301 3161 310
rect 2963 296 3023 301
rect 3101 296 3161 301
rect 3221 310 3235 362
rect 3267 310 3289 362
rect 3221 296 3289 310
rect 3329 362 3397 376
rect 3329 310 3351 362
rect 3383 310 3397 362
rect 3329 296 3397 310
rect 1825 212 1893 226
<< pdiff >>
rect 288 1022 356 1036
rect 288 850 302 1022
rect 334 850 356 1022
rect 288 836 356 850
rect 806 1022 874 1036
rect 806 850 828 1022
rect 860 850 874 1022
rect 806 836 874 850
rect 3158 1022 3226 1036
rect 3158 850 3172 1022
rect 3204 850 3226 1022
rect 3158 836 3226 850
rect 3676 1022 3744 1036
rect 3676 850 3698 1022
rect 3730 850 3744 1022
rect 3676 836 3744 850
<< ndiffc >>
rect 2451 1014 2483 1046
rect 2599 1014 2631 1046
rect 2719 1014 2751 1046
rect 2867 1014 2899 1046
rect 171 226 203 322
rect 1847 226 1879 322
rect 1967 310 1999 362
rect 2083 310 2115 362
rect 2203 310 2235 342
rect 2341 310 2373 342
rect 2461 310 2493 342
rect 2599 310 2631 342
rect 2719 310 2751 342
rect 2857 310 2889 342
rect 2977 310 3009 342
rect 3115 310 3147 342
rect 3235 310 3267 362
rect 3351 310 3383 362
<< pdiffc >>
rect 302 850 334 1022
rect 828 850 860 1022
rect 3172 850 3204 1022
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
rect 2317 1197 3033 1211
rect 2317 858 2331 1197
rect 2363 1151 2987 1165
rect 2363 904 2377 1151
rect 2973 904 2987 1151
rect 2363 890 2987 904
rect 3019 858 3033 1197
rect 2317 844 3033 858
rect 37 598 3517 612
rect 37 52 51 598
rect 83 552 3471 566
rect 83 52 97 552
rect 37 30 97 52
rect 3457 52 3471 552
rect 3503 52 3517 598
rect 3457 30 3517 52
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
rect 2331 1165 3019 1197
rect 2331 890 2363 1165
rect 2987 890 3019 1165
rect 2331 858 3019 890
rect 51 566 3503 598
rect 51 52 83 566
rect 3471 52 3503 566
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
rect 356 1096 806 1110
rect 356 1064 370 1096
rect 792 1064 806 1096
rect 356 1036 806 1064
rect 2511 1055 2571 1091
rect 2511 972 2571 1005
rect 2779 1055 2839 1091
rect 2511 940 2525 972
rect 2557 940 2571 972
rect 2511 926 2571 940
rect 2779 972 2839 1005
rect 2779 940 2793 972
rect 2825 940 2839 972
rect 2779 926 2839 940
rect 3226 1096 3676 1110
rect 3226 1064 3240 1096
rect 3662 1064 3676 1096
rect 3226 1036 3676 1064
rect 356 800 806 836
rect 3226 800 3676 836
rect 2021 376 2061 412
rect 225 336 1825 372
rect 2263 351 2313 387
rect 2021 282 2061 296
rect 2263 282 2313 301
rect 2521 351 2571 387
rect 2521 282 2571 301
rect 2779 351 2829 387
rect 2779 282 2829 301
rect 3037 351 3087 387
rect 3289 376 3329 412
rect 3037 282 3087 301
rect 3289 282 3329 296
rect 2011 268 2071 282
rect 2011 236 2025 268
rect 2057 236 2071 268
rect 2011 222 2071 236
rect 2258 268 2318 282
rect 2258 236 2272 268
rect 2304 236 2318 268
rect 2258 222 2318 236
rect 2516 268 2576 282
rect 2516 236 2530 268
rect 2562 236 2576 268
rect 2516 222 2576 236
rect 2774 268 2834 282
rect 2774 236 2788 268
rect 2820 236 2834 268
rect 2774 222 2834 236
rect 3032 268 3092 282
rect 3032 236 3046 268
rect 3078 236 3092 268
rect 3032 222 3092 236
rect 3279 268 3339 282
rect 3279 236 3293 268
rect 3325 236 3339 268
rect 3279 222 3339 236
rect 225 184 1825 212
rect 225 152 239 184
rect 1811 152 1825 184
rect 225 138 1825 152
<< polycont >>
rect 370 1064 792 1096
rect 2525 940 2557 972
rect 2793 940 2825 972
rect 3240 1064 3662 1096
rect 2025 236 2057 268
rect 2272 236 2304 268
rect 2530 236 2562 268
rect 2788 236 2820 268
rect 3046 236 3078 268
rect 3293 236 3325 268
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
rect 560 1364 602 1374
rect 560 1344 561 1364
rect 360 1324 561 1344
rect 601 1344 602 1364
rect 3430 1364 3472 1374
rect 3430 1344 3431 1364
rect 601 1324 802 1344
rect 228 1180 288 1194
rect 228 1118 242 1180
rect 274 1118 288 1180
rect 228 1022 288 1118
rect 360 1096 802 1324
rect 3230 1324 3431 1344
rect 3471 1344 3472 1364
rect 3471 1324 3672 1344
rect 360 1064 370 1096
rect 792 1064 802 1096
rect 2317 1197 3033 1211
rect 228 956 302 1022
rect 228 916 238 956
rect 278 916 302 956
rect 228 850 302 916
rect 334 850 344 1022
rect 818 850 828 1022
rect 860 850 870 1022
rect 818 800 870 850
rect 2317 858 2331 1197
rect 2363 1151 2987 1165
rect 2363 904 2377 1151
rect 2441 1067 2493 1084
rect 2441 1027 2447 1067
rect 2487 1027 2493 1067
rect 2441 1014 2451 1027
rect 2483 1014 2493 1027
rect 2589 1067 2761 1077
rect 2589 1046 2655 1067
rect 2589 1014 2599 1046
rect 2631 1027 2655 1046
rect 2695 1046 2761 1067
rect 2695 1027 2719 1046
rect 2631 1014 2719 1027
rect 2751 1014 2761 1046
rect 2857 1067 2909 1084
rect 2857 1027 2863 1067
rect 2903 1027 2909 1067
rect 2857 1014 2867 1027
rect 2899 1014 2909 1027
rect 2481 940 2525 972
rect 2557 940 2601 972
rect 2749 940 2793 972
rect 2825 940 2869 972
rect 2973 904 2987 1151
rect 2363 890 2987 904
rect 3019 858 3033 1197
rect 3230 1096 3672 1324
rect 3230 1064 3240 1096
rect 3662 1064 3672 1096
rect 3744 1180 3804 1194
rect 3744 1118 3758 1180
rect 3790 1118 3804 1180
rect 3744 1022 3804 1118
rect 2317 844 3033 858
rect 3162 850 3172 1022
rect 3204 850 3214 1022
rect 3688 850 3698 1022
rect 3730 956 3804 1022
rect 3730 916 3754 956
rect 3794 916 3804 956
rect 3730 850 3804 916
rect 3162 800 3214 850
rect 0 712 4032 800
rect 37 598 3517 612
rect 37 52 51 598
rect 83 552 3471 566
rect 83 322 97 552
rect 1957 484 3393 516
rect 1957 362 2009 484
rect 2193 416 2503 448
rect 1957 342 1967 362
rect 1837 322 1967 342
rect 83 226 171 322
rect 203 226 213 322
rect 1837 226 1847 322
rect 1879 310 1967 322
rect 1999 310 2009 362
rect 2073 310 2083 362
rect 2115 342 2125 362
rect 2193 342 2245 416
rect 2115 310 2203 342
rect 2235 310 2245 342
rect 2331 363 2383 380
rect 2331 323 2337 363
rect 2377 323 2383 363
rect 2331 310 2341 323
rect 2373 310 2383 323
rect 2451 342 2503 416
rect 2847 416 3157 448
rect 2451 310 2461 342
rect 2493 310 2503 342
rect 2589 363 2761 373
rect 2589 342 2655 363
rect 2589 310 2599 342
rect 2631 323 2655 342
rect 2695 342 2761 363
rect 2695 323 2719 342
rect 2631 310 2719 323
rect 2751 310 2761 342
rect 2847 342 2899 416
rect 2847 310 2857 342
rect 2889 310 2899 342
rect 2967 363 3019 380
rect 2967 323 2973 363
rect 3013 323 3019 363
rect 2967 310 2977 323
rect 3009 310 3019 323
rect 3105 342 3157 416
rect 3341 362 3393 484
rect 3225 342 3235 362
rect 3105 310 3115 342
rect 3147 310 3235 342
rect 3267 310 3277 362
rect 3341 310 3351 362
rect 3383 310 3393 362
rect 1879 226 1889 310
rect 2516 272 2576 273
rect 2516 268 2526 272
rect 2566 268 2576 272
rect 3032 272 3092 273
rect 3032 268 3042 272
rect 3082 268 3092 272
rect 1981 236 2025 268
rect 2057 236 2101 268
rect 2228 236 2272 268
rect 2304 236 2348 268
rect 2486 236 2526 268
rect 2566 236 2606 268
rect 2778 236 2788 268
rect 2820 236 2830 268
rect 3002 236 3042 268
rect 3082 236 3122 268
rect 3249 236 3293 268
rect 3325 236 3369 268
rect 83 52 97 226
rect 1004 188 1046 198
rect 1004 184 1005 188
rect 1045 184 1046 188
rect 2272 184 2304 236
rect 2516 232 2526 236
rect 2566 232 2576 236
rect 2516 231 2576 232
rect 2788 184 2820 236
rect 3032 232 3042 236
rect 3082 232 3092 236
rect 3032 231 3092 232
rect 229 152 239 184
rect 1811 152 1821 184
rect 2272 152 2820 184
rect 1004 148 1005 152
rect 1045 148 1046 152
rect 1004 138 1046 148
rect 37 44 97 52
rect 3457 52 3471 552
rect 3503 52 3517 598
rect 3457 44 3517 52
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
rect 561 1324 601 1364
rect 3431 1324 3471 1364
rect 238 916 278 956
rect 2447 1046 2487 1067
rect 2447 1027 2451 1046
rect 2451 1027 2483 1046
rect 2483 1027 2487 1046
rect 2655 1027 2695 1067
rect 2863 1046 2903 1067
rect 2863 1027 2867 1046
rect 2867 1027 2899 1046
rect 2899 1027 2903 1046
rect 3754 916 3794 956
rect 2337 342 2377 363
rect 2337 323 2341 342
rect 2341 323 2373 342
rect 2373 323 2377 342
rect 2655 323 2695 363
rect 2973 342 3013 363
rect 2973 323 2977 342
rect 2977 323 3009 342
rect 3009 323 3013 342
rect 2526 268 2566 272
rect 3042 268 3082 272
rect 2526 236 2530 268
rect 2530 236 2562 268
rect 2562 236 2566 268
rect 3042 236 3046 268
rect 3046 236 3078 268
rect 3078 236 3082 268
rect 1005 184 1045 188
rect 2526 232 2566 236
rect 3042 232 3082 236
rect 1005 152 1045 184
rect 1005 148 1045 152
<< metal2 >>
rect 561 1364 601 1373
rect 3431 1364 3471 1373
rect 0 1324 561 1364
rect 601 1324 3431 1364
rect 3471 1324 4032 1364
rect 561 1315 601 1324
rect 3431 1315 3471 1324
rect 2337 1067 2487 1076
rect 2337 1027 2447 1067
rect 2337 1018 2487 1027
rect 2655 1067 2695 1076
rect 2337 965 2377 1018
rect 238 956 2377 965
rect 278 916 2377 956
rect 238 907 2377 916
rect 2337 363 2377 907
rect 2337 314 2377 323
rect 2655 363 2695 1027
rect 2863 1067 3013 1076
rect 2903 1027 3013 1067
rect 2863 1018 3013 1027
rect 2655 314 2695 323
rect 2973 965 3013 1018
rect 2973 956 3794 965
rect 2973 916 3754 956
rect 2973 907 3794 916
rect 2973 363 3013 907
rect 2973 314 3013 323
rect 2517 232 2526 272
rect 2566 232 3042 272
rect 3082 232 3091 272
rect 1005 188 1045 197
rect 0 148 1005 188
rect 1045 148 4032 188
rect 1005 139 1045 148
<< labels >>
flabel metal1 1981 236 2101 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 3249 236 3369 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 2228 236 2348 268 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 2486 236 2562 268 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 2481 940 2601 972 0 FreeSans 160 0 0 0 C
port 5 nsew signal input
flabel metal1 2749 940 2869 972 0 FreeSans 160 0 0 0 C_N
port 6 nsew signal input
flabel metal1 2967 310 2977 342 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 2331 310 2341 342 0 FreeSans 160 0 0 0 Y_N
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
