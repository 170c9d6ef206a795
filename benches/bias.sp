* ============================================================================
* bias.sp  yt_bias under a 64-gate row: replica, tails, loops, start-up
* ============================================================================
*
* benches/bias.tcl reads the lines that begin with bias_ and the files
* bias_vbn.txt, bias_vbp.txt, bias_range_down.txt and bias_range_up.txt that
* this deck writes in its run folder.

.options gmin=1e-15 reltol=1e-5
.csparam iss    = {iss}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Times, in units of a delay guess of ln2 8 fF 150 mV / ISS
* ----------------------------------------------------------------------------

.param guess = {0.693 * 8e-15 * 0.15 / iss}
.param ramp  = {100 * guess}
.param edge  = {5 * guess}
.param start = 1
.param limited = 0
.csparam guess = {guess}

* ----------------------------------------------------------------------------
* Supplies, references and input levels
* ----------------------------------------------------------------------------

* Each source holds its DC value for op and ac. In tran it starts at that
* value while start is 1, and ramps from zero once start is set to 0. IREF
* then also falls as its node nears VDD, as a pMOS source's current does
* within a few U_T of its supply, once limited is set to 1.
VDD   vdd   0     dc {vdd} pwl(0 {start * vdd} {ramp} {vdd})
BIREF vdd   irefs I = {iss} * ({start} + (1 - {start}) * min(time / {ramp}, 1))
+                     * (1 - {limited} * exp(-max(v(vdd) - v(irefs), 0) / 0.025693))
VIREF irefs iref  0
BREF  vref0 0     V = max(v(vdd) - 0.15, 0)
VRAC  vref  vref0 dc 0 ac 0
BHI   hi    0     V = v(vdd)
BLO   lo    0     V = max(v(vdd) - 0.15, 0)

* ----------------------------------------------------------------------------
* Bias cell, with ammeters on its supply and tracks and a test current into VBP
* ----------------------------------------------------------------------------

XBIAS iref  vref  vbn   vbpb  vddb  0     yt_bias
VSUP  vdd   vddb  0
VPIN  vbpb  vbp   0
VROW  vbp   vbpr  0
VROWN vbn   vbnr  0
IINJ  0     vbp   dc 0 ac 0

* ----------------------------------------------------------------------------
* Row of 64 gates
* ----------------------------------------------------------------------------

* Measured tails: yt_buf_x1 in both states, yt_maj3_x1 in all eight vectors
VSB0  vdd   sb0  0
XB0   hi lo yb0  ynb0  vbnr vbpr sb0  0 yt_buf_x1
VSB1  vdd   sb1  0
XB1   lo hi yb1  ynb1  vbnr vbpr sb1  0 yt_buf_x1
VSM0  vdd   sm0  0
XM0   lo hi lo hi lo hi ym0  ynm0  vbnr vbpr sm0  0 yt_maj3_x1
VSM1  vdd   sm1  0
XM1   lo hi lo hi hi lo ym1  ynm1  vbnr vbpr sm1  0 yt_maj3_x1
VSM2  vdd   sm2  0
XM2   lo hi hi lo lo hi ym2  ynm2  vbnr vbpr sm2  0 yt_maj3_x1
VSM3  vdd   sm3  0
XM3   lo hi hi lo hi lo ym3  ynm3  vbnr vbpr sm3  0 yt_maj3_x1
VSM4  vdd   sm4  0
XM4   hi lo lo hi lo hi ym4  ynm4  vbnr vbpr sm4  0 yt_maj3_x1
VSM5  vdd   sm5  0
XM5   hi lo lo hi hi lo ym5  ynm5  vbnr vbpr sm5  0 yt_maj3_x1
VSM6  vdd   sm6  0
XM6   hi lo hi lo lo hi ym6  ynm6  vbnr vbpr sm6  0 yt_maj3_x1
VSM7  vdd   sm7  0
XM7   hi lo hi lo hi lo ym7  ynm7  vbnr vbpr sm7  0 yt_maj3_x1

* Delay chain: an edge into XD1, XD2 measured, XD3 its fanout of one
BDA   da    0     V = v(lo) + 0.15 * min(max((time - {edge}) / {guess}, 0), 1)
BDAN  dan   0     V = v(hi) - 0.15 * min(max((time - {edge}) / {guess}, 0), 1)
XD1   da  dan  yd1 ynd1 vbnr vbpr vdd  0 yt_buf_x1
XD2   yd1 ynd1 yd2 ynd2 vbnr vbpr vdd  0 yt_buf_x1
XD3   yd2 ynd2 yd3 ynd3 vbnr vbpr vdd  0 yt_buf_x1

