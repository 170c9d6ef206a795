* ============================================================================
* swing.sp  Swing of every logic cell output under yt_bias
* ============================================================================
*
* benches/swing.tcl reads the lines that begin with swing_. The cells stand
* in a row of 64 gates, since the row's load gates leak into VBP. The cells
* take their levels from the operating point, and the self-fed rings theirs
* from a transient that starts them in their states.

.options gmin=1e-15 reltol=1e-5
.csparam iss = {iss}

* ----------------------------------------------------------------------------
* Device sizes of the slope devices, micrometres, as in gen/params.tcl
* ----------------------------------------------------------------------------

* The pair of yt_buf_x1 and one finger of each level of yt_maj3_x1, since
* any output may drive any of these inputs
.param pair_w   = 0.22
.param pair_l   = 0.38
.param level1_w = 0.34
.param level1_l = 0.49
.param level2_w = 0.15
.param level2_l = 0.69
.param level3_w = 0.43
.param level3_l = 0.65

* ----------------------------------------------------------------------------
* Ring settling time, in units of a delay guess of ln2 20 fF 150 mV / ISS
* ----------------------------------------------------------------------------

* A released ring is sampled every two guesses for 400; benches/swing.tcl
* takes a ring that moved more than 0.1 mV over the second half for
* unsettled.
.param guess  = {0.693 * 20e-15 * 0.15 / iss}
.param grid   = {2 * guess}
.param settle = {400 * guess}
.csparam grid   = {grid}
.csparam settle = {settle}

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

* VBN and VBP held through the transient at their operating point: the
* rings' settling is measured, not the bias loops', which are a hundred
* gate delays slow, and a ring that loses its state under mismatch would
* otherwise disturb the bias of every other ring.
CHOLDN vbn   0     1e-6
CHOLDP vbp   0     1e-6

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

* ----------------------------------------------------------------------------
* Self-fed rings, each closed without inversion
* ----------------------------------------------------------------------------

* Each stage takes Y and Y_N of the stage before; a maj3 ring takes them on
* two inputs and swapped on the third, the complement, so that its stages
* pass the state on. The operating point holds each ring's outputs in its
* state, 0 or 1, and the ring is then let go in a transient and settles
* to the level at which each stage gives back the swing it is fed. A ring
* whose gain cannot hold its state settles at zero swing, or under mismatch
* may fall into the other state, which reads as a negative swing.
*
* The hold is a conductance that falls to zero, since neither of ngspice's
* own ways held the states: .nodeset levels were lost in the gmin stepping
* that the row needs at tt_10n, where every ring then sat at zero swing, and
* .ic clamps at 1e10 S left the operating point of a mismatch sample at
* tt_100p unsolved. uic starts the PSP devices' inner gate nodes at 0 V.
*
* Two stages per ring: in a ring of like stages every stage settles at the
* same level whatever their number, so a longer ring would add instances
* without moving the level, and two is the least number in which each stage
* is driven by another gate.

* yt_buf_x1 in state 0 and in state 1
XCBUF0_1 buf0_y2    buf0_yn2   buf0_y1    buf0_yn1   vbn vbp vdd 0 yt_buf_x1
XCBUF0_2 buf0_y1    buf0_yn1   buf0_y2    buf0_yn2   vbn vbp vdd 0 yt_buf_x1
XCBUF1_1 buf1_y2    buf1_yn2   buf1_y1    buf1_yn1   vbn vbp vdd 0 yt_buf_x1
XCBUF1_2 buf1_y1    buf1_yn1   buf1_y2    buf1_yn2   vbn vbp vdd 0 yt_buf_x1

* yt_maj3_x1 with the complement on A
XCMA0_1  maj3a0_yn2 maj3a0_y2  maj3a0_y2  maj3a0_yn2 maj3a0_y2  maj3a0_yn2
+        maj3a0_y1  maj3a0_yn1 vbn vbp vdd 0 yt_maj3_x1
XCMA0_2  maj3a0_yn1 maj3a0_y1  maj3a0_y1  maj3a0_yn1 maj3a0_y1  maj3a0_yn1
+        maj3a0_y2  maj3a0_yn2 vbn vbp vdd 0 yt_maj3_x1
XCMA1_1  maj3a1_yn2 maj3a1_y2  maj3a1_y2  maj3a1_yn2 maj3a1_y2  maj3a1_yn2
+        maj3a1_y1  maj3a1_yn1 vbn vbp vdd 0 yt_maj3_x1
XCMA1_2  maj3a1_yn1 maj3a1_y1  maj3a1_y1  maj3a1_yn1 maj3a1_y1  maj3a1_yn1
+        maj3a1_y2  maj3a1_yn2 vbn vbp vdd 0 yt_maj3_x1

