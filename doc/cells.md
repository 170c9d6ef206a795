# yt cells

## 1. Cells built

The cells below are drawn by gen/yt.tcl on the template of the yt cell template datasheet, with hand-written
CDL in cdl/, a LEF of CLASS BLOCK in lef/ and a Verilog model in verilog/. Each passes drc,
lvs, pex, lef and original in `signoff run signoff/yt.toml`.

| cell | function | contents |
|---|---|---|
| yt_tap | well and substrate tie | ptap1 strips under both VSS rails, an NWell 0.90 µm from every edge with its ntap1 under the VDD rail |
| yt_fill | filler and spacer | rails, ptap1 strips and bias tracks, 1.44 µm wide, so that one yt_fill between a yt cell and a kit cell keeps NW.b1 |
| yt_buf_x1 | Y = A, Y_N = !A | tail on VBN, one source-coupled pair, two loads on VBP in NWell islands tied to their drains |
| yt_maj3_x1 | Y = maj(A, B, C), Y_N = !Y | the merged maj3 of the STSCL paper, Section IV-C: tail, A pair and two B pairs in the lower ring, the C pair in an upper ring between the load islands |

The loads are at the minimum size (W = 0.15 µm, L = 0.13 µm) in this step. The bias step fixes
them by measurement. The pair devices are 0.6 µm wide and 0.5 µm long, so that yt_maj3_x1 fits
the template's height with its matching area taken from the length.

## 2. Cells to be built

The cells below are part of the specification and are not built yet. Each stands on
signoff/pending as an `unbuilt:` row. Their descriptions carry the rules that the second
review of the plan added (the yt design review table, Section 2).

| cell | function | rules it must keep |
|---|---|---|
| yt_bias | replica bias, IREF and VREF in, VBN and VBP out | a regulated tail mirror, a folded-cascode first stage and a common-source second stage, a start-up path; its nets are hit in the upset search of every register it serves |
| yt_latch_x1 | transparent when CK = 1, holds when CK = 0 | two levels over the tail |
| yt_dff_x1 | Q takes D at the rising edge of CK | two latches, the master transparent at CK = 0 |
| yt_buf_x4 | Y = A at four times the tail current | tail, pair and loads four times wider |
| yt_mux2_x1 | Y = S ? B : A | select pair at the bottom level |
| yt_tmrdff_x1 | a flip-flop held in three copies with a vote | the three copies sit at the copy spacing and share no net: they stand in separate rows, each with its own yt_bias and bias tracks, and each has its own clock pair driven by its own clock buffer; three voters each drive the hold pair of one copy's slave, so that an upset copy recovers without a clock |
| yt_tfilt_x1 | Y = maj(A, A delayed by t_f, A delayed by 2·t_f) | t_f lies above the longest pulse that a 100 fC hit on a driving yt_buf_x1 makes at each corner, and a gated bench applies that hit and requires no output crossing |
| yt_s2c | A, A_N in, CMOS Y out | nMOS pair with a pMOS mirror load and a CMOS inverter |

## 3. Benches to be built

The benches below carry rules of the second review as well.

| bench | rule |
|---|---|
| upset_tmr | every net of the yt_bias cells and of the clock buffers that serve the register is hit too, with device mismatch on; runs also hit a second copy after the first hit has settled |
| spacing | the figure is the least distance between any collecting region of one copy and any collecting region of another, less the copy spacing |
| filter | besides the rejection and pass rows, a hit of 100 fC on the driving yt_buf_x1 must leave the filter output without a crossing |
| prbs | the demonstrator drives each copy's clock from its own clock buffer, and a run hits each buffer's output while the register holds D unlike Q |
