* ============================================================================
* gain.sp  DC gain of yt_buf_x1 at the crossing
* ============================================================================

* ----------------------------------------------------------------------------
* Device sizes, micrometres, as in gen/params.tcl
* ----------------------------------------------------------------------------

.param pair_w = 0.22
.param pair_l = 0.38
.param tail_w = 0.60
.param tail_l = 8.00
.param load_w = 1.40
.param load_l = 2.80

.options gmin=1e-15
.csparam iss    = {iss}
.csparam weak   = {iss / 10}
.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Thermal voltage at the corner's temperature
* ----------------------------------------------------------------------------

Bthermal  thermal  0  V = 8.617333262e-5 * (temper + 273.15)

* ----------------------------------------------------------------------------
* Slope devices, a lone pair nMOS and a lone load pMOS
* ----------------------------------------------------------------------------

VDD  vdd      0        {vdd}

XMN  drain_n  gate_n   0      0    sg13_lv_nmos  w={pair_w*1e-6}  l={pair_l*1e-6}
VDN  drain_n  0        0.2
VGN  gate_n   0        0

XMP  drain_p  gate_p   vdd    vdd  sg13_lv_pmos  w={load_w*1e-6}  l={load_l*1e-6}
VDP  vdd      drain_p  0.2
VGP  vdd      gate_p   0

* ----------------------------------------------------------------------------
* Replica: one load over one pair device, iss drawn from its source
* ----------------------------------------------------------------------------

XRL  replica_out     replica_gate  vdd             replica_out  sg13_lv_pmos  w={load_w*1e-6}  l={load_l*1e-6}
XRP  replica_out     vdd           replica_source  0            sg13_lv_nmos  w={pair_w*1e-6}  l={pair_l*1e-6}
IRS  replica_source  0             {iss}
VRG  replica_gate    0             0

* ----------------------------------------------------------------------------
* Reference tail, drain held at the replica's source
* ----------------------------------------------------------------------------

XRT  reference_drain  reference_gate  0  0  sg13_lv_nmos  w={tail_w*1e-6}  l={tail_l*1e-6}
VRD  reference_drain  0               0
VRT  reference_gate   0               0

* ----------------------------------------------------------------------------
* Buffer under test, inputs about VDD - 75 mV
* ----------------------------------------------------------------------------

VBN   vbn     0       0
VBP   vbp     0       0
VCM   common  0       {vdd - 0.075}
VIN   input   0       0
EA    a       common  input  0   0.5
EAN   a_n     common  input  0  -0.5
XDUT  a       a_n     y      y_n  vbn  vbp  vdd  0  yt_buf_x1

.control

* nMOS slope in weak inversion, at ID = iss / 10
dc vgn -0.2 0.8 0.001
let current = abs(i(vdn))
let slope   = deriv(ln(current))
meas dc slope_n find slope when current = $&weak
meas dc ut find v(thermal) at = 0.4
let n_n = 1 / (ut * slope_n)
set ut  = $&ut
set n_n = $&n_n

* pMOS slope in weak inversion, at ID = iss / 10
dc vgp -0.2 0.8 0.001
let current = abs(i(vdp))
let slope   = deriv(ln(current))
meas dc slope_p find slope when current = $&weak
let n_p = 1 / ($ut * slope_p)
set n_p = $&n_p

* Replica: VBP for an output of VDD - 150 mV
dc vrg -0.4 $&supply 0.0005
let target = $&supply - 0.15
meas dc vbp_solved    when v(replica_out) = $&target
meas dc common_source find v(replica_source) when v(replica_out) = $&target
set vbp = $&vbp_solved
set common_source = $&common_source

* Reference tail: VBN for iss
alter vrd dc = $common_source
dc vrt -0.2 0.8 0.0005
let current = abs(i(vrd))
meas dc vbn_solved when current = $&iss
set vbn = $&vbn_solved

* Buffer: slope of Y - Y_N where it crosses 0
alter vbp dc = $vbp
alter vbn dc = $vbn
dc vin -0.1 0.1 0.0002
let output = v(y) - v(y_n)
let slope  = deriv(output)
meas dc dc_gain find slope when output = 0

let theory = $n_p / ($n_n * ($n_p - 1))
echo "n_n = $n_n"
echo "n_p = $n_p"
echo "vbp = $vbp"
echo "vbn = $vbn"
echo "theory = $&theory"
.endc

.end