* yt_maj3_x1 with the complement on B
XCMB0_1  maj3b0_y2  maj3b0_yn2 maj3b0_yn2 maj3b0_y2  maj3b0_y2  maj3b0_yn2
+        maj3b0_y1  maj3b0_yn1 vbn vbp vdd 0 yt_maj3_x1
XCMB0_2  maj3b0_y1  maj3b0_yn1 maj3b0_yn1 maj3b0_y1  maj3b0_y1  maj3b0_yn1
+        maj3b0_y2  maj3b0_yn2 vbn vbp vdd 0 yt_maj3_x1
XCMB1_1  maj3b1_y2  maj3b1_yn2 maj3b1_yn2 maj3b1_y2  maj3b1_y2  maj3b1_yn2
+        maj3b1_y1  maj3b1_yn1 vbn vbp vdd 0 yt_maj3_x1
XCMB1_2  maj3b1_y1  maj3b1_yn1 maj3b1_yn1 maj3b1_y1  maj3b1_y1  maj3b1_yn1
+        maj3b1_y2  maj3b1_yn2 vbn vbp vdd 0 yt_maj3_x1

* yt_maj3_x1 with the complement on C
XCMC0_1  maj3c0_y2  maj3c0_yn2 maj3c0_y2  maj3c0_yn2 maj3c0_yn2 maj3c0_y2
+        maj3c0_y1  maj3c0_yn1 vbn vbp vdd 0 yt_maj3_x1
XCMC0_2  maj3c0_y1  maj3c0_yn1 maj3c0_y1  maj3c0_yn1 maj3c0_yn1 maj3c0_y1
+        maj3c0_y2  maj3c0_yn2 vbn vbp vdd 0 yt_maj3_x1
XCMC1_1  maj3c1_y2  maj3c1_yn2 maj3c1_y2  maj3c1_yn2 maj3c1_yn2 maj3c1_y2
+        maj3c1_y1  maj3c1_yn1 vbn vbp vdd 0 yt_maj3_x1
XCMC1_2  maj3c1_y1  maj3c1_yn1 maj3c1_y1  maj3c1_yn1 maj3c1_yn1 maj3c1_y1
+        maj3c1_y2  maj3c1_yn2 vbn vbp vdd 0 yt_maj3_x1

