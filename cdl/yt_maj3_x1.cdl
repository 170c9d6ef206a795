* ============================================================================
* yt_maj3_x1.cdl  STSCL majority gate, Y = maj(A, B, C), at the defaults
* ============================================================================
*
* Each device of a level is drawn as three fingers in series (level1_series,
* level2_series and level3_series 3), written as three M lines of one
* finger's W and L: for MA, MA_1 to MA_3 from its drain to its source,
* joined by the inner nets MA_S1 and MA_S2.

.SUBCKT yt_maj3_x1 A A_N B B_N C C_N Y Y_N VBN VBP VDD VSS
* Tail on VBN
MT      CS      VBN  VSS     VSS sg13_lv_nmos W=0.62u L=8.0u
* First level: A
* MA drawn as 3 fingers in series, each W=0.34u L=0.49u
MA_1    NA      A    MA_S1   VSS sg13_lv_nmos W=0.34u L=0.49u
MA_2    MA_S1   A    MA_S2   VSS sg13_lv_nmos W=0.34u L=0.49u
MA_3    MA_S2   A    CS      VSS sg13_lv_nmos W=0.34u L=0.49u
* MAN drawn as 3 fingers in series, each W=0.34u L=0.49u
MAN_1   NAN     A_N  MAN_S1  VSS sg13_lv_nmos W=0.34u L=0.49u
MAN_2   MAN_S1  A_N  MAN_S2  VSS sg13_lv_nmos W=0.34u L=0.49u
MAN_3   MAN_S2  A_N  CS      VSS sg13_lv_nmos W=0.34u L=0.49u
* Second level: B under A, and B under A_N
* MB1 drawn as 3 fingers in series, each W=0.15u L=0.69u
MB1_1   Y_N     B    MB1_S1  VSS sg13_lv_nmos W=0.15u L=0.69u
MB1_2   MB1_S1  B    MB1_S2  VSS sg13_lv_nmos W=0.15u L=0.69u
MB1_3   MB1_S2  B    NA      VSS sg13_lv_nmos W=0.15u L=0.69u
* MB1N drawn as 3 fingers in series, each W=0.15u L=0.69u
MB1N_1  M       B_N  MB1N_S1 VSS sg13_lv_nmos W=0.15u L=0.69u
MB1N_2  MB1N_S1 B_N  MB1N_S2 VSS sg13_lv_nmos W=0.15u L=0.69u
MB1N_3  MB1N_S2 B_N  NA      VSS sg13_lv_nmos W=0.15u L=0.69u
* MB2 drawn as 3 fingers in series, each W=0.15u L=0.69u
MB2_1   M       B    MB2_S1  VSS sg13_lv_nmos W=0.15u L=0.69u
MB2_2   MB2_S1  B    MB2_S2  VSS sg13_lv_nmos W=0.15u L=0.69u
MB2_3   MB2_S2  B    NAN     VSS sg13_lv_nmos W=0.15u L=0.69u
* MB2N drawn as 3 fingers in series, each W=0.15u L=0.69u
MB2N_1  Y       B_N  MB2N_S1 VSS sg13_lv_nmos W=0.15u L=0.69u
MB2N_2  MB2N_S1 B_N  MB2N_S2 VSS sg13_lv_nmos W=0.15u L=0.69u
MB2N_3  MB2N_S2 B_N  NAN     VSS sg13_lv_nmos W=0.15u L=0.69u
* Third level: C on the merged node
* MC drawn as 3 fingers in series, each W=0.43u L=0.65u
MC_1    Y_N     C    MC_S1   VSS sg13_lv_nmos W=0.43u L=0.65u
MC_2    MC_S1   C    MC_S2   VSS sg13_lv_nmos W=0.43u L=0.65u
MC_3    MC_S2   C    M       VSS sg13_lv_nmos W=0.43u L=0.65u
* MCN drawn as 3 fingers in series, each W=0.43u L=0.65u
MCN_1   Y       C_N  MCN_S1  VSS sg13_lv_nmos W=0.43u L=0.65u
MCN_2   MCN_S1  C_N  MCN_S2  VSS sg13_lv_nmos W=0.43u L=0.65u
MCN_3   MCN_S2  C_N  M       VSS sg13_lv_nmos W=0.43u L=0.65u
* Loads on VBP, each well tied to its drain
ML1     Y_N     VBP  VDD     Y_N sg13_lv_pmos W=1.4u L=3.11u
ML2     Y       VBP  VDD     Y   sg13_lv_pmos W=1.4u L=3.11u
.ENDS yt_maj3_x1
