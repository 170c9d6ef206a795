magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 524 1102
rect 1972 774 2316 1102
<< nmos >>
rect 1213 1000 1313 1120
rect 1509 1000 1609 1120
rect 225 212 425 332
rect 621 296 721 416
rect 917 296 1017 416
rect 1213 296 1313 416
rect 1509 296 1609 416
rect 1805 296 1905 416
rect 2101 296 2201 416
<< pmos >>
rect 362 851 388 881
rect 2108 851 2134 881
<< ndiff >>
rect 1145 1106 1213 1120
rect 1145 1014 1159 1106
rect 1191 1014 1213 1106
rect 1145 1000 1213 1014
rect 1313 1106 1381 1120
rect 1313 1014 1335 1106
rect 1367 1014 1381 1106
rect 1313 1000 1381 1014
rect 1441 1106 1509 1120
rect 1441 1014 1455 1106
rect 1487 1014 1509 1106
rect 1441 1000 1509 1014
rect 1609 1106 1677 1120
rect 1609 1014 1631 1106
rect 1663 1014 1677 1106
rect 1609 1000 1677 1014
rect 553 402 621 416
rect 157 318 225 332
rect 157 226 171 318
rect 203 226 225 318
rect 157 212 225 226
rect 425 318 493 332
rect 425 226 447 318
rect 479 226 493 318
rect 553 310 567 402
rect 599 310 621 402
rect 553 296 621 310
rect 721 402 789 416
rect 721 310 743 402
rect 775 310 789 402
rect 721 296 789 310
rect 849 402 917 416
rect 849 310 863 402
rect 895 310 917 402
rect 849 296 917 310
rect 1017 402 1085 416
rect 1017 310 1039 402
rect 1071 310 1085 402
rect 1017 296 1085 310
rect 1145 402 1213 416
rect 1145 310 1159 402
rect 1191 310 1213 402
rect 1145 296 1213 310
rect 1313 402 1381 416
rect 1313 310 1335 402
rect 1367 310 1381 402
rect 1313 296 1381 310
rect 1441 402 1509 416
rect 1441 310 1455 402
rect 1487 310 1509 402
rect 1441 296 1509 310
rect 1609 402 1677 416
rect 1609 310 1631 402
rect 1663 310 1677 402
rect 1609 296 1677 310
rect 1737 402 1805 416
rect 1737 310 1751 402
rect 1783 310 1805 402
rect 1737 296 1805 310
rect 1905 402 1973 416
rect 1905 310 1927 402
rect 1959 310 1973 402
rect 1905 296 1973 310
rect 2033 402 2101 416
rect 2033 310 2047 402
rect 2079 310 2101 402
rect 2033 296 2101 310
rect 2201 402 2269 416
rect 2201 310 2223 402
rect 2255 310 2269 402
rect 2201 296 2269 310
rect 425 212 493 226
<< pdiff >>
rect 288 882 348 896
rect 288 850 302 882
rect 334 881 348 882
rect 402 882 462 896
rect 402 881 416 882
rect 334 851 362 881
rect 388 851 416 881
rect 334 850 348 851
rect 288 836 348 850
rect 402 850 416 851
rect 448 850 462 882
rect 402 836 462 850
rect 2034 882 2094 896
rect 2034 850 2048 882
rect 2080 881 2094 882
rect 2148 882 2208 896
rect 2148 881 2162 882
rect 2080 851 2108 881
rect 2134 851 2162 881
rect 2080 850 2094 851
rect 2034 836 2094 850
rect 2148 850 2162 851
rect 2194 850 2208 882
rect 2148 836 2208 850
<< ndiffc >>
rect 1159 1014 1191 1106
rect 1335 1014 1367 1106
rect 1455 1014 1487 1106
rect 1631 1014 1663 1106
rect 171 226 203 318
rect 447 226 479 318
rect 567 310 599 402
rect 743 310 775 402
rect 863 310 895 402
rect 1039 310 1071 402
rect 1159 310 1191 402
rect 1335 310 1367 402
rect 1455 310 1487 402
rect 1631 310 1663 402
rect 1751 310 1783 402
rect 1927 310 1959 402
rect 2047 310 2079 402
rect 2223 310 2255 402
<< pdiffc >>
rect 302 850 334 882
rect 416 850 448 882
rect 2048 850 2080 882
rect 2162 850 2194 882
<< nsubdiff >>
rect 228 1040 288 1054
rect 228 978 242 1040
rect 274 978 288 1040
rect 228 964 288 978
rect 2208 1040 2268 1054
rect 2208 978 2222 1040
rect 2254 978 2268 1040
rect 2208 964 2268 978
<< ptapdiff >>
rect 0 1528 2496 1542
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
rect 2464 1496 2496 1528
rect 0 1482 2496 1496
rect 1025 1262 1797 1276
rect 1025 858 1039 1262
rect 1071 1216 1751 1230
rect 1071 904 1085 1216
rect 1737 904 1751 1216
rect 1071 890 1751 904
rect 1783 858 1797 1262
rect 1025 844 1797 858
rect 37 630 2389 644
rect 37 52 51 630
rect 83 584 2343 598
rect 83 52 97 584
rect 37 30 97 52
rect 2329 52 2343 584
rect 2375 52 2389 630
rect 2329 30 2389 52
rect 0 16 2496 30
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
rect 2464 -16 2496 16
rect 0 -30 2496 -16
<< nsubdiffcont >>
rect 242 978 274 1040
rect 2222 978 2254 1040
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
rect 1039 1230 1783 1262
rect 1039 890 1071 1230
rect 1751 890 1783 1230
rect 1039 858 1783 890
rect 51 598 2375 630
rect 51 52 83 598
rect 2343 52 2375 598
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
<< poly >>
rect 345 956 405 970
rect 345 924 359 956
rect 391 924 405 956
rect 345 910 405 924
rect 362 881 388 910
rect 362 815 388 851
rect 1213 1120 1313 1156
rect 1509 1120 1609 1156
rect 1213 972 1313 1000
rect 1213 940 1227 972
rect 1299 940 1313 972
rect 1213 926 1313 940
rect 1509 972 1609 1000
rect 1509 940 1523 972
rect 1595 940 1609 972
rect 1509 926 1609 940
rect 2091 956 2151 970
rect 2091 924 2105 956
rect 2137 924 2151 956
rect 2091 910 2151 924
rect 2108 881 2134 910
rect 2108 815 2134 851
rect 621 416 721 452
rect 917 416 1017 452
rect 1213 416 1313 452
rect 1509 416 1609 452
rect 1805 416 1905 452
rect 2101 416 2201 452
rect 225 332 425 368
rect 621 268 721 296
rect 621 236 635 268
rect 707 236 721 268
rect 621 222 721 236
rect 917 268 1017 296
rect 917 236 931 268
rect 1003 236 1017 268
rect 917 222 1017 236
rect 1213 268 1313 296
rect 1213 236 1227 268
rect 1299 236 1313 268
rect 1213 222 1313 236
rect 1509 268 1609 296
rect 1509 236 1523 268
rect 1595 236 1609 268
rect 1509 222 1609 236
rect 1805 268 1905 296
rect 1805 236 1819 268
rect 1891 236 1905 268
rect 1805 222 1905 236
rect 2101 268 2201 296
rect 2101 236 2115 268
rect 2187 236 2201 268
rect 2101 222 2201 236
rect 225 184 425 212
rect 225 152 239 184
rect 411 152 425 184
rect 225 138 425 152
<< polycont >>
rect 359 924 391 956
rect 1227 940 1299 972
rect 1523 940 1595 972
rect 2105 924 2137 956
rect 635 236 707 268
rect 931 236 1003 268
rect 1227 236 1299 268
rect 1523 236 1595 268
rect 1819 236 1891 268
rect 2115 236 2187 268
rect 239 152 411 184
<< metal1 >>
rect 0 1528 2496 1556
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
rect 2464 1496 2496 1528
rect 0 1468 2496 1496
rect 354 1364 396 1374
rect 354 1344 355 1364
rect 349 1324 355 1344
rect 395 1344 396 1364
rect 2100 1364 2142 1374
rect 2100 1344 2101 1364
rect 395 1324 401 1344
rect 228 1040 288 1054
rect 228 978 242 1040
rect 274 978 288 1040
rect 228 887 288 978
rect 349 956 401 1324
rect 2095 1324 2101 1344
rect 2141 1344 2142 1364
rect 2141 1324 2147 1344
rect 349 924 359 956
rect 391 924 401 956
rect 1025 1262 1797 1276
rect 228 886 344 887
rect 228 846 238 886
rect 278 882 344 886
rect 278 850 302 882
rect 334 850 344 882
rect 278 846 344 850
rect 228 845 344 846
rect 406 850 416 882
rect 448 850 458 882
rect 237 836 279 845
rect 406 800 458 850
rect 1025 858 1039 1262
rect 1071 1216 1751 1230
rect 1071 904 1085 1216
rect 1149 1080 1159 1106
rect 1191 1080 1201 1106
rect 1149 1040 1155 1080
rect 1195 1040 1201 1080
rect 1149 1014 1159 1040
rect 1191 1014 1201 1040
rect 1325 1014 1335 1106
rect 1367 1080 1455 1106
rect 1367 1040 1391 1080
rect 1431 1040 1455 1080
rect 1367 1014 1455 1040
rect 1487 1014 1497 1106
rect 1621 1080 1631 1106
rect 1663 1080 1673 1106
rect 1621 1040 1627 1080
rect 1667 1040 1673 1080
rect 1621 1014 1631 1040
rect 1663 1014 1673 1040
rect 1203 940 1227 972
rect 1299 940 1323 972
rect 1499 940 1523 972
rect 1595 940 1619 972
rect 1737 904 1751 1216
rect 1071 890 1751 904
rect 1783 858 1797 1262
rect 2095 956 2147 1324
rect 2095 924 2105 956
rect 2137 924 2147 956
rect 2208 1040 2268 1054
rect 2208 978 2222 1040
rect 2254 978 2268 1040
rect 2208 887 2268 978
rect 2152 886 2268 887
rect 2152 882 2218 886
rect 1025 844 1797 858
rect 2038 850 2048 882
rect 2080 850 2090 882
rect 2038 800 2090 850
rect 2152 850 2162 882
rect 2194 850 2218 882
rect 2152 846 2218 850
rect 2258 846 2268 886
rect 2152 845 2268 846
rect 2217 836 2259 845
rect 0 712 2496 800
rect 37 630 2389 644
rect 37 52 51 630
rect 83 584 2343 598
rect 83 318 97 584
rect 557 516 2265 548
rect 557 402 609 516
rect 853 448 1201 480
rect 853 402 905 448
rect 1149 402 1201 448
rect 1621 448 1969 480
rect 1621 402 1673 448
rect 1917 402 1969 448
rect 2213 402 2265 516
rect 557 342 567 402
rect 437 318 567 342
rect 83 226 171 318
rect 203 226 213 318
rect 437 226 447 318
rect 479 310 567 318
rect 599 310 609 402
rect 733 310 743 402
rect 775 310 863 402
rect 895 310 905 402
rect 1029 376 1039 402
rect 1071 376 1081 402
rect 1029 336 1035 376
rect 1075 336 1081 376
rect 1029 310 1039 336
rect 1071 310 1081 336
rect 1149 310 1159 402
rect 1191 310 1201 402
rect 1325 310 1335 402
rect 1367 376 1455 402
rect 1367 336 1391 376
rect 1431 336 1455 376
rect 1367 310 1455 336
rect 1487 310 1497 402
rect 1621 310 1631 402
rect 1663 310 1673 402
rect 1741 376 1751 402
rect 1783 376 1793 402
rect 1741 336 1747 376
rect 1787 336 1793 376
rect 1741 310 1751 336
rect 1783 310 1793 336
rect 1917 310 1927 402
rect 1959 310 2047 402
rect 2079 310 2089 402
rect 2213 310 2223 402
rect 2255 310 2265 402
rect 479 226 489 310
rect 1233 272 1293 273
rect 1233 268 1243 272
rect 1283 268 1293 272
rect 1825 272 1885 273
rect 1825 268 1835 272
rect 1875 268 1885 272
rect 611 236 635 268
rect 707 236 731 268
rect 907 236 931 268
rect 1003 236 1027 268
rect 1203 236 1227 268
rect 1299 236 1323 268
rect 1513 236 1523 268
rect 1595 236 1605 268
rect 1795 236 1819 268
rect 1891 236 1915 268
rect 2091 236 2115 268
rect 2187 236 2211 268
rect 83 52 97 226
rect 304 188 346 198
rect 304 184 305 188
rect 345 184 346 188
rect 951 184 983 236
rect 1233 232 1243 236
rect 1283 232 1293 236
rect 1233 231 1293 232
rect 1543 184 1575 236
rect 1825 232 1835 236
rect 1875 232 1885 236
rect 1825 231 1885 232
rect 229 152 239 184
rect 411 152 421 184
rect 951 152 1575 184
rect 304 148 305 152
rect 345 148 346 152
rect 304 138 346 148
rect 37 44 97 52
rect 2329 52 2343 584
rect 2375 52 2389 630
rect 2329 44 2389 52
rect 0 16 2496 44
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
rect 2464 -16 2496 16
rect 0 -44 2496 -16
<< via1 >>
rect 355 1324 395 1364
rect 2101 1324 2141 1364
rect 238 846 278 886
rect 1155 1040 1159 1080
rect 1159 1040 1191 1080
rect 1191 1040 1195 1080
rect 1391 1040 1431 1080
rect 1627 1040 1631 1080
rect 1631 1040 1663 1080
rect 1663 1040 1667 1080
rect 2218 846 2258 886
rect 1035 336 1039 376
rect 1039 336 1071 376
rect 1071 336 1075 376
rect 1391 336 1431 376
rect 1747 336 1751 376
rect 1751 336 1783 376
rect 1783 336 1787 376
rect 1243 268 1283 272
rect 1835 268 1875 272
rect 1243 236 1283 268
rect 1835 236 1875 268
rect 305 184 345 188
rect 1243 232 1283 236
rect 1835 232 1875 236
rect 305 152 345 184
rect 305 148 345 152
<< metal2 >>
rect 355 1364 395 1373
rect 2101 1364 2141 1373
rect 0 1324 355 1364
rect 395 1324 2101 1364
rect 2141 1324 2496 1364
rect 355 1315 395 1324
rect 2101 1315 2141 1324
rect 1035 1080 1195 1089
rect 1035 1040 1155 1080
rect 1035 1031 1195 1040
rect 1391 1080 1431 1089
rect 1035 895 1075 1031
rect 238 886 1075 895
rect 278 846 1075 886
rect 238 837 1075 846
rect 1035 376 1075 837
rect 1035 327 1075 336
rect 1391 376 1431 1040
rect 1627 1080 1787 1089
rect 1667 1040 1787 1080
rect 1627 1031 1787 1040
rect 1391 327 1431 336
rect 1747 895 1787 1031
rect 1747 886 2258 895
rect 1747 846 2218 886
rect 1747 837 2258 846
rect 1747 376 1787 837
rect 1747 327 1787 336
rect 1234 232 1243 272
rect 1283 232 1835 272
rect 1875 232 1884 272
rect 305 188 345 197
rect 0 148 305 188
rect 345 148 2496 188
rect 305 139 345 148
<< labels >>
flabel metal1 611 236 731 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 2091 236 2211 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 907 236 1027 268 0 FreeSans 160 0 0 0 B
port 3 nsew signal input
flabel metal1 1203 236 1283 268 0 FreeSans 160 0 0 0 B_N
port 4 nsew signal input
flabel metal1 1203 940 1323 972 0 FreeSans 160 0 0 0 C
port 5 nsew signal input
flabel metal1 1499 940 1619 972 0 FreeSans 160 0 0 0 C_N
port 6 nsew signal input
flabel metal1 1741 310 1751 402 0 FreeSans 160 0 0 0 Y
port 7 nsew signal output
flabel metal1 1029 310 1039 402 0 FreeSans 160 0 0 0 Y_N
port 8 nsew signal output
flabel metal2 0 148 2496 188 0 FreeSans 160 0 0 0 VBN
port 9 nsew analog bidirectional
flabel metal2 0 1324 2496 1364 0 FreeSans 160 0 0 0 VBP
port 10 nsew analog bidirectional
flabel metal1 0 712 2496 800 0 FreeSans 160 0 0 0 VDD
port 11 nsew power bidirectional
flabel metal1 0 -44 2496 44 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
flabel metal1 0 1468 2496 1556 0 FreeSans 160 0 0 0 VSS
port 12 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 2496 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