* States 0 and 1: each ring output is held at its level in the ring's
* state, VDD or VDD - 150 mV, through a conductance of 10 ISS / 150 mV,
* until VHOLD falls to zero one guess into the transient. Holds on the
* stages' swings alone, or of 100 or 1000 ISS / 150 mV, left the operating
* point of a mismatch sample at tt_100p unsolved in this step's runs; this
* one solved all 30 samples at tt_10n and at tt_100p.
.param hold_g    = {10 * iss / 0.15}
.param hold_high = {vdd}
.param hold_low  = {vdd - 0.15}
VHOLD   hold  0 dc 1 pwl(0 1 {guess} 0)
BHOLD0  buf0_y1     0 I = v(hold) * {hold_g} * (v(buf0_y1)     - {hold_low})
BHOLD1  buf0_yn1    0 I = v(hold) * {hold_g} * (v(buf0_yn1)    - {hold_high})
BHOLD2  buf0_y2     0 I = v(hold) * {hold_g} * (v(buf0_y2)     - {hold_low})
BHOLD3  buf0_yn2    0 I = v(hold) * {hold_g} * (v(buf0_yn2)    - {hold_high})
BHOLD4  buf1_y1     0 I = v(hold) * {hold_g} * (v(buf1_y1)     - {hold_high})
BHOLD5  buf1_yn1    0 I = v(hold) * {hold_g} * (v(buf1_yn1)    - {hold_low})
BHOLD6  buf1_y2     0 I = v(hold) * {hold_g} * (v(buf1_y2)     - {hold_high})
BHOLD7  buf1_yn2    0 I = v(hold) * {hold_g} * (v(buf1_yn2)    - {hold_low})
BHOLD8  maj3a0_y1   0 I = v(hold) * {hold_g} * (v(maj3a0_y1)   - {hold_low})
BHOLD9  maj3a0_yn1  0 I = v(hold) * {hold_g} * (v(maj3a0_yn1)  - {hold_high})
BHOLD10 maj3a0_y2   0 I = v(hold) * {hold_g} * (v(maj3a0_y2)   - {hold_low})
BHOLD11 maj3a0_yn2  0 I = v(hold) * {hold_g} * (v(maj3a0_yn2)  - {hold_high})
BHOLD12 maj3a1_y1   0 I = v(hold) * {hold_g} * (v(maj3a1_y1)   - {hold_high})
BHOLD13 maj3a1_yn1  0 I = v(hold) * {hold_g} * (v(maj3a1_yn1)  - {hold_low})
BHOLD14 maj3a1_y2   0 I = v(hold) * {hold_g} * (v(maj3a1_y2)   - {hold_high})
BHOLD15 maj3a1_yn2  0 I = v(hold) * {hold_g} * (v(maj3a1_yn2)  - {hold_low})
BHOLD16 maj3b0_y1   0 I = v(hold) * {hold_g} * (v(maj3b0_y1)   - {hold_low})
BHOLD17 maj3b0_yn1  0 I = v(hold) * {hold_g} * (v(maj3b0_yn1)  - {hold_high})
BHOLD18 maj3b0_y2   0 I = v(hold) * {hold_g} * (v(maj3b0_y2)   - {hold_low})
BHOLD19 maj3b0_yn2  0 I = v(hold) * {hold_g} * (v(maj3b0_yn2)  - {hold_high})
BHOLD20 maj3b1_y1   0 I = v(hold) * {hold_g} * (v(maj3b1_y1)   - {hold_high})
BHOLD21 maj3b1_yn1  0 I = v(hold) * {hold_g} * (v(maj3b1_yn1)  - {hold_low})
BHOLD22 maj3b1_y2   0 I = v(hold) * {hold_g} * (v(maj3b1_y2)   - {hold_high})
BHOLD23 maj3b1_yn2  0 I = v(hold) * {hold_g} * (v(maj3b1_yn2)  - {hold_low})
BHOLD24 maj3c0_y1   0 I = v(hold) * {hold_g} * (v(maj3c0_y1)   - {hold_low})
BHOLD25 maj3c0_yn1  0 I = v(hold) * {hold_g} * (v(maj3c0_yn1)  - {hold_high})
BHOLD26 maj3c0_y2   0 I = v(hold) * {hold_g} * (v(maj3c0_y2)   - {hold_low})
BHOLD27 maj3c0_yn2  0 I = v(hold) * {hold_g} * (v(maj3c0_yn2)  - {hold_high})
BHOLD28 maj3c1_y1   0 I = v(hold) * {hold_g} * (v(maj3c1_y1)   - {hold_high})
BHOLD29 maj3c1_yn1  0 I = v(hold) * {hold_g} * (v(maj3c1_yn1)  - {hold_low})
BHOLD30 maj3c1_y2   0 I = v(hold) * {hold_g} * (v(maj3c1_y2)   - {hold_high})
BHOLD31 maj3c1_yn2  0 I = v(hold) * {hold_g} * (v(maj3c1_yn2)  - {hold_low})

* ----------------------------------------------------------------------------
* Filler gates
* ----------------------------------------------------------------------------

* The row holds 64 gates: the ten measured cells, the 16 ring stages and 38
* yt_maj3_x1 as eight instances of four or five parallel copies, so that it
* holds six yt_buf_x1 and 58 yt_maj3_x1. The rings took the places of the
* three filler yt_buf_x1 and 13 filler yt_maj3_x1, one of which stands for
* the fourth ring buffer.
XR0   lo hi lo hi lo hi yr0  ynr0  vbn vbp vdd  0 yt_maj3_x1 m=5
XR1   lo hi lo hi hi lo yr1  ynr1  vbn vbp vdd  0 yt_maj3_x1 m=5
XR2   lo hi hi lo lo hi yr2  ynr2  vbn vbp vdd  0 yt_maj3_x1 m=5
XR3   lo hi hi lo hi lo yr3  ynr3  vbn vbp vdd  0 yt_maj3_x1 m=5
XR4   hi lo lo hi lo hi yr4  ynr4  vbn vbp vdd  0 yt_maj3_x1 m=5
XR5   hi lo lo hi hi lo yr5  ynr5  vbn vbp vdd  0 yt_maj3_x1 m=5
XR6   hi lo hi lo lo hi yr6  ynr6  vbn vbp vdd  0 yt_maj3_x1 m=4
XR7   hi lo hi lo hi lo yr7  ynr7  vbn vbp vdd  0 yt_maj3_x1 m=4

* ----------------------------------------------------------------------------
* Slope devices: each input nMOS alone, diode-connected, carrying ISS / 10
* ----------------------------------------------------------------------------

