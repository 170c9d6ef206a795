* ============================================================================
* nslope.sp  Weak-inversion slope factor of the nMOS and pMOS
* ============================================================================

* ----------------------------------------------------------------------------
* Load size, micrometres, as in gen/params.tcl
* ----------------------------------------------------------------------------

.param load_w = 1.40
.param load_l = 2.80

.options gmin=1e-15
.csparam iss = {iss}
.csparam weak = {iss / 10}

* ----------------------------------------------------------------------------
* Thermal voltage at the corner's temperature
* ----------------------------------------------------------------------------

Bthermal  thermal  0  V = 8.617333262e-5 * (temper + 273.15)

* ----------------------------------------------------------------------------
* Pair nMOS as drawn: the A device of yt_buf_x1, VDS 0.2 V
* ----------------------------------------------------------------------------

* The tail's gate stands at 1.2 V, so that the tail is a closed switch under
* the pair; the slope is taken against the pair's own gate-source voltage, so
* that the few hundred microvolts across the tail do not enter it. The cell's
* VDD and VBP are held with both outputs at 0.2 V, since a load with its
* source at VDD leaks a few pA into the measured drain through its channel
* and its forward-biased well, which moved n_n by 5 % at 100 pA.
VDD   vdd      0  {vdd}
VGN   gate_n   0  0
VAN   gate_off 0  0
VTL   tail     0  1.2
VYN   drain_n  0  0.2
VY    drain_y  0  0.2
VHL   hold     0  0.2
XDUT  gate_n  gate_off  drain_y  drain_n  tail  hold  hold  0  yt_buf_x1

* ----------------------------------------------------------------------------
* Load pMOS, source and bulk at VDD, VSD 0.2 V
* ----------------------------------------------------------------------------

XMP  drain_p  gate_p   vdd    vdd  sg13_lv_pmos  w={load_w*1e-6}  l={load_l*1e-6}
VDP  vdd      drain_p  0.2
VGP  vdd      gate_p   0

.control

* nMOS slope in weak inversion, at ID = iss / 10
dc vgn -0.3 0.8 0.001
let current = abs(i(vyn))
let gate_source = v(gate_n) - v(xdut.cs)
let slope   = deriv(ln(current)) / deriv(gate_source)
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

echo "n_n = $n_n"
echo "n_p = $n_p"
.endc

.end
