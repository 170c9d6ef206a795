* ============================================================================
* delay.sp  Fanout-one delay of yt_buf_x1 and yt_maj3_x1 under yt_bias
* ============================================================================
*
* Each cell drives one copy of itself. The delay runs from the crossing of
* the differential input of the measured stage to that of its output, on a
* rising and a falling edge; the first stage of each chain gives the
* measured stage an edge of a real gate.

.options gmin=1e-15 reltol=1e-5
.csparam iss = {iss}

* ----------------------------------------------------------------------------
* Times, in units of a delay guess of ln2 20 fF 150 mV / ISS
* ----------------------------------------------------------------------------

.param guess = {0.693 * 20e-15 * 0.15 / iss}
.param rise  = {5 * guess}
.param fall  = {25 * guess}
.csparam guess = {guess}

* ----------------------------------------------------------------------------
* Supplies, references and input levels
* ----------------------------------------------------------------------------

VDD   vdd   0     {vdd}
IREF  vdd   iref  {iss}
VREF  vref  0     {vdd - 0.15}
VHI   hi    0     {vdd}
VLO   lo    0     {vdd - 0.15}

* Input edge pair, up at rise and down at fall, each over one guess
VA    a     0     pwl(0 {vdd - 0.15} {rise} {vdd - 0.15} {rise + guess} {vdd}
+                     {fall} {vdd} {fall + guess} {vdd - 0.15})
VAN   an    0     pwl(0 {vdd} {rise} {vdd} {rise + guess} {vdd - 0.15}
+                     {fall} {vdd - 0.15} {fall + guess} {vdd})

* ----------------------------------------------------------------------------
* Bias cell and the two chains
* ----------------------------------------------------------------------------

XBIAS iref  vref  vbn   vbp   vdd   0     yt_bias

* Buffer chain: XB2 measured, XB3 its load
XB1   a   an   yb1  ynb1 vbn vbp vdd 0 yt_buf_x1
XB2   yb1 ynb1 yb2  ynb2 vbn vbp vdd 0 yt_buf_x1
XB3   yb2 ynb2 yb3  ynb3 vbn vbp vdd 0 yt_buf_x1

* Majority chain on input A, with B at 1 and C at 0 so that Y follows A:
* XM2 measured, XM3 its load on A
XM1   a   an   hi lo lo hi ym1 ynm1 vbn vbp vdd 0 yt_maj3_x1
XM2   ym1 ynm1 hi lo lo hi ym2 ynm2 vbn vbp vdd 0 yt_maj3_x1
XM3   ym2 ynm2 hi lo lo hi ym3 ynm3 vbn vbp vdd 0 yt_maj3_x1

.control
set noaskquit
let value = 45 * guess
set stop_at = "$&value"
let value = guess / 40
set step_max = "$&value"
tran $step_max $stop_at 0 $step_max

let buf_in  = v(yb1) - v(ynb1)
let buf_out = v(yb2) - v(ynb2)
meas tran buf_in_rise   when buf_in=0  cross=1
meas tran buf_out_rise  when buf_out=0 cross=1
meas tran buf_in_fall   when buf_in=0  cross=2
meas tran buf_out_fall  when buf_out=0 cross=2
let maj3_in  = v(ym1) - v(ynm1)
let maj3_out = v(ym2) - v(ynm2)
meas tran maj3_in_rise  when maj3_in=0  cross=1
meas tran maj3_out_rise when maj3_out=0 cross=1
meas tran maj3_in_fall  when maj3_in=0  cross=2
meas tran maj3_out_fall when maj3_out=0 cross=2

let buf_rise_ns  = 1e9 * (buf_out_rise - buf_in_rise)
let buf_fall_ns  = 1e9 * (buf_out_fall - buf_in_fall)
let maj3_rise_ns = 1e9 * (maj3_out_rise - maj3_in_rise)
let maj3_fall_ns = 1e9 * (maj3_out_fall - maj3_in_fall)
echo "buf_rise_ns = $&buf_rise_ns"
echo "buf_fall_ns = $&buf_fall_ns"
echo "maj3_rise_ns = $&maj3_rise_ns"
echo "maj3_fall_ns = $&maj3_fall_ns"
.endc

.end