* n_n is ID / (gm U_T) at this operating point, which is the slope of ln ID
* against VG that the nslope bench takes. A gate sweep would solve the whole
* row again at every step, and a gate driven to hold the drain at 0.2 V made
* the operating point fail at tt_100p, so the device is diode-connected; at
* the four corners its n_n lay within 0.1 % of the value at a drain of 0.2 V.
* The mark takes the greatest of the four slope factors. A short finger
* has the larger n_n, so a mark from the buffer pair alone would be low for
* an output that drives a maj3 level.
IWEAK  0     drain_n  {iss / 10}
XMN    drain_n  drain_n  0 0 sg13_lv_nmos w={pair_w*1e-6}   l={pair_l*1e-6}
IWEAK1 0     drain_n1 {iss / 10}
XMN1   drain_n1 drain_n1 0 0 sg13_lv_nmos w={level1_w*1e-6} l={level1_l*1e-6}
IWEAK2 0     drain_n2 {iss / 10}
XMN2   drain_n2 drain_n2 0 0 sg13_lv_nmos w={level2_w*1e-6} l={level2_l*1e-6}
IWEAK3 0     drain_n3 {iss / 10}
XMN3   drain_n3 drain_n3 0 0 sg13_lv_nmos w={level3_w*1e-6} l={level3_l*1e-6}

.control
set noaskquit

* Operating point with the rings held in their states, then the rings
* released
set step = "$&grid"
set stop_at = "$&settle"
tran $step $stop_at
linearize
let last = length(time) - 1
let half = floor(last / 2)

* Swing of each cell in the operating point, its high output less its low
* output
let swing = v(yb0)[0] - v(ynb0)[0]
echo "swing_cell b0 $&swing"
let swing = v(ynb1)[0] - v(yb1)[0]
echo "swing_cell b1 $&swing"
let swing = v(ynm0)[0] - v(ym0)[0]
echo "swing_cell m0 $&swing"
let swing = v(ynm1)[0] - v(ym1)[0]
echo "swing_cell m1 $&swing"
let swing = v(ynm2)[0] - v(ym2)[0]
echo "swing_cell m2 $&swing"
let swing = v(ym3)[0] - v(ynm3)[0]
echo "swing_cell m3 $&swing"
let swing = v(ynm4)[0] - v(ym4)[0]
echo "swing_cell m4 $&swing"
let swing = v(ym5)[0] - v(ynm5)[0]
echo "swing_cell m5 $&swing"
let swing = v(ym6)[0] - v(ynm6)[0]
echo "swing_cell m6 $&swing"
let swing = v(ym7)[0] - v(ynm7)[0]
echo "swing_cell m7 $&swing"
let vbp_op = v(vbp)[0]
echo "swing_vbp $&vbp_op"

* nMOS slope factors, whose devices no other part of the bench moves
let ut = v(thermal)[0]
echo "swing_iss $&iss"
echo "swing_ut $&ut"
let drain_current = @n.xmn.nsg13_lv_nmos[ids]
let transconductance = @n.xmn.nsg13_lv_nmos[gm]
let n_n = drain_current / (transconductance * ut)
echo "swing_slope pair $&n_n $&drain_current"
let drain_current = @n.xmn1.nsg13_lv_nmos[ids]
let transconductance = @n.xmn1.nsg13_lv_nmos[gm]
let n_n = drain_current / (transconductance * ut)
echo "swing_slope level1 $&n_n $&drain_current"
let drain_current = @n.xmn2.nsg13_lv_nmos[ids]
let transconductance = @n.xmn2.nsg13_lv_nmos[gm]
let n_n = drain_current / (transconductance * ut)
echo "swing_slope level2 $&n_n $&drain_current"
let drain_current = @n.xmn3.nsg13_lv_nmos[ids]
let transconductance = @n.xmn3.nsg13_lv_nmos[gm]
let n_n = drain_current / (transconductance * ut)
echo "swing_slope level3 $&n_n $&drain_current"

* Swing of each ring in the sense of its state, the least over its stages,
* at the end of the run and at its middle
foreach state 0 1
  let sense = 2 * $state - 1
  foreach pattern buf maj3a maj3b maj3c
    set ring = {$pattern}{$state}
    let stage1 = sense * (v({$ring}_y1) - v({$ring}_yn1))
    let stage2 = sense * (v({$ring}_y2) - v({$ring}_yn2))
    let least = stage1 - (stage1 - stage2) * (stage2 lt stage1)
    let settled = least[last]
    let middle = least[half]
    echo "swing_ring $ring $&settled $&middle"
  end
end
.endc

.end
