magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 524 1102
rect 916 774 1260 1102
<< nmos >>
rect 225 296 325 416
rect 521 296 621 416
rect 817 212 1017 332
<< pmos >>
rect 362 851 388 881
rect 1052 851 1078 881
<< ndiff >>
rect 157 402 225 416
rect 157 310 171 402
rect 203 310 225 402
rect 157 296 225 310
rect 325 402 393 416
rect 325 310 347 402
rect 379 310 393 402
rect 325 296 393 310
rect 453 402 521 416
rect 453 310 467 402
rect 499 310 521 402
rect 453 296 521 310
rect 621 402 689 416
rect 621 310 643 402
rect 675 310 689 402
rect 621 296 689 310
rect 749 318 817 332
rect 749 226 763 318
rect 795 226 817 318
rect 749 212 817 226
rect 1017 318 1085 332
rect 1017 226 1039 318
rect 1071 226 1085 318
rect 1017 212 1085 226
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
rect 978 882 1038 896
rect 978 850 992 882
rect 1024 881 1038 882
rect 1092 882 1152 896
rect 1092 881 1106 882
rect 1024 851 1052 881
rect 1078 851 1106 881
rect 1024 850 1038 851
rect 978 836 1038 850
rect 1092 850 1106 851
rect 1138 850 1152 882
rect 1092 836 1152 850
<< ndiffc >>
rect 171 310 203 402
rect 347 310 379 402
rect 467 310 499 402
rect 643 310 675 402
rect 763 226 795 318
rect 1039 226 1071 318
<< pdiffc >>
rect 302 850 334 882
rect 416 850 448 882
rect 992 850 1024 882
rect 1106 850 1138 882
<< nsubdiff >>
rect 228 1040 288 1054
rect 228 978 242 1040
rect 274 978 288 1040
rect 228 964 288 978
rect 1152 1040 1212 1054
rect 1152 978 1166 1040
rect 1198 978 1212 1040
rect 1152 964 1212 978
<< ptapdiff >>
rect 0 1528 1440 1542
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
rect 1408 1496 1440 1528
rect 0 1482 1440 1496
rect 37 562 1205 576
rect 37 52 51 562
rect 83 516 1159 530
rect 83 52 97 516
rect 37 30 97 52
rect 1145 52 1159 516
rect 1191 52 1205 562
rect 1145 30 1205 52
rect 0 16 1440 30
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
rect 1408 -16 1440 16
rect 0 -30 1440 -16
<< nsubdiffcont >>
rect 242 978 274 1040
rect 1166 978 1198 1040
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
rect 51 530 1191 562
rect 51 52 83 530
rect 1159 52 1191 530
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
<< poly >>
rect 345 956 405 970
rect 345 924 359 956
rect 391 924 405 956
rect 345 910 405 924
rect 1035 956 1095 970
rect 1035 924 1049 956
rect 1081 924 1095 956
rect 1035 910 1095 924
rect 362 881 388 910
rect 362 815 388 851
rect 1052 881 1078 910
rect 1052 815 1078 851
rect 225 416 325 452
rect 521 416 621 452
rect 817 332 1017 368
rect 225 268 325 296
rect 225 236 239 268
rect 311 236 325 268
rect 225 222 325 236
rect 521 268 621 296
rect 521 236 535 268
rect 607 236 621 268
rect 521 222 621 236
rect 817 184 1017 212
rect 817 152 831 184
rect 1003 152 1017 184
rect 817 138 1017 152
<< polycont >>
rect 359 924 391 956
rect 1049 924 1081 956
rect 239 236 311 268
rect 535 236 607 268
rect 831 152 1003 184
<< metal1 >>
rect 0 1528 1440 1556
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
rect 1408 1496 1440 1528
rect 0 1468 1440 1496
rect 354 1364 396 1374
rect 354 1344 355 1364
rect 349 1324 355 1344
rect 395 1344 396 1364
rect 1044 1364 1086 1374
rect 1044 1344 1045 1364
rect 395 1324 401 1344
rect 228 1040 288 1054
rect 228 978 242 1040
rect 274 978 288 1040
rect 228 887 288 978
rect 349 956 401 1324
rect 349 924 359 956
rect 391 924 401 956
rect 1039 1324 1045 1344
rect 1085 1344 1086 1364
rect 1085 1324 1091 1344
rect 1039 956 1091 1324
rect 1039 924 1049 956
rect 1081 924 1091 956
rect 1152 1040 1212 1054
rect 1152 978 1166 1040
rect 1198 978 1212 1040
rect 1152 887 1212 978
rect 228 886 344 887
rect 228 846 238 886
rect 278 882 344 886
rect 1096 886 1212 887
rect 1096 882 1162 886
rect 278 850 302 882
rect 334 850 344 882
rect 278 846 344 850
rect 228 845 344 846
rect 406 850 416 882
rect 448 850 458 882
rect 237 836 279 845
rect 406 800 458 850
rect 982 850 992 882
rect 1024 850 1034 882
rect 982 800 1034 850
rect 1096 850 1106 882
rect 1138 850 1162 882
rect 1096 846 1162 850
rect 1202 846 1212 886
rect 1096 845 1212 846
rect 1161 836 1203 845
rect 0 712 1440 800
rect 37 562 1205 576
rect 37 52 51 562
rect 83 516 1159 530
rect 83 52 97 516
rect 337 448 805 480
rect 337 402 389 448
rect 161 376 171 402
rect 203 376 213 402
rect 161 336 167 376
rect 207 336 213 376
rect 161 310 171 336
rect 203 310 213 336
rect 337 310 347 402
rect 379 310 389 402
rect 457 402 509 448
rect 457 310 467 402
rect 499 310 509 402
rect 633 376 643 402
rect 675 376 685 402
rect 633 336 639 376
rect 679 336 685 376
rect 633 310 643 336
rect 675 310 685 336
rect 753 318 805 448
rect 1145 318 1159 516
rect 215 236 239 268
rect 311 236 335 268
rect 511 236 535 268
rect 607 236 631 268
rect 753 226 763 318
rect 795 226 805 318
rect 1029 226 1039 318
rect 1071 226 1159 318
rect 896 188 938 198
rect 896 184 897 188
rect 937 184 938 188
rect 821 152 831 184
rect 1003 152 1013 184
rect 896 148 897 152
rect 937 148 938 152
rect 896 138 938 148
rect 37 44 97 52
rect 1145 52 1159 226
rect 1191 52 1205 562
rect 1145 44 1205 52
rect 0 16 1440 44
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
rect 1408 -16 1440 16
rect 0 -44 1440 -16
<< via1 >>
rect 355 1324 395 1364
rect 1045 1324 1085 1364
rect 238 846 278 886
rect 1162 846 1202 886
rect 167 336 171 376
rect 171 336 203 376
rect 203 336 207 376
rect 639 336 643 376
rect 643 336 675 376
rect 675 336 679 376
rect 897 184 937 188
rect 897 152 937 184
rect 897 148 937 152
<< metal2 >>
rect 355 1364 395 1373
rect 1045 1364 1085 1373
rect 0 1324 355 1364
rect 395 1324 1045 1364
rect 1085 1324 1440 1364
rect 355 1315 395 1324
rect 1045 1315 1085 1324
rect 238 886 278 895
rect 1162 886 1202 895
rect 167 846 238 886
rect 167 376 278 846
rect 207 356 278 376
rect 639 846 1162 886
rect 639 376 679 846
rect 1162 837 1202 846
rect 167 327 207 336
rect 639 327 679 336
rect 897 188 937 197
rect 0 148 897 188
rect 937 148 1440 188
rect 897 139 937 148
<< labels >>
flabel metal1 215 236 335 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 511 236 631 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 633 310 643 402 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 161 310 171 402 0 FreeSans 160 0 0 0 Y_N
port 4 nsew signal output
flabel metal2 0 148 1440 188 0 FreeSans 160 0 0 0 VBN
port 5 nsew analog bidirectional
flabel metal2 0 1324 1440 1364 0 FreeSans 160 0 0 0 VBP
port 6 nsew analog bidirectional
flabel metal1 0 712 1440 800 0 FreeSans 160 0 0 0 VDD
port 7 nsew power bidirectional
flabel metal1 0 -44 1440 44 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
flabel metal1 0 1468 1440 1556 0 FreeSans 160 0 0 0 VSS
port 8 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 1440 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
