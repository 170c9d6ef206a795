magic
tech ihp-sg13g2
timestamp 1
<< nwell >>
rect 90 339 198 417
<< nsubdiff >>
rect 114 386 174 393
rect 114 370 121 386
rect 167 370 174 386
rect 114 363 174 370
<< ptapdiff >>
rect 0 764 288 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 288 764
rect 0 741 288 748
rect 0 8 288 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 288 8
rect 0 -15 288 -8
<< nsubdiffcont >>
rect 121 370 167 386
<< ptapdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 160 748 176 764
rect 208 748 224 764
rect 256 748 272 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
rect 160 -8 176 8
rect 208 -8 224 8
rect 256 -8 272 8
<< metal1 >>
rect 0 764 288 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 160 764
rect 176 748 208 764
rect 224 748 256 764
rect 272 748 288 764
rect 0 734 288 748
rect 0 386 288 400
rect 0 370 121 386
rect 167 370 288 386
rect 0 356 288 370
rect 0 8 288 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 160 8
rect 176 -8 208 8
rect 224 -8 256 8
rect 272 -8 288 8
rect 0 -22 288 -8
<< metal2 >>
rect 0 662 288 682
rect 0 74 288 94
<< labels >>
flabel metal2 0 74 288 94 0 FreeSans 80 0 0 0 VBN
port 1 nsew analog bidirectional
flabel metal2 0 662 288 682 0 FreeSans 80 0 0 0 VBP
port 2 nsew analog bidirectional
flabel metal1 0 356 288 400 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 288 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 734 288 778 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 288 756
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
