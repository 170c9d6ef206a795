* ============================================================================
* tailleak.sp  Tail current with its gate on VSS, over ISS
* ============================================================================
*
* Each tail is printed as tail_ratio, once per tail, for the row tail_leak,
* and under a name of its own, with its drain voltage, for signoff sim.

.options gmin=1e-15
.csparam iss = {iss}

* ----------------------------------------------------------------------------
* Supplies, input levels and bias tracks
* ----------------------------------------------------------------------------

* VBP at VDD turns the loads off. The outputs are held by the level
* sources in any case, so what a load passes goes into them and never
* reaches VSS: each load's well lies on its own output, and the netlists
* give a well no path to the substrate.
VDD   vdd   0     {vdd}
VHI   hi    0     {vdd}
VLO   lo    0     {vdd - 0.15}
VBN   vbn   0     0
VBP   vbp   0     {vdd}

* ----------------------------------------------------------------------------
* Logic cells with input 1, each on an ammeter at its VSS pin
* ----------------------------------------------------------------------------

* The inputs stand at VDD and VDD - 0.15 V, and Y and Y_N where the loads
* hold them for a 1, at VDD and VDD - 0.15 V. The VSS current is the tail's
* own, since the tail is the only channel to VSS. Beside it the VSS pin
* takes the bulk currents of the nMOS, their drain and source junctions and
* their gate current to the substrate, which were under 5 fA in either cell
* at ff_100p, 3E-5 of the tail, on copies of the CDL in
* tests/tailleak_sim.test. The tail's gate current leaves through VBN.
VSSB  vssb  0     0
XBUF  hi  lo  hi  lo  vbn  vbp  vdd  vssb  yt_buf_x1
VSSM  vssm  0     0
XMAJ  hi  lo  hi  lo  hi  lo  hi  lo  vbn  vbp  vdd  vssm  yt_maj3_x1

* ----------------------------------------------------------------------------
* Bias cell with the IREF node held at VREF and VBN on VSS
* ----------------------------------------------------------------------------

* IREF enters the cell at the drain of MPR1, whose source C1 feeds MT1
* alone, so the IREF pin current is MT1's and what the other devices on the
* IREF node draw. Of those, the gate of MCF is not negligible: its 144 um2
* of thin oxide over VBN took 0.26 ISS of the pin's 2.07 ISS at ff_100p,
* and MT1 1.80 ISS, on a copy of the CDL in tests/tailleak_sim.test. The
* figure is therefore MT1's current with MCF's gate current, which together
* are what the IREF node sinks with VBN on VSS. MSU, off with its gate on
* VREF, took 0.4 % of the pin current there. VBP is left to the cell's own
* amplifier.
VIREF iref  0     {vdd - 0.15}
VREF  vref  0     {vdd - 0.15}
XBIAS iref  vref  vbn  vbpb  vdd  0  yt_bias

.control
set noaskquit
op

* Currents over ISS, drain voltages of the tails
let ratio_buf   = i(vssb) / iss
let ratio_maj3  = i(vssm) / iss
let ratio_bias  = -i(viref) / iss
let vds_buf_mv  = 1000 * v(xbuf.cs)
let vds_maj3_mv = 1000 * v(xmaj.cs)
let vds_bias_mv = 1000 * v(xbias.c1)

echo "tail_ratio = $&ratio_buf"
echo "tail_ratio = $&ratio_maj3"
echo "tail_ratio = $&ratio_bias"
echo "tail_ratio_buf = $&ratio_buf"
echo "tail_ratio_maj3 = $&ratio_maj3"
echo "tail_ratio_bias = $&ratio_bias"
echo "tail_vds_buf_mv = $&vds_buf_mv"
echo "tail_vds_maj3_mv = $&vds_maj3_mv"
echo "tail_vds_bias_mv = $&vds_bias_mv"
.endc

.end
