* ============================================================================
* yt_fill.cdl  Filler and spacer with rails and bias tracks
* ============================================================================

.SUBCKT yt_fill VBN VBP VDD VSS
.ENDS yt_fill
