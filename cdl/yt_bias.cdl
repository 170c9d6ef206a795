* ============================================================================
* yt_bias.cdl  Replica bias: regulated tail mirror and VBP amplifier
* ============================================================================

.SUBCKT yt_bias IREF VREF VBN VBP VDD VSS
* ----------------------------------------------------------------------------
* Reference: pair copy over tail copy, IREF into the pair copy
* ----------------------------------------------------------------------------
MPR1  IREF VDD  C1  VSS  sg13_lv_nmos W=0.22u L=0.38u
MT1   C1   VBN  VSS VSS  sg13_lv_nmos W=0.6u  L=8.0u
* ----------------------------------------------------------------------------
* Replica half-gate: load over pair copy over tail copy, four in parallel
* ----------------------------------------------------------------------------
* Four copies average the replica's own mismatch, which moves the swing of
* every gate on the row at once.
ML2   R2   VBP  VDD R2   sg13_lv_pmos W=1.4u  L=2.8u  m=4
MPR2  R2   VDD  C2  VSS  sg13_lv_nmos W=0.22u L=0.38u m=4
MT2   C2   VBN  VSS VSS  sg13_lv_nmos W=0.6u  L=8.0u  m=4
* ----------------------------------------------------------------------------
* Bias of the pMOS sources and the cascode gates
* ----------------------------------------------------------------------------
MTB   PB   VBN  VSS VSS  sg13_lv_nmos W=0.6u  L=8.0u
MPB   PB   PB   VDD VDD  sg13_lv_pmos W=4.0u  L=2.0u
MTG   CG   VBN  VSS VSS  sg13_lv_nmos W=0.6u  L=8.0u
MCG   CG   CG   VDD VDD  sg13_lv_pmos W=0.2u  L=0.5u
* ----------------------------------------------------------------------------
* Tail regulator: IREF node against VREF, push-pull into VBN
* ----------------------------------------------------------------------------
MN1   P1   IREF TN  VSS  sg13_lv_nmos W=0.15u L=16.0u
MN2   P2   VREF TN  VSS  sg13_lv_nmos W=0.15u L=16.0u
MTN1  TN   VBN  TM  VSS  sg13_lv_nmos W=0.15u L=20.0u
MTN2  TM   VBN  VSS VSS  sg13_lv_nmos W=0.15u L=20.0u
MP1   P1   P1   VDD VDD  sg13_lv_pmos W=2.0u  L=1.0u
MPV   VBN  P1   VDD VDD  sg13_lv_pmos W=2.0u  L=1.0u
MP2   P2   P2   VDD VDD  sg13_lv_pmos W=2.0u  L=1.0u
MP3   N3   P2   VDD VDD  sg13_lv_pmos W=2.0u  L=1.0u
MN3   N3   N3   VSS VSS  sg13_lv_nmos W=0.15u L=20.0u
MN4   VBN  N3   VSS VSS  sg13_lv_nmos W=0.15u L=20.0u
* Start-up path, off once the IREF node has come down to VREF
MSU   VBN  VREF IREF VDD sg13_lv_pmos W=0.15u L=2.0u
* Compensation: gate on VBN over a well on the IREF node
MCF   IREF VBN  IREF IREF sg13_lv_pmos W=12.0u L=12.0u
* ----------------------------------------------------------------------------
* VBP amplifier: folded cascode with diode loads
* ----------------------------------------------------------------------------
MA1   D1   R2   TA  VSS  sg13_lv_nmos W=1.2u  L=16.0u
MA2   D2   VREF TA  VSS  sg13_lv_nmos W=1.2u  L=16.0u
MTA   TA   VBN  VSS VSS  sg13_lv_nmos W=0.6u  L=8.0u
MS1   D1   PB   VDD VDD  sg13_lv_pmos W=4.8u  L=2.0u
MS2   D2   PB   VDD VDD  sg13_lv_pmos W=4.8u  L=2.0u
MC1   O1   CG   D1  VDD  sg13_lv_pmos W=2.2u  L=0.5u
MC2   O2   CG   D2  VDD  sg13_lv_pmos W=2.2u  L=0.5u
MM1   O1   O1   VSS VSS  sg13_lv_nmos W=0.5u  L=20.0u
MM2   O2   O2   VSS VSS  sg13_lv_nmos W=0.5u  L=20.0u
* ----------------------------------------------------------------------------
* Output stage: common source to either rail
* ----------------------------------------------------------------------------
MCS   VBP  O1   VSS VSS  sg13_lv_nmos W=1.0u  L=20.0u
MM3   PD   O2   VSS VSS  sg13_lv_nmos W=1.0u  L=20.0u
MPD   PD   PD   VDD VDD  sg13_lv_pmos W=4.0u  L=2.0u
MPO   VBP  PD   VDD VDD  sg13_lv_pmos W=4.0u  L=2.0u
* ----------------------------------------------------------------------------
* VBP capacitor to VDD
* ----------------------------------------------------------------------------
* It damps the VBP loop where a short row puts little gate capacitance on
* VBP; a row still needs about 20 gates for a margin of 45 degrees at 10 nA.
MCP   VDD  VBP  VDD VDD  sg13_lv_pmos W=9.0u  L=10.0u
.ENDS yt_bias
