* ============================================================================
* yt_buf_x1.cdl  STSCL buffer, Y = A, at the generator defaults
* ============================================================================

.SUBCKT yt_buf_x1 A A_N Y Y_N VBN VBP VDD VSS
* Tail on VBN
MT   CS  VBN VSS VSS sg13_lv_nmos W=0.6u  L=8.0u
* Source-coupled pair
M1   Y_N A   CS  VSS sg13_lv_nmos W=0.22u L=0.38u
M2   Y   A_N CS  VSS sg13_lv_nmos W=0.22u L=0.38u
* Loads on VBP, each well tied to its drain
ML1  Y_N VBP VDD Y_N sg13_lv_pmos W=1.4u  L=2.8u
ML2  Y   VBP VDD Y   sg13_lv_pmos W=1.4u  L=2.8u
.ENDS yt_buf_x1
