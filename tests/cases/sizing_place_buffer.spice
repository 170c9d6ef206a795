* ============================================================================
* sizing_place_buffer.spice  A yt_buf_x1 netlist as Magic extracts it
* ============================================================================

* Drain and source stand in either order, as in an extraction, and one
* capacitor stands for the wiring.
.subckt yt_buf_x1 A A_N Y Y_N VBN VBP VDD VSS
X0 Y A_N cs VSS sg13_lv_nmos w=0.15u l=0.25u pre_layout=0
X1 VDD VBP Y_N Y_N sg13_lv_pmos w=1u l=2u pre_layout=0
X2 Y VBP VDD Y sg13_lv_pmos w=1u l=2u pre_layout=0
X3 VSS VBN cs VSS sg13_lv_nmos w=0.6u l=8u pre_layout=0
X4 cs A Y_N VSS sg13_lv_nmos w=0.15u l=0.25u pre_layout=0
Cw0 A A_N 1.491e-17
.ends yt_buf_x1
