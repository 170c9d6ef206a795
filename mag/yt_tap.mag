magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< nwell >>
rect 180 678 396 834
<< nsubdiff >>
rect 228 772 348 786
rect 228 740 242 772
rect 334 740 348 772
rect 228 726 348 740
<< ptapdiff >>
rect 21 1477 555 1491
rect 21 1445 35 1477
rect 541 1445 555 1477
rect 21 1431 555 1445
rect 21 67 555 81
rect 21 35 35 67
rect 541 35 555 67
rect 21 21 555 35
<< nsubdiffcont >>
rect 242 740 334 772
<< ptapdiffcont >>
rect 35 1445 541 1477
rect 35 35 541 67
<< metal1 >>
rect 0 1477 576 1556
rect 0 1468 35 1477
rect 21 1445 35 1468
rect 541 1468 576 1477
rect 541 1445 555 1468
rect 21 1431 555 1445
rect 0 772 576 800
rect 0 740 242 772
rect 334 740 576 772
rect 0 712 576 740
rect 21 67 555 81
rect 21 44 35 67
rect 0 35 35 44
rect 541 44 555 67
rect 541 35 576 44
rect 0 -44 576 35
<< metal2 >>
rect 0 1324 576 1364
rect 0 148 576 188
<< labels >>
flabel metal2 0 148 576 188 0 FreeSans 160 0 0 0 VBN
port 1 nsew analog bidirectional
flabel metal2 0 1324 576 1364 0 FreeSans 160 0 0 0 VBP
port 2 nsew analog bidirectional
flabel metal1 0 712 576 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 576 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 576 1556 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 576 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
<< end >>
