* ============================================================================
* yt_maj3_x1.cdl  STSCL majority gate, Y = maj(A, B, C), at the defaults
* ============================================================================
*
* Each device of a level is one finger at the defaults (level1_series,
* level2_series and level3_series 1). A device of N fingers in series is
* written as N M lines of one finger's W and L under a comment that it is
* drawn as N fingers in series: for MA, MA_1 to MA_N from its drain to its
* source, joined by the inner nets MA_S1 to MA_S(N-1).

.SUBCKT yt_maj3_x1 A A_N B B_N C C_N Y Y_N VBN VBP VDD VSS
* Tail on VBN
MT    CS  VBN VSS VSS sg13_lv_nmos W=0.62u L=8.0u
* First level: A
MA    NA  A   CS  VSS sg13_lv_nmos W=0.4u  L=0.2u
MAN   NAN A_N CS  VSS sg13_lv_nmos W=0.4u  L=0.2u
* Second level: B under A, and B under A_N
MB1   Y_N B   NA  VSS sg13_lv_nmos W=0.25u L=0.25u
MB1N  M   B_N NA  VSS sg13_lv_nmos W=0.25u L=0.25u
MB2   M   B   NAN VSS sg13_lv_nmos W=0.25u L=0.25u
MB2N  Y   B_N NAN VSS sg13_lv_nmos W=0.25u L=0.25u
* Third level: C on the merged node
MC    Y_N C   M   VSS sg13_lv_nmos W=0.25u L=0.3u
MCN   Y   C_N M   VSS sg13_lv_nmos W=0.25u L=0.3u
* Loads on VBP, each well tied to its drain
ML1   Y_N VBP VDD Y_N sg13_lv_pmos W=1.0u  L=2.25u
ML2   Y   VBP VDD Y   sg13_lv_pmos W=1.0u  L=2.25u
.ENDS yt_maj3_x1
