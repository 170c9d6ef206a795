* ============================================================================
* swing.sp  Swing of every logic cell output under yt_bias
* ============================================================================
*
* benches/swing.tcl reads the lines that begin with swing_. The cells stand
* in a row of 64 gates, since the row's load gates leak into VBP.

.options gmin=1e-15 reltol=1e-5
.csparam iss = {iss}

* ----------------------------------------------------------------------------
* Device sizes of the slope device, micrometres, as in gen/params.tcl
* ----------------------------------------------------------------------------

.param pair_w = 0.15
.param pair_l = 0.25

* ----------------------------------------------------------------------------
* Supplies, references and input levels
* ----------------------------------------------------------------------------

VDD   vdd   0     {vdd}
IREF  vdd   iref  {iss}
VREF  vref  0     {vdd - 0.15}
VHI   hi    0     {vdd}
VLO   lo    0     {vdd - 0.15}
Bthermal thermal 0 V = 8.617333262e-5 * (temper + 273.15)

* ----------------------------------------------------------------------------
* Bias cell and the row of 64 gates
* ----------------------------------------------------------------------------

XBIAS iref  vref  vbn   vbp   vdd   0     yt_bias

* Measured: yt_buf_x1 in both states, yt_maj3_x1 in all eight vectors
XB0   hi lo yb0  ynb0  vbn vbp vdd  0 yt_buf_x1
XB1   lo hi yb1  ynb1  vbn vbp vdd  0 yt_buf_x1
XM0   lo hi lo hi lo hi ym0  ynm0  vbn vbp vdd  0 yt_maj3_x1
XM1   lo hi lo hi hi lo ym1  ynm1  vbn vbp vdd  0 yt_maj3_x1
XM2   lo hi hi lo lo hi ym2  ynm2  vbn vbp vdd  0 yt_maj3_x1
XM3   lo hi hi lo hi lo ym3  ynm3  vbn vbp vdd  0 yt_maj3_x1
XM4   hi lo lo hi lo hi ym4  ynm4  vbn vbp vdd  0 yt_maj3_x1
XM5   hi lo lo hi hi lo ym5  ynm5  vbn vbp vdd  0 yt_maj3_x1
XM6   hi lo hi lo lo hi ym6  ynm6  vbn vbp vdd  0 yt_maj3_x1
XM7   hi lo hi lo hi lo ym7  ynm7  vbn vbp vdd  0 yt_maj3_x1

* Three more yt_buf_x1 and 51 more yt_maj3_x1, the latter as eight
* instances of six or nine parallel copies
XD1   hi lo yd1  ynd1  vbn vbp vdd  0 yt_buf_x1
XD2   lo hi yd2  ynd2  vbn vbp vdd  0 yt_buf_x1
XD3   hi lo yd3  ynd3  vbn vbp vdd  0 yt_buf_x1
XR0   lo hi lo hi lo hi yr0  ynr0  vbn vbp vdd  0 yt_maj3_x1 m=6
XR1   lo hi lo hi hi lo yr1  ynr1  vbn vbp vdd  0 yt_maj3_x1 m=6
XR2   lo hi hi lo lo hi yr2  ynr2  vbn vbp vdd  0 yt_maj3_x1 m=6
XR3   lo hi hi lo hi lo yr3  ynr3  vbn vbp vdd  0 yt_maj3_x1 m=6
XR4   hi lo lo hi lo hi yr4  ynr4  vbn vbp vdd  0 yt_maj3_x1 m=6
XR5   hi lo lo hi hi lo yr5  ynr5  vbn vbp vdd  0 yt_maj3_x1 m=6
XR6   hi lo hi lo lo hi yr6  ynr6  vbn vbp vdd  0 yt_maj3_x1 m=6
XR7   hi lo hi lo hi lo yr7  ynr7  vbn vbp vdd  0 yt_maj3_x1 m=9

* ----------------------------------------------------------------------------
* Slope device: a lone pair nMOS, diode-connected, carrying ISS / 10
* ----------------------------------------------------------------------------

* n_n is ID / (gm U_T) at this operating point, which is the slope of ln ID
* against VG that the nslope bench takes. A gate sweep would solve the whole
* row again at every step, and a gate driven to hold the drain at 0.2 V made
* the operating point fail at tt_100p, so the device is diode-connected; at
* the four corners its n_n lay within 0.1 % of the value at a drain of 0.2 V.
IWEAK 0     drain_n {iss / 10}
XMN   drain_n drain_n 0 0 sg13_lv_nmos w={pair_w*1e-6} l={pair_l*1e-6}

.control
set noaskquit

* Swing of each cell, its high output less its low output
op
let swing = v(yb0) - v(ynb0)
echo "swing_cell b0 $&swing"
let swing = v(ynb1) - v(yb1)
echo "swing_cell b1 $&swing"
let swing = v(ynm0) - v(ym0)
echo "swing_cell m0 $&swing"
let swing = v(ynm1) - v(ym1)
echo "swing_cell m1 $&swing"
let swing = v(ynm2) - v(ym2)
echo "swing_cell m2 $&swing"
let swing = v(ym3) - v(ynm3)
echo "swing_cell m3 $&swing"
let swing = v(ynm4) - v(ym4)
echo "swing_cell m4 $&swing"
let swing = v(ym5) - v(ynm5)
echo "swing_cell m5 $&swing"
let swing = v(ym6) - v(ynm6)
echo "swing_cell m6 $&swing"
let swing = v(ym7) - v(ynm7)
echo "swing_cell m7 $&swing"
let vbp_op = v(vbp)
echo "swing_vbp $&vbp_op"

* nMOS slope factor at the same operating point
let drain_current = @n.xmn.nsg13_lv_nmos[ids]
let transconductance = @n.xmn.nsg13_lv_nmos[gm]
let ut = v(thermal)
let n_n = drain_current / (transconductance * ut)
echo "swing_id $&drain_current"
echo "swing_iss $&iss"
echo "swing_nn $&n_n"
echo "swing_ut $&ut"
.endc

.end