* The other 51 gates, as eight instances of six or nine parallel copies
XR0   lo hi lo hi lo hi yr0  ynr0  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR1   lo hi lo hi hi lo yr1  ynr1  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR2   lo hi hi lo lo hi yr2  ynr2  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR3   lo hi hi lo hi lo yr3  ynr3  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR4   hi lo lo hi lo hi yr4  ynr4  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR5   hi lo lo hi hi lo yr5  ynr5  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR6   hi lo hi lo lo hi yr6  ynr6  vbnr vbpr vdd  0 yt_maj3_x1 m=6
XR7   hi lo hi lo hi lo yr7  ynr7  vbnr vbpr vdd  0 yt_maj3_x1 m=9

* ----------------------------------------------------------------------------
* Second bias cell for the amplifier's range: VBN held, VREF driven
* ----------------------------------------------------------------------------

* A supply of its own keeps this cell out of the start-up ramp.
VDDR  vddr  0     {vdd}
IRNG  vddr  irng  {iss}
VRNG  vrng  0     {vdd - 0.15}
VHOLD vbnh  0     0.1
XRNG  irng  vrng  vbnh  vbph  vddr  0     yt_bias

.control
set noaskquit

* Operating point
op
let replica = 1000 * (v(xbias.r2) - v(vref))
let vbn_op  = v(vbn)
let vbp_op  = v(vbp)
echo "bias_replica_mv $&replica"
echo "bias_vbn_v $&vbn_op"
echo "bias_vbp_v $&vbp_op"
echo "bias_vdd_v $&supply"
echo "bias_iref_a $&iss"
let supply_current = i(vsup)
echo "bias_supply_a $&supply_current"
foreach cell b0 b1 m0 m1 m2 m3 m4 m5 m6 m7
  let tail = i(vs$cell)
  echo "bias_tail $cell $&tail"
end

* VBP range: VREF of the second cell swept with its VBN held, from its
* operating point down to 0 V and up to VDD, so that each sweep starts where
* the cell's operating point lies
alter vhold dc = $&vbn_op
let value = supply - 0.15
set from = "$&value"
dc vrng $from 0 -0.005
let error = 1000 * (v(xrng.r2) - v(vrng))
let level = v(vbph)
wrdata bias_range_down.txt error level
dc vrng $from $&supply 0.005
let error = 1000 * (v(xrng.r2) - v(vrng))
let level = v(vbph)
wrdata bias_range_up.txt error level

* VBN row: a test voltage on VREF moves VBN, and the current into the row
* gives the row's capacitance on VBN; benches/bias.tcl breaks the VBN loop
* itself at the regulator's input in a copy of the cell
alter @vrac[acmag] = 1
ac dec 10 1e-2 1e8
wrdata bias_vbn.txt v(vbn) i(vrown)

* VBP loop: a test current into VBP, split between the pin and the row
alter @vrac[acmag] = 0
alter @iinj[acmag] = $&iss
ac dec 10 1e-2 1e8
wrdata bias_vbp.txt v(vbp) i(vpin) i(vrow)

* Gate delay at fanout one, between the crossings of XD1 and XD2
let value = 20 * guess
set stop_at = "$&value"
let value = guess / 20
set step_max = "$&value"
tran $step_max $stop_at 0 $step_max
let first  = v(yd1) - v(ynd1)
let second = v(yd2) - v(ynd2)
meas tran cross_first  when first=0  cross=1
meas tran cross_second when second=0 cross=1
let delay = cross_second - cross_first
echo "bias_delay_s $&delay"
let value = 100 * guess
set ramp_end = "$&value"
let value = 100 * guess + 1000 * delay
set settled = "$&value"
let value = 100 * guess + 1100 * delay
set stop_at = "$&value"
let value = delay
set step = "$&value"
let value = 5 * delay
set step_max = "$&value"

* Start-up: supply and IREF ramp from zero, IREF limited by its supply,
* then 1000 delays; the edge is moved out of the run
alterparam start = 0
alterparam limited = 1
alterparam edge = 1
reset
tran $step $stop_at 0 $step_max
let error = 1000 * (v(xbias.r2) - v(vref))
meas tran startup find error at=$settled
meas tran startup_vbn find v(vbn) at=$settled
let reference = i(viref)
meas tran startup_iref find reference at=$settled
echo "bias_settled_s $settled"
echo "bias_stop_s $stop_at"
echo "bias_startup_mv $&startup"
echo "bias_startup_vbn_v $&startup_vbn"
echo "bias_startup_iref_a $&startup_iref"
foreach cell b0 b1 m0 m1 m2 m3 m4 m5 m6 m7
  let tail = i(vs$cell)
  meas tran startup_tail find tail at=$settled
  echo "bias_startup_tail $cell $&startup_tail"
end
.endc

.end
