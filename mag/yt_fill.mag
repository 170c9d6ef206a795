magic
tech ihp-sg13g2
magscale 1 2
timestamp 1
<< ptapdiff >>
rect 21 1477 171 1491
rect 21 1445 35 1477
rect 157 1445 171 1477
rect 21 1431 171 1445
rect 21 67 171 81
rect 21 35 35 67
rect 157 35 171 67
rect 21 21 171 35
<< ptapdiffcont >>
rect 35 1445 157 1477
rect 35 35 157 67
<< metal1 >>
rect 0 1477 192 1556
rect 0 1468 35 1477
rect 21 1445 35 1468
rect 157 1468 192 1477
rect 157 1445 171 1468
rect 21 1431 171 1445
rect 0 712 192 800
rect 21 67 171 81
rect 21 44 35 67
rect 0 35 35 44
rect 157 44 171 67
rect 157 35 192 44
rect 0 -44 192 35
<< metal2 >>
rect 0 1324 192 1364
rect 0 148 192 188
<< labels >>
flabel metal2 0 148 192 188 0 FreeSans 160 0 0 0 VBN
port 1 nsew analog bidirectional
flabel metal2 0 1324 192 1364 0 FreeSans 160 0 0 0 VBP
port 2 nsew analog bidirectional
flabel metal1 0 712 192 800 0 FreeSans 160 0 0 0 VDD
port 3 nsew power bidirectional
flabel metal1 0 -44 192 44 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
flabel metal1 0 1468 192 1556 0 FreeSans 160 0 0 0 VSS
port 4 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 192 1512
string generator gen/yt.tcl, do not edit
string LEFclass BLOCK
<< end >>
