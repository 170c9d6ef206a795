* ============================================================================
* cells.sp  Schematic yt_buf_x1 and yt_maj3_x1 at the study's sizes
* ============================================================================
*
* The devices and nets of cdl/yt_buf_x1.cdl and cdl/yt_maj3_x1.cdl, with every
* size taken from the parameters that study/sizing.tcl writes into each deck.
* The CDL has no junction of the load islands, so each output takes one here
* from the parameters junction_buf and junction_maj3, the junction in farads
* of the candidate's own drawn islands.
*
* Each device takes its mismatch switch mm_ok from the deck parameter of its
* group: mm_tail, mm_pair, mm_level1, mm_level2, mm_level3 and mm_load. The
* decomposition of the study turns one group on at a time.

.subckt yt_buf_x1 A A_N Y Y_N VBN VBP VDD VSS
XMT   CS  VBN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l}  mm_ok={mm_tail}
XM1   Y_N A   CS  VSS sg13_lv_nmos w={pair_w} l={pair_l}  mm_ok={mm_pair}
XM2   Y   A_N CS  VSS sg13_lv_nmos w={pair_w} l={pair_l}  mm_ok={mm_pair}
XML1  Y_N VBP VDD Y_N sg13_lv_pmos w={load_w} l={load_l}  mm_ok={mm_load}
XML2  Y   VBP VDD Y   sg13_lv_pmos w={load_w} l={load_l}  mm_ok={mm_load}
CJ1   Y_N VSS {junction_buf}
CJ2   Y   VSS {junction_buf}
.ends yt_buf_x1

.subckt yt_maj3_x1 A A_N B B_N C C_N Y Y_N VBN VBP VDD VSS
XMT    CS  VBN VSS VSS sg13_lv_nmos w={maj3_tail_w} l={tail_l}    mm_ok={mm_tail}
XMA    NA  A   CS  VSS sg13_lv_nmos w={level1_w} l={level1_l}     mm_ok={mm_level1}
XMAN   NAN A_N CS  VSS sg13_lv_nmos w={level1_w} l={level1_l}     mm_ok={mm_level1}
XMB1   Y_N B   NA  VSS sg13_lv_nmos w={level2_w} l={level2_l}     mm_ok={mm_level2}
XMB1N  M   B_N NA  VSS sg13_lv_nmos w={level2_w} l={level2_l}     mm_ok={mm_level2}
XMB2   M   B   NAN VSS sg13_lv_nmos w={level2_w} l={level2_l}     mm_ok={mm_level2}
XMB2N  Y   B_N NAN VSS sg13_lv_nmos w={level2_w} l={level2_l}     mm_ok={mm_level2}
XMC    Y_N C   M   VSS sg13_lv_nmos w={level3_w} l={level3_l}     mm_ok={mm_level3}
XMCN   Y   C_N M   VSS sg13_lv_nmos w={level3_w} l={level3_l}     mm_ok={mm_level3}
XML1   Y_N VBP VDD Y_N sg13_lv_pmos w={load_w}   l={maj3_load_l}  mm_ok={mm_load}
XML2   Y   VBP VDD Y   sg13_lv_pmos w={load_w}   l={maj3_load_l}  mm_ok={mm_load}
CJ1    Y_N VSS {junction_maj3}
CJ2    Y   VSS {junction_maj3}
.ends yt_maj3_x1
