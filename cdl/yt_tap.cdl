* ============================================================================
* yt_tap.cdl  Well and substrate tie cell
* ============================================================================

.SUBCKT yt_tap VBN VBP VDD VSS
.ENDS yt_tap
