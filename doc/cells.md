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
| yt_bias | replica bias of a row, IREF and VREF in, VBN and VBP out | the circuit of cdl/yt_bias.cdl, 282.72 µm wide: every nMOS in one lower ring, the pMOS in VDD wells beside the replica's load island on R2 and two MCF islands on the IREF node, and its inner nets on Metal3 tracks |

The device sizes are those that the sizing study chose (the yt sizing study, Section 1). The
tails are 8.00 µm long, 0.60 µm wide in yt_buf_x1 and 0.62 µm in yt_maj3_x1, and the loads are
1.40 µm wide, 2.80 µm long in yt_buf_x1 and 3.11 µm in yt_maj3_x1. The pair of yt_buf_x1 is
0.22 by 0.38 µm. Each device of the A, B and C pairs of yt_maj3_x1 is drawn as three fingers in
series, each finger 0.34 by 0.49, 0.15 by 0.69 and 0.43 by 0.65 µm, and cdl/yt_maj3_x1.cdl lists
the three fingers of each device with their inner nets. On this kit a short device has a higher
threshold than a long one, so three short fingers in series keep the strength that holds the
swing of yt_maj3_x1 at tt_100p while they give the device more area to match with. The longer
maj3 loads and the wider maj3 tail make up for the current that its three levels steer less
well. yt_buf_x1 is 13.44 µm wide and yt_maj3_x1 38.88 µm.

yt_bias copies the tail, pair and load of yt_buf_x1 into its reference and replica, and the
rest of its devices have the sizes of cdl/yt_bias.cdl. The yt replica bias describes its
circuit, its layout and its figures, and the yt cell template states where it departs from the
template.

## 2. Cells to be built

The cells below are part of the specification and are not built yet. Each stands on
signoff/pending as an `unbuilt:` row. Their descriptions carry the rules that the second
review of the plan and the review of the changed plan added (the yt design review table,
Sections 2 and 4).

| cell | function | rules it must keep |
|---|---|---|
| yt_latch_x1 | transparent when CK = 1, holds when CK = 0 | two levels over the tail |
| yt_dff_x1 | Q takes D at the rising edge of CK | two latches, the master transparent at CK = 0 |
| yt_buf_x4 | Y = A at four times the tail current | tail, pair and loads four times wider |
| yt_mux2_x1 | Y = S ? B : A | select pair at the bottom level |
| yt_tmrdff_x1 | Q takes D at the rising edge of CK, held in three copies with a vote | the cell is three rows tall, and each row is a band that holds one yt_dff_x1 copy with a master voter and a slave voter. Each voter reads the like latch of all three copies and drives the hold pair of its own copy's master or slave in place of that latch's cross-coupled outputs, so a copy that a hit has flipped recovers without a clock edge whichever level the clock stops at. The slave voter of band k drives Q_k. No net is shared by two bands, since each band has its own yt_bias, bias tracks and clock buffer, and its own clock pair CK_k and data pair D_k. The copies are staggered so that every collecting region of one copy and its voters lies at least the copy spacing from every collecting region of another. The Verilog model and the Liberty give the cell one flip-flop on one logical clock, with D and Q taken from band A. The three clock pairs and the three data pairs are legal only when equal, the arcs run from each CK_k to each Q_k, and the skew between band clocks that the cell tolerates is measured and stated in its datasheet |
| yt_tfilt_x1 | Y = maj(A, A delayed by t_f, A delayed by 2·t_f) | t_f lies above the longest pulse that a 100 fC hit on a driving yt_buf_x1 makes at each corner, and a gated bench applies that hit and requires no output crossing |
| yt_s2c | A, A_N in, CMOS Y out | nMOS pair with a pMOS mirror load and a CMOS inverter |

## 3. Benches to be built

The benches below carry rules of the two later reviews of the plan as well. Each stands on
signoff/pending as an `unbuilt:bench:` row.

| bench | rule |
|---|---|
| upset_tmr | yt_tmrdff_x1 runs with its three clock buffers and ideal bias, and every net of the cell and of the clock buffers is hit with the clock stopped at 0 and at 1 and D held unlike the stored state. A net whose mirror net exists is hit in one stored state and its mirror in the other. At every corner each net is hit with 100 fC and with 1000 fC, and the decade scan and bisection run only where a hit loses the state. The state is lost when any Q_k or the majority of the copies is wrong at the end, and a copy still wrong at the end of a run that kept the state is unrepaired. A second set of runs flips one copy with 1000 fC on its latch output, lets the voters write it back and then hits every net of another copy with 100 fC |
| upset_bias | every net of one yt_bias of yt_tmrdff_x1 is hit with 100 fC under device mismatch, since a starved band is decided by its voters only if they read two good copies, and the lost states are counted |
| vote | each band of yt_tmrdff_x1 is clocked alone with D unlike the stored state, and the outputs and copies left wrong are counted. The bench also finds the largest skew between band clocks at which every copy still takes D, which is recorded and gates nothing |
| spacing | the figure is the least distance between any collecting region of one copy of yt_tmrdff_x1 and its voters and any collecting region of another, less the copy spacing. The script reads yt_reg8_demo in the same way, with each band (its yt_bias, its clock buffer and its copies) taken as one copy |
| filter | besides the rejection and pass rows, a yt_buf_x1 drives the filter's input, and a hit of 100 fC on each of its outputs, in the sense its junctions collect, must leave the filter output without a crossing |
| prbs | each band of the demonstrator has its own yt_bias, yt_tap and clock buffer, placed at least the copy spacing from those of another band, and band k of every stage takes D_k from Q_k of the stage before |
