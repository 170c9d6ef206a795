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
*
* Each device of a maj3 level is drawn as level1_series, level2_series or
* level3_series fingers in series, one to three, each of the level's W and L,
* as cdl/yt_maj3_x1.cdl lists them.

.subckt yt_buf_x1 A A_N Y Y_N VBN VBP VDD VSS
XMT   CS  VBN VSS VSS sg13_lv_nmos w={tail_w} l={tail_l}  mm_ok={mm_tail}
XM1   Y_N A   CS  VSS sg13_lv_nmos w={pair_w} l={pair_l}  mm_ok={mm_pair}
XM2   Y   A_N CS  VSS sg13_lv_nmos w={pair_w} l={pair_l}  mm_ok={mm_pair}
XML1  Y_N VBP VDD Y_N sg13_lv_pmos w={load_w} l={load_l}  mm_ok={mm_load}
XML2  Y   VBP VDD Y   sg13_lv_pmos w={load_w} l={load_l}  mm_ok={mm_load}
CJ1   Y_N VSS {junction_buf}
CJ2   Y   VSS {junction_buf}
.ends yt_buf_x1

* One device of each maj3 level, its fingers in series
.subckt yt_level1 D G S B
.if (level1_series == 3)
XF1   D   G   F1  B   sg13_lv_nmos w={level1_w} l={level1_l}  mm_ok={mm_level1}
XF2   F1  G   F2  B   sg13_lv_nmos w={level1_w} l={level1_l}  mm_ok={mm_level1}
XF3   F2  G   S   B   sg13_lv_nmos w={level1_w} l={level1_l}  mm_ok={mm_level1}
.elseif (level1_series == 2)
XF1   D   G   F1  B   sg13_lv_nmos w={level1_w} l={level1_l}  mm_ok={mm_level1}
XF2   F1  G   S   B   sg13_lv_nmos w={level1_w} l={level1_l}  mm_ok={mm_level1}
.else
XF1   D   G   S   B   sg13_lv_nmos w={level1_w} l={level1_l}  mm_ok={mm_level1}
.endif
.ends yt_level1

.subckt yt_level2 D G S B
.if (level2_series == 3)
XF1   D   G   F1  B   sg13_lv_nmos w={level2_w} l={level2_l}  mm_ok={mm_level2}
XF2   F1  G   F2  B   sg13_lv_nmos w={level2_w} l={level2_l}  mm_ok={mm_level2}
XF3   F2  G   S   B   sg13_lv_nmos w={level2_w} l={level2_l}  mm_ok={mm_level2}
.elseif (level2_series == 2)
XF1   D   G   F1  B   sg13_lv_nmos w={level2_w} l={level2_l}  mm_ok={mm_level2}
XF2   F1  G   S   B   sg13_lv_nmos w={level2_w} l={level2_l}  mm_ok={mm_level2}
.else
XF1   D   G   S   B   sg13_lv_nmos w={level2_w} l={level2_l}  mm_ok={mm_level2}
.endif
.ends yt_level2

.subckt yt_level3 D G S B
.if (level3_series == 3)
XF1   D   G   F1  B   sg13_lv_nmos w={level3_w} l={level3_l}  mm_ok={mm_level3}
XF2   F1  G   F2  B   sg13_lv_nmos w={level3_w} l={level3_l}  mm_ok={mm_level3}
XF3   F2  G   S   B   sg13_lv_nmos w={level3_w} l={level3_l}  mm_ok={mm_level3}
.elseif (level3_series == 2)
XF1   D   G   F1  B   sg13_lv_nmos w={level3_w} l={level3_l}  mm_ok={mm_level3}
XF2   F1  G   S   B   sg13_lv_nmos w={level3_w} l={level3_l}  mm_ok={mm_level3}
.else
XF1   D   G   S   B   sg13_lv_nmos w={level3_w} l={level3_l}  mm_ok={mm_level3}
.endif
.ends yt_level3

.subckt yt_maj3_x1 A A_N B B_N C C_N Y Y_N VBN VBP VDD VSS
XMT    CS  VBN VSS VSS sg13_lv_nmos w={maj3_tail_w} l={tail_l}    mm_ok={mm_tail}
XMA    NA  A   CS  VSS yt_level1
XMAN   NAN A_N CS  VSS yt_level1
XMB1   Y_N B   NA  VSS yt_level2
XMB1N  M   B_N NA  VSS yt_level2
XMB2   M   B   NAN VSS yt_level2
XMB2N  Y   B_N NAN VSS yt_level2
XMC    Y_N C   M   VSS yt_level3
XMCN   Y   C_N M   VSS yt_level3
XML1   Y_N VBP VDD Y_N sg13_lv_pmos w={load_w}   l={maj3_load_l}  mm_ok={mm_load}
XML2   Y   VBP VDD Y   sg13_lv_pmos w={load_w}   l={maj3_load_l}  mm_ok={mm_load}
CJ1    Y_N VSS {junction_maj3}
CJ2    Y   VSS {junction_maj3}
.ends yt_maj3_x1
