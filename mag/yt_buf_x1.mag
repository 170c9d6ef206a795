magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 774 524 1102
rect 916 774 1260 1102
<< nmos >>
rect 209 296 269 496
rect 465 296 525 496
rect 721 212 921 332
<< pmos >>
rect 362 851 388 881
rect 1052 851 1078 881
<< ndiff >>
rect 141 482 209 496
rect 141 310 155 482
rect 187 310 209 482
rect 141 296 209 310
rect 269 482 337 496
rect 269 310 291 482
rect 323 310 337 482
rect 269 296 337 310
rect 397 482 465 496
rect 397 310 411 482
rect 443 310 465 482
rect 397 296 465 310
rect 525 482 593 496
rect 525 310 547 482
rect 579 310 593 482
rect 525 296 593 310
rect 653 318 721 332
rect 653 226 667 318
rect 699 226 721 318
rect 653 212 721 226
rect 921 318 989 332
rect 921 226 943 318
rect 975 226 989 318
rect 921 212 989 226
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
rect 155 310 187 482
rect 291 310 323 482
rect 411 310 443 482
rect 547 310 579 482
rect 667 226 699 318
rect 943 226 975 318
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
rect 21 642 1109 656
rect 21 52 35 642
rect 67 596 1063 610
rect 67 52 81 596
rect 21 30 81 52
rect 1049 52 1063 596
rect 1095 52 1109 642
rect 1049 30 1109 52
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
rect 35 610 1095 642
rect 35 52 67 610
rect 1063 52 1095 610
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
rect 209 496 269 532
rect 465 496 525 532
rect 721 332 921 368
rect 209 268 269 296
rect 209 236 223 268
rect 255 236 269 268
rect 209 222 269 236
rect 465 268 525 296
rect 465 236 479 268
rect 511 236 525 268
rect 465 222 525 236
rect 721 184 921 212
rect 721 152 735 184
rect 907 152 921 184
rect 721 138 921 152
<< polycont >>
rect 359 924 391 956
rect 1049 924 1081 956
rect 223 236 255 268
rect 479 236 511 268
rect 735 152 907 184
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
rect 21 642 1109 656
rect 21 52 35 642
rect 67 596 1063 610
rect 67 52 81 596
rect 281 528 709 560
rect 281 482 333 528
rect 145 416 155 482
rect 187 416 197 482
rect 145 376 151 416
rect 191 376 197 416
rect 145 310 155 376
rect 187 310 197 376
rect 281 310 291 482
rect 323 310 333 482
rect 401 482 453 528
rect 401 310 411 482
rect 443 310 453 482
rect 537 416 547 482
rect 579 416 589 482
rect 537 376 543 416
rect 583 376 589 416
rect 537 310 547 376
rect 579 310 589 376
rect 657 318 709 528
rect 1049 318 1063 596
rect 179 236 223 268
rect 255 236 299 268
rect 435 236 479 268
rect 511 236 555 268
rect 657 226 667 318
rect 699 226 709 318
rect 933 226 943 318
rect 975 226 1063 318
rect 800 188 842 198
rect 800 184 801 188
rect 841 184 842 188
rect 725 152 735 184
rect 907 152 917 184
rect 800 148 801 152
rect 841 148 842 152
rect 800 138 842 148
rect 21 44 81 52
rect 1049 52 1063 226
rect 1095 52 1109 642
rect 1049 44 1109 52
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
rect 151 376 155 416
rect 155 376 187 416
rect 187 376 191 416
rect 543 376 547 416
rect 547 376 579 416
rect 579 376 583 416
rect 801 184 841 188
rect 801 152 841 184
rect 801 148 841 152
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
rect 151 846 238 886
rect 151 416 191 846
rect 238 837 278 846
rect 543 846 1162 886
rect 151 367 191 376
rect 543 416 583 846
rect 1162 837 1202 846
rect 543 367 583 376
rect 801 188 841 197
rect 0 148 801 188
rect 841 148 1440 188
rect 801 139 841 148
<< labels >>
flabel metal1 179 236 299 268 0 FreeSans 160 0 0 0 A
port 1 nsew signal input
flabel metal1 435 236 555 268 0 FreeSans 160 0 0 0 A_N
port 2 nsew signal input
flabel metal1 537 310 547 482 0 FreeSans 160 0 0 0 Y
port 3 nsew signal output
flabel metal1 145 310 155 482 0 FreeSans 160 0 0 0 Y_N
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
<< end >>
