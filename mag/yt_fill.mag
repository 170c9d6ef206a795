magic
tech ihp-sg13g2
timestamp 1
<< ptapdiff >>
rect 0 764 144 771
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 144 764
rect 0 741 144 748
rect 0 8 144 15
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -15 144 -8
<< ptapdiffcont >>
rect 16 748 32 764
rect 64 748 80 764
rect 112 748 128 764
rect 16 -8 32 8
rect 64 -8 80 8
rect 112 -8 128 8
<< metal1 >>
rect 0 764 144 778
rect 0 748 16 764
rect 32 748 64 764
rect 80 748 112 764
rect 128 748 144 764
rect 0 734 144 748
rect 0 356 144 400
rect 0 8 144 22
rect 0 -8 16 8
rect 32 -8 64 8
rect 80 -8 112 8
rect 128 -8 144 8
rect 0 -22 144 -8
<< metal2 >>
rect 0 662 144 682
rect 0 74 144 94
<< labels >>
flabel metal2 0 74 144 94 0 FreeSans 80 0 0 0 VBN
port 1 nsew analog bidirectional
flabel metal2 0 662 144 682 0 FreeSans 80 0 0 0 VBP
port 2 nsew analog bidirectional
flabel metal1 0 356 144 400 0 FreeSans 80 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -22 144 22 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 734 144 778 0 FreeSans 80 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 144 756
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
string LEFsymmetry Y
<< end >>
