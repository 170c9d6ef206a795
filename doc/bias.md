# yt replica bias

## 1. Function

yt_bias sets the two bias tracks of a row of yt cells. It takes a reference current IREF equal
to the tail current ISS and a reference voltage VREF = VDD − 150 mV, and drives VBN, on which
every gate's tail carries ISS, and VBP, at which every gate's load drops 150 mV at ISS. One
yt_bias serves a row through the tracks. The circuit follows the plan of record, Section 3, and
is written by hand in cdl/yt_bias.cdl. The generator draws its layout on the yt cell template
(Section 3), and sign-off judges the bias and swing rows on the netlists that it extracts from
the layouts of yt_bias and of the logic cells.

## 2. Circuit

The cell has five parts, listed below with their devices. Every nMOS and pMOS is a sg13_lv
device, the tail copies are the 0.60 by 8.00 µm tail of yt_buf_x1, the pair copies its
0.22 by 0.38 µm pair, and the replica's loads are its 1.40 by 2.80 µm loads.

| part | devices | what it does |
|---|---|---|
| reference | MPR1, a pair copy with its gate on VDD, over MT1, a tail copy on VBN | IREF flows into the drain of MPR1, so the drain of MT1 sits at the common-source voltage of a gate whose input is high, as the plan's regulated mirror asks |
| replica half-gate | ML2 (a load on VBP, its well on its drain), MPR2 (gate on VDD) and MT2, each four in parallel | makes R2, the output that a gate's low side would have; four copies average the replica's own mismatch |
| tail regulator | nMOS pair MN1 and MN2 (IREF node against VREF) with a tail of two 0.15 by 20 µm devices in series, pMOS diodes and mirrors MP1 to MP3, nMOS mirror MN3 and MN4 | pushes current into VBN while the IREF node lies above VREF and pulls it out below, so VBN settles where MT1 carries IREF with the IREF node at VREF |
| VBP amplifier | nMOS pair MA1 and MA2 (R2 against VREF) on a tail copy, folded at D1 and D2 into pMOS cascodes MC1 and MC2, with nMOS diode loads MM1 and MM2 | first stage, a folded cascode; MCG, a pMOS diode eleven times narrower than the cascodes, biases their gates so that the fold nodes sit about 60 mV under VDD |
| output stage | MCS (nMOS, from O1) and MPO (pMOS, mirrored through MM3 and MPD from O2) | common-source to either rail, so that VBP can follow the replica from 0.064 V to 0.326 V over the four corners (Section 5); it pulls VBP up when R2 lies above VREF |

Two more devices close the design. MSU, a 0.15 by 2 µm pMOS from the IREF node to VBN with its
gate on VREF, carries current only while the IREF node lies a threshold above VREF, as it does
at power-up before VBN has risen, and is off once the loop has settled. MCF, a 12 by 12 µm
pMOS whose gate is on VBN and whose well, source and drain are on the IREF node, couples the
two nodes of the tail loop and gives it the zero that makes it stable. MCP, a 9 by 10 µm pMOS whose gate is on VBP and whose
source, drain and well are on VDD, adds about 270 fF to VBP for rows with few gates (Section 4). The bias cell draws 11.9 to 13.2 times ISS, IREF included (Section 6), which is 19
to 21 % of what a row of 64 gates draws. The amplifier's input pair, fold sources, diode loads and output mirrors have four
times the area that their currents need, at the same W/L, since their mismatch sets the
replica's offset.

## 3. Layout

gen/cells/yt_bias.tcl draws the cell from Magic's device generators on the template, 282.72 by
7.56 µm, with the rails, bias tracks and ptap1 strips of every yt cell. Every nMOS stands in
one row of the lower half inside one ptap1 ring. Tails and the regulator's tail stand with
their gate strips on the VBN track, which their Via1s meet directly, and the regulator's input
pair MN1 and MN2 stands in a second row over its tail, MTN1 and MTN2. The pMOS stand in the
upper half, in wells of three nets that keep 0.90 µm from every edge of the outline and 1.80
µm from each other.

| well | devices | tie |
|---|---|---|
| VDD wells | MSU, MP1 to MP3 and MPV, the amplifier's pMOS and MCP | ntap1 to the VDD rail at each end of a group and between groups |
| replica island | ML2, four loads | ntap1 between each two drains, on R2, as a load island of a logic cell has |
| MCF islands | MCF, eight fingers in two islands | ntap1 between each two fingers, with a Metal1 strap along the lower ends of the columns on the IREF node |

Wide pMOS are split into fingers of one length, at most 1.80 µm wide, since the upper half holds
no taller device under the VBP track; their widths add up to the schematic's. Facing columns of
one net and the gate strips of neighbours on one gate net are joined on Metal1. The 18 nets
that join devices apart leave through Via1s on their contact columns or gate strips and run on
vertical Metal2 stubs to horizontal Metal3 tracks between 1.26 and 6.30 µm (gen/route.tcl). The
router keeps the kit's Metal2 and Metal3 space between the shapes of different nets, and
between shapes of one net unless they touch or its other shapes fill the gap, since the kit's
M2.b and M3.b judge merged metal whatever its net. Stubs of one net whose centres stand less
than 0.42 µm apart, a Via2 and the V2.b space, are joined on Metal2 over the height that both
cover and share one Via2. The router keeps every track 0.30 µm from the Via1s of its own net,
and stops the generator with the name of a net that finds no track. The replica loads' and
MCP's gates rise on Metal1 to the VBP track, and one stub from there, or from a tail's gate on
VBN, joins each bias track to its Metal3 track. The pins IREF and VREF are Metal1 pads on the
gate strips of MN1 and MN2.

The layout is clean in the kit's DRC, matches cdl/yt_bias.cdl in LVS, and passes pex, lef and
original in sign-off; klayout/wells.py finds its six wells 0.90 µm from the outline and 1.80 µm
apart. The generator adds to its LEF an obstruction on Metal3 across the whole width from 0.76
to 6.60 µm, the band of its tracks, so that no router runs a signal on Metal3 beside its
high-impedance nets; the yt cell template states this as the cell's departure.

## 4. Loops

The tail loop runs from VBN through MT1 and MPR1 to the IREF node and back through the tail
regulator. The IREF node and VBN are both high-impedance nodes, and every current that enters
VBN grows with VBN at the same rate as the tail copies do, so VBN has no conductance of its
own and the loop holds two integrators. MCF gives it the zero. Broken at the gate of MT1, the
loop's return ratio is negative at low frequency, since a path from the IREF node through the
regulator to VBN and back through MCF feeds back positively there; broken at the gate of MN1,
the regulator's input, the return ratio is positive at low frequency and crosses 1 once, and
that is where the margin is read.

The VBP loop runs from VBP through the replica's load to R2, through the amplifier and back to
VBP. The row's load gates on VBP, with the Miller effect of their outputs, make VBP the
dominant pole, 4.5 to 5.1 pF at the loop's crossing for the bench's row of 64 gates (Section 6), and the
amplifier's inner nodes are diodes or folding nodes of low impedance. With few gates on
the tracks that pole moves up and the margin falls. Without MCP the loop oscillated at tt_10n
in sign-off's logic check of yt_buf_x1, a single gate on the tracks: the buffer's low output
swung between 0.14 and 0.34 V with a period of 4.2 µs. MCP damps that ringing, and the check
passes at all four corners, but it does not make a short row safe. An AC run of one
sg13_lv_pmos with the tt model gave 3.0 fF/µm² with its gate 0.26 V under its well, as MCP's is
at tt_10n, 4.9 fF/µm² at 0.31 V (ss_10n) and 2.2 fF/µm² at 0.11 to 0.16 V (the 100 pA corners),
so that MCP's 90 µm² give about 270, 440 and 200 fF there.

The table below gives the VBP loop margin against the number of gates on the tracks, from
runs of the bias bench's broken loop made apart from the benches on the schematic cells: one
yt_buf_x1 and as many yt_maj3_x1 as make up the number, with MCP in the cell. A margin of 45°
needs about 20 gates at the 10 nA corners. The review of the layout found 1.6°, 21.5°, 3.0°
and 4.5° with one gate on the extracted cells at tt_10n, tt_100p, ss_10n and ss_100p, and
ringing that grows to 13.7 mV on VBP with no gate at tt_10n (the yt design review table,
Section 9).

| gates on the tracks | tt_10n | tt_100p | ss_10n | ss_100p |
|---|---|---|---|---|
| 1 | 8.0° | 37.4° | 8.7° | 20.4° |
| 4 | 18.8° | 47.7° | 18.7° | 32.7° |
| 16 | 42.3° | 66.4° | 41.1° | 56.2° |
| 32 | 57.1° | 75.7° | 55.7° | 68.6° |

## 5. Benches

Two benches judge the cell, and a third measures its reference tail beside the tails of the
logic cells, each on the netlists that sign-off supplies.

1. benches/bias.sp places yt_bias under a row of 64 gates: yt_buf_x1 in both states and
   yt_maj3_x1 in all eight vectors on ammeters of their own, a chain of three yt_buf_x1, and 51
   more yt_maj3_x1 as eight instances of six or nine parallel copies. It prints the replica
   error R2 − VREF, each measured cell's supply current, which is its tail current, the cell's
   own supply current, and VBN and VBP.
   The VBP loop closes inside the cell, so benches/bias.tcl breaks it there: it copies the run's
   deck and cells, moves the gates of the replica loads (the pMOS from R2 with their gate on
   VBP) to a port of their own in a copy of yt_bias, feeds that port the DC of VBP through a
   huge inductor and a test voltage through a huge capacitor, runs the copy in ngspice on one
   thread, and takes T = −v(VBP) / v(break). A dummy of each load keeps its gate on VBP, with
   its drain and well on a copy of R2 from a voltage source, so that VBP keeps the loads' gate
   capacitance and its Miller part; without the dummies the margin read 1.7° low at tt_10n in this
   step's runs. The bench's own test current into VBP gives the
   split T = −i_pin / i_row at the pin as well, which counts MCP with the amplifier and reads
   the margin 5 to 7° high. It is printed as phase_margin_pin_deg and gives the row's
   capacitance on VBP.
   The VBN loop closes inside the cell as well, and benches/bias.tcl breaks it in the same way
   at the gate of MN1, the regulator's input on the IREF node. An extracted netlist numbers its
   devices afresh, so the script finds MN1 by its terminals, as the one sg13_lv_nmos of yt_bias
   whose gate is on IREF. It stops if it finds none or more than one, or a line of that model
   that is not a device on four nets. The copy of yt_bias takes the gate of MN1 on a port of its
   own, fed with the DC of the IREF node through a huge inductor and with a test voltage
   through a huge capacitor, and the script takes T = −v(IREF) / v(break), which is positive at
   low frequency and crosses 1 once (Section 4). A dummy of MN1 keeps its gate on the IREF
   node, with its drain and source on copies of their nets from voltage sources, so that the
   node keeps MN1's gate capacitance. Without the dummy the margin read 0.3° higher at ff_10n
   in this step's runs. The bench's own test voltage on VREF now gives only the row's
   capacitance on VBN at the loop's crossing. The bench took the VBN loop gain from that test
   voltage before, as T = H / (1 − H) with H the closed-loop response of the IREF node, which
   holds only while MN2 is the one path from VREF to that node. MA2, MSU and the VBP loop take
   VREF there as well, and at ff_10n on the project netlists H was 1.0024 at low frequency,
   where the broken loop gives a loop gain of about 630, so that the formula gave −414 and the
   script stopped. In runs of this step made apart from the benches, on the run folders of
   `signoff sim signoff/yt.toml bias --corner C`, a Middlebrook double injection at the gate of
   MN1, which breaks nothing, agreed with the broken loop within 0.1° in margin and 0.1 % in
   crossing at tt_10n, tt_100p, ss_10n, ss_100p and ff_10n. Where the loop cannot be measured,
   the broken loop's gain lies under 1 at its first point and the script stops with that
   figure, so that sign-off reports the bias rows of that corner unmeasured. At ff_100p, where
   the tails leak more than ISS with VBN at 3 mV and the regulator stands at its rail, it was
   1.4·10⁻⁴ at 0.01 Hz in those runs.
   The VBP range is the span of VBP over which the loop holds R2 within 5 mV of
   VREF when VREF of a second yt_bias, whose VBN is held, is swept from VDD − 150 mV down to
   0 V and up to VDD; each sweep starts where the cell's operating point lies. The delay of
   the middle buffer of the chain at a fanout of one sets the time unit. The start-up run ramps
   VDD and IREF from zero over 100 delay guesses of ln2·8 fF·150 mV/ISS, with IREF falling as
   its node nears VDD as a pMOS source's current does within a few U_T of its supply, and reads
   the replica error, VBN and the tails 1000 measured delays after the ramp's end. benches/bias.tcl turns these into
   the figures of the rows bias_replica_error, bias_tail_error, bias_vbp_headroom,
   bias_phase_margin (the lesser of the two loops) and bias_startup.
2. benches/swing.sp places yt_bias under a row of 64 gates as well and prints the swing of
   each measured vector, the high output less the low one. Its row holds six yt_buf_x1 and 58
   yt_maj3_x1, since the 16 stages of its self-fed rings (Section 5.1) take the places of
   filler gates. n_n is ID/(gm·U_T) of a diode-connected pair nMOS
   that carries ISS/10, at which point it lay within 0.1 % of the slope that the nslope bench
   takes at a drain of 0.2 V. benches/swing.tcl gives the least margin against 4·n_n·U_T, the
   distance of yt_buf_x1's swing from 150 mV and the largest such distance over every cell. The
   same bench runs as the 30-sample mismatch row.
3. benches/tailleak.sp puts VBN on VSS and prints the current of each tail over ISS for the
   stretch row tail_leak, which gates nothing (Section 5.2).

tests/bias.test covers the scripts' readers, picks and the copies that break the two loops.
The copy of the VBN loop must stop on a yt_bias with no nMOS whose gate is on IREF, with two,
and with an nMOS line that lacks a net. Its case, tests/cases/bias_tt_10n, is written by
tests/make_bias_case.tcl from a run of the bench at tt_10n on the schematic cells and its two
broken loops. tests/bias_sim.test runs the bench on the schematic at ss_10n and compares three
figures with second simulations. The VBN margin is compared with T = H / (1 − H) from the
closed-loop response of the IREF node to VREF in a run of its own, which is sound at ss_10n,
and its crossing must agree within 10 %. The VBP margin is compared with the split of the test
current at VBP in a copy of the CDL whose MCP takes its gate through an ammeter of its own, so
that MCP counts with the row, T = −i_pin / (i_row + i_MCP). Each margin must agree within 3°.
The largest tail error is compared with the current through that cell's own tail device,
within 0.2 points. In its run in this step the VBP margin read 79.6° from the bench and 79.1°
from the split, and the VBN margin 74.7° from the bench and 74.5° from the closed loop, with
crossings at 5.80 and 5.73 kHz.

### 5.1 Self-fed rings

The row swing_chain_margin asks for the level at which rings of yt_buf_x1 and yt_maj3_x1
settle, each closed without inversion and each stage driven by the outputs of the one before.
benches/swing.sp holds eight such rings of two stages: one of yt_buf_x1 and three of
yt_maj3_x1, with the complement on A, on B and on C, each once in state 0 and once in state 1.
Each stage takes Y and Y_N of the stage before, and a maj3 stage takes them swapped on its
complement input, so that maj(x, x, not x) = x passes the state on. In a ring of like stages
every stage settles at the same level whatever their number, so two stages, the least number
in which each stage is driven by another gate, give the level with the fewest instances. The
16 stages take the places of the three filler yt_buf_x1 and 13 filler yt_maj3_x1, and the row
still holds 64 gates.

The operating point holds every ring output at its level in the ring's state, VDD or
VDD − 150 mV, through a conductance of 10 ISS/150 mV. A transient then lets the hold fall to
zero within one delay guess of ln2·20 fF·150 mV/ISS and runs for 400 guesses, with VBN and VBP
held at the operating point by 1 µF each, so that the bias loops, about a hundred gate delays
slow, do not move while the rings settle. The cells' figures come from the same operating
point. The deck prints each ring's swing in the sense of its state, the least over its two
stages, at the end of the run and at its middle, and benches/swing.tcl gives chain_margin_mv,
the least of the eight settled swings less the mark 4·n_n·U_T of the same run. A ring that
cannot hold its state settles at zero swing, or under mismatch may fall into its other state,
which reads as a negative swing. A ring line that is missing, repeated, garbled or of an
unknown ring, or a ring that moved more than 0.1 mV over the second half of the run, withholds
chain_margin_mv alone with its reason, so that sign-off reports the row unmeasured while the
cells' figures stand.

ngspice's own means of setting a state did not serve. An operating point with .nodeset at the
states lost them at tt_10n, where the row needs gmin stepping, and every ring sat at zero
swing. Clamps by .ic, and holds of 100 or 1000 ISS/150 mV, left the operating point of one
mismatch sample at tt_100p unsolved. uic starts the inner gate nodes of the kit's PSP devices
at 0 V, which took a lone ring from 150 mV to under 10 mV within 2 µs.

The table below gives the settled swing of each ring and the chain margin from
`signoff sim signoff/yt.toml swing --corner C -j 3` of this step at each corner on the project
netlists. Each ring gave the same swing within 1 µV in state 0 and in state 1.

| corner | mark 4·n_n·U_T | yt_buf_x1 ring | maj3, complement on A | maj3, on B | maj3, on C | chain margin |
|---|---|---|---|---|---|---|
| tt_10n | 127.7 mV | 147.8 mV | 161.2 mV | 158.5 mV | 162.3 mV | 20.1 mV |
| tt_100p | 129.0 mV | 144.9 mV | 145.9 mV | 134.5 mV | 141.2 mV | 5.5 mV |
| ss_10n | 124.0 mV | 147.9 mV | 142.9 mV | 138.4 mV | 153.7 mV | 14.4 mV |
| ss_100p | 125.2 mV | 148.2 mV | 163.7 mV | 161.2 mV | 163.7 mV | 23.0 mV |

The same runs drew 30 samples of device mismatch at each corner, in which chain_margin_mv is
printed but judged by no row. The next table counts the samples by their least ring swing. Of
the 67 rings that settled under 0 mV in these samples, 41 fell into their other state, more
than 50 mV under zero, and the rest settled within 50 mV of zero. Of these, 48 are maj3 rings
with the complement on B, and four are yt_buf_x1 rings in state 1, in one sample at tt_10n
and at tt_100p and in two at ss_10n. At ss_100p two samples found no operating point, as one
did in the run of the bench without rings, and the table leaves them out.

| corner | under 0 mV | 0 to 50 mV | 50 mV to the mark | over the mark |
|---|---|---|---|---|
| tt_10n | 9 | 0 | 9 | 12 |
| tt_100p | 18 | 2 | 9 | 1 |
| ss_10n | 22 | 1 | 6 | 1 |
| ss_100p | 2 | 0 | 12 | 14 |

The review found that yt_maj3_x1 in vectors (0,1,0) and (1,0,1) at tt_100p, fed its own
output swing on every input, fell to zero swing along a chain (the yt design review table,
Section 7). The ring with the complement on B is that case, and it settles at 134.5 mV on the
project netlists, 5.5 mV over the mark, and at 135.3 mV on the schematic cells. This step did
not rerun the review's chain, so the difference between the two is not explained here. In
runs of that ring alone on the schematic cells at tt_100p, made apart from the benches with
VBN and VBP at the bench's levels, a start at 60 mV or more settled at 135.3 mV and a start
at 50 mV or less fell to zero swing. Zero swing is therefore a stable state of that ring as
well, and a disturbance that takes its swing under about 55 mV loses the state.

With the rings, the cells' figures moved by 0.032 mV at most against the bench without them,
and by 0.001 mV at most at the 10 nA corners. The row now holds one yt_buf_x1 in place of a
yt_maj3_x1 and its rings held in their states; this step did not split the two causes. One
run of the bench at tt_10n took 8.6 and 10.4 s under
`signoff sim ... --samples 0 -j 1` in two tries, against 6.4 and 7.0 s without the rings, and
ngspice alone took 4.1 and 4.5 s against 1.4 and 2.5 s, on a machine that other runs shared.
The 30-sample run at tt_10n on three cores took 60.3 s against 27.1 s without the rings.

tests/bias.test computes the chain margin of its case by hand and checks a least ring 0.001 mV
over and under the mark, the least of two unequal rings in either order, each faulty ring
line, the wiring of every ring stage and its hold, and the count of 64 gates. Its case,
tests/cases/swing_tt_100p/run.log, is written by tests/make_swing_case.tcl from a run of the
bench at tt_100p on the schematic cells. tests/swing_sim.test runs the bench at tt_100p on the
schematic cells and then its ring of least swing alone, with VBN and VBP at the bench's
levels: in a transient of 1000 guesses from its state, held by .ic in the operating point, in
the same transient from 80 % of the bench's level, and in an operating point with .nodeset at
its state. Each must give the bench's level within 1 mV. In the last run, in `make unit` of
this step, the ring with the complement on B in state 0 read 135.311 mV in the bench,
135.311 mV in both transients and 135.312 mV in the operating point.

The mismatch sizing step resized the cells and made the mark the greatest slope factor of the
buffer pair and one finger of each maj3 level (the yt sizing study, Section 2). The table below
gives the rings of the `signoff run signoff/yt.toml` of that step on the project netlists, each
ring in state 0. The rings hold at every corner, the least by 1.6 mV at tt_100p.

| corner | mark 4·n_n·U_T | yt_buf_x1 ring | maj3, complement on A | maj3, on B | maj3, on C | chain margin |
|---|---|---|---|---|---|---|
| tt_10n | 127.5 mV | 147.8 mV | 160.7 mV | 157.2 mV | 161.8 mV | 20.3 mV |
| tt_100p | 128.6 mV | 138.5 mV | 145.2 mV | 130.2 mV | 137.5 mV | 1.6 mV |
| ss_10n | 125.1 mV | 148.1 mV | 148.6 mV | 139.9 mV | 150.4 mV | 14.9 mV |
| ss_100p | 126.4 mV | 147.9 mV | 162.3 mV | 158.5 mV | 160.5 mV | 21.5 mV |

The review of that step found the zero-swing state of the ring with the complement on B at
every corner, with a midpoint gain of 0.34 to 0.55, and the rings losing their state under
mismatch at tt_100p and ss_10n (the yt design review table, Section 14, findings 1 and 2). At
the new sizes the operating point with .nodeset of tests/swing_sim.test lands on that
zero-swing state, and the case stays in as a listed miss of tests/misses.txt.

### 5.2 Tails with their gate on VSS

A tail with its gate on VSS must carry less than ISS, or no VBN at or above VSS sets the tail
current and the swing collapses. benches/tailleak.sp measures that current for the tail of
yt_buf_x1, the tail of yt_maj3_x1 and the reference tail MT1 of yt_bias, with VBN on VSS in
each. A logic cell has its input at 1, its inputs at VDD and VDD − 150 mV and its outputs held
where its loads hold them, at VDD and VDD − 150 mV, and VBP on VDD, so that the loads are off
and what they pass goes into the held outputs. Its tail current is its VSS current, since the
tail is the only channel to VSS, and the bulk currents of the nMOS beside it were under 5 fA
in either cell at ff_100p in tests/tailleak_sim.test. yt_bias has its IREF node held at VREF, as in operation, and VBP
left to its own amplifier. IREF reaches MT1 only through MPR1, but the gate of MCF, 144 µm² of
thin oxide over VBN, takes part of the IREF pin current as well, so the cell's figure is MT1's
current with MCF's gate current, which together are what the IREF node sinks with VBN on VSS.
The deck does not depend on the size of the tails or on the number of their fingers.

The bench prints each tail's figure once under the row's figure tail_ratio and once under a
name of its own, with the tail's drain voltage. Sign-off keeps all three values of a corner in
the row, and its table gives the least and the greatest over tails and corners, while
values.csv holds every value in the bench's order, yt_buf_x1, yt_maj3_x1 and yt_bias. A row
without a limit has no worst, so the table's Worst column holds the value of yt_buf_x1 at the
first corner. `signoff sim` prints every tail under its own name as well.

The table below gives the figures of `signoff sim signoff/yt.toml tailleak --corner C` of the
step that added the bench, on the project netlists at each corner. The bench sets no current,
so each 10 nA corner gives the currents of its 100 pA corner, and a hundredth of its figures.
The tails' drains sat at 244 to 250 mV at the typical and fast corners and at 233 to 243
mV at the slow corners.

| corner | yt_buf_x1 | yt_maj3_x1 | yt_bias, IREF pin |
|---|---|---|---|
| tt_10n | 0.0048 | 0.0049 | 0.0052 |
| tt_100p | 0.480 | 0.493 | 0.517 |
| ss_10n | 0.0012 | 0.0013 | 0.0013 |
| ss_100p | 0.123 | 0.127 | 0.129 |
| ff_10n | 0.0180 | 0.0182 | 0.0204 |
| ff_100p | 1.795 | 1.823 | 2.040 |

At ff_100p every tail carries 1.8 times ISS with its gate on VSS, so no VBN at or above VSS
sets 100 pA there (Section 7). At tt_100p the tails carry about half of ISS at VBN = VSS. In
runs of a copy of the CDL of yt_bias with MT1's source, MCF's gate and MSU's drain on
ammeters of their own, made apart from the benches in this step, MT1 alone carried 0.480,
0.123 and 1.795 ISS at tt_100p, ss_100p and ff_100p, and MCF's gate 0.045, 0.009 and 0.265 ISS.

tests/tailleak_sim.test runs the bench on the project netlists at ff_100p. It compares the tail
of yt_buf_x1 with a lone copy of the tail lines of its CDL, gate and source on VSS and drain
at the bench's drain voltage, within 2 %. It compares the tail of yt_maj3_x1 with the current
through the tail of a copy of its CDL whose tail source stands on an ammeter of its own, and
requires the VSS pin to take under 10⁻³ of that tail beside it in either logic cell. It
compares the IREF pin figure with MT1's current and MCF's gate current in a copy of the CDL of
yt_bias, within 2 %, and requires MT1's current to be the larger. It also checks that the
bench fails without the netlist of yt_bias and that its reader refuses a figure that is
missing, garbled or repeated. In its run in `make unit` of this step the bench gave 1.7955
ISS for the tail of yt_buf_x1 and the lone tail 1.7958 ISS at 249.5 mV, and the copy of
yt_bias gave 2.0676 ISS at the IREF pin, of which MT1 1.7952, MCF's gate 0.2647 and MSU 0.0082
ISS, against 2.0403 ISS from the bench.

## 6. Figures

The tables below give the figures of the last `signoff run signoff/yt.toml` of the step that
added the fast corners, on the project netlists of the drawn yt_bias, yt_buf_x1 and yt_maj3_x1
of the mismatch sizing step: Magic's extraction of each layout with the junction of every
NWell island to the substrate (the yt cell template, Section 7). At ff_100p the bias bench
gives no figure, since its VBN loop cannot be measured there (Section 7). The first table gives
the DC figures of the bias bench. The largest tail error is over yt_buf_x1 in both states and
yt_maj3_x1 in all eight vectors, and the own current counts IREF.

| corner | VBN | VBP | replica error | largest tail error | VBP headroom | VBP held | own current / ISS |
|---|---|---|---|---|---|---|---|
| tt_10n | 0.173 V | 0.142 V | 0.36 mV | 0.68 % | 142.0 mV | 0.079 to 0.176 V | 11.8 |
| tt_100p | 0.022 V | 0.291 V | 1.97 mV | 2.40 % | 109.0 mV | 0.242 to 0.328 V | 12.9 |
| ss_10n | 0.217 V | 0.094 V | 0.41 mV | 6.65 % | 93.7 mV | 0.066 to 0.111 V | 11.9 |
| ss_100p | 0.066 V | 0.241 V | 0.58 mV | 1.99 % | 158.7 mV | 0.153 to 0.300 V (sweep end) | 13.0 |
| ff_10n | 0.130 V | 0.193 V | 0.80 mV | 0.62 % | 193.2 mV | 0.082 to 0.238 V (sweep end) | 11.4 |

The next table gives the two loops with 64 gates on the tracks: the margin and crossing of
each, the margin of the split at the VBP pin beside them, the capacitance that the row puts on
each track at the crossing, and the gate delay that sets the start-up run's length, that of the
middle buffer of the bench's chain at a fanout of one.

| corner | VBN loop margin | VBN crossing | VBP loop margin | VBP crossing | split at the VBP pin | row on VBN | row on VBP | gate delay, fanout 1 |
|---|---|---|---|---|---|---|---|---|
| tt_10n | 51.7° | 8.6 kHz | 77.1° | 31.5 kHz | 81.8° | 1.51 pF | 5.13 pF | 286.6 ns |
| tt_100p | 90.4° | 63 Hz | 85.4° | 355 Hz | 90.3° | 1.35 pF | 4.51 pF | 26.4 µs |
| ss_10n | 62.6° | 5.2 kHz | 77.5° | 33.1 kHz | 81.1° | 1.65 pF | 5.07 pF | 285.5 ns |
| ss_100p | 72.8° | 53 Hz | 81.2° | 472 Hz | 86.5° | 1.29 pF | 4.63 pF | 28.7 µs |
| ff_10n | 42.5° | 12.2 kHz | 79.1° | 25.9 kHz | 84.3° | 1.49 pF | 5.06 pF | 285.6 ns |

The VBN loop misses 45° at ff_10n with these 64 gates, and the row bias_phase_margin stands on
signoff/pending.

The start-up run's figures 1000 delays after the ramp's end are given below. The row
bias_startup judges the replica error alone. It passes at the five corners where it is
measured, but at ss_10n VBN and the tails have not started (Section 7).

| corner | replica error | VBN against the operating point | largest tail error against ISS |
|---|---|---|---|
| tt_10n | 0.34 mV | −0.1 mV | 0.3 % |
| tt_100p | 1.98 mV | −0.1 mV | 2.7 % |
| ss_10n | 3.20 mV | −70.1 mV | 87.3 % |
| ss_100p | 0.56 mV | −0.1 mV | 1.6 % |
| ff_10n | 0.80 mV | −0.1 mV | 0.9 % |

The last table gives the swing bench at all six corners. Under 30 samples of device mismatch
at tt_10n the least margin has a mean less three standard deviations of −21.4 mV, so the row
swing_margin_mismatch is missed (Section 7).

| corner | mark 4·n_n·U_T | least swing | least margin | swing of yt_buf_x1 | largest distance from 150 mV |
|---|---|---|---|---|---|
| tt_10n | 127.5 mV | 148.0 mV | 20.5 mV | 148.0 mV | 16.0 mV |
| tt_100p | 128.6 mV | 137.1 mV | 8.6 mV | 140.9 mV | 12.9 mV |
| ss_10n | 125.1 mV | 145.1 mV | 20.1 mV | 148.4 mV | 8.4 mV |
| ss_100p | 126.4 mV | 148.1 mV | 21.7 mV | 148.1 mV | 14.2 mV |
| ff_10n | 128.5 mV | 147.4 mV | 18.8 mV | 147.4 mV | 12.7 mV |
| ff_100p | 128.9 mV | 101.0 mV | −28.0 mV | 117.9 mV | 49.0 mV |

Sign-off's logic check runs yt_buf_x1 with a yt_bias around it as a fixture, IREF = ISS and
VREF = VDD − 0.15 V, and a single gate on the tracks. It passes at five corners and fails at
ff_100p, where the low output settles at 0.271 V against at most 0.27 V.

## 7. Special cases

Start-up depends on the reference source. With an IREF that falls as its node nears VDD, as a
pMOS source does, the IREF node cannot rise the pMOS threshold above VREF that MSU needs, so
the start-up path stays off, and the tail regulator raises VBN at a twentieth of ISS into the
row's 1.3 to 1.7 pF. At ss_10n VBN is still 70.1 mV low and the tails 87.3 % low 1000 delays
after the ramp (Section 6). On Magic's netlists alone the replica error then was 89.4 mV and the row
bias_startup missed. With the island junctions the 1000 delays last 2.5 times longer, long
enough for the VBP loop to bring the replica to VREF at the starved tail current, so the
replica error reads 3.20 mV and the row passes while the fault stands. A run of the bias bench
at ss_10n on project netlists without the junctions of the MCF islands gave 1.76 mV, VBN
88.4 mV low and the tails 92.2 % low, so the IREF node's junctions play no part in this. On
the schematic without MCP the miss at ss_10n was 43.0 mV, and on the first layout without MCP
it was 52.0 mV. With
an ideal IREF, which can drive its node above VDD, the replica error met the row at every
corner in the runs made before the source was limited, while the review found the tails still
11 % high at tt_10n and 9 % at ss_10n then (the yt design review table, Section 7). The fix, a
start-up path that needs no node above VDD or a regulator that slews faster for large errors,
is still to be made.

At tt_100p the gates of the 128 loads of a row of 64 yt_maj3_x1 leaked 6.5 pA into VBP
through their thin oxide in a schematic run apart from the benches, 6.5 % of ISS, and the
amplifier must sink it. The gate of MCF leaks part of the reference in the same way: the review
measured 3.2 pA at tt_100p, which leaves the tails 3 % low there.

MCP's gate leaks into VBP in the same way as the loads' gates do, from its 90 µm² of thin
oxide; the review of the layout measured 0.77 pA at tt_100p, 0.8 % of ISS, beside the row's
6.5 pA. No bench measures it.

A row needs about 20 gates on its tracks for a VBP loop margin of 45° at the 10 nA corners
(Section 4). A shorter row, such as a band with few gates, rings after every disturbance, and
with no gate at all the loop oscillates. About 1.5 pF more on VBP, which the cell has no room
for as MOS capacitance, or a MIM capacitor over the cell is the fix still to be made; the
logic check of yt_buf_x1 passes with one gate since its steps of up to 16.7 µs do not resolve
ringing of a 4.5 µs period.

Under device mismatch the bias moves the swing of every gate on the row at once. In 30
samples of a schematic run apart from the benches at tt_10n, four parallel replica half-gates
brought the standard deviation of the least margin from 15.9 mV to 11.6 mV, and amplifier
devices of four times the area brought it to 9.2 mV, close to the gates' own share. The row
swing_margin_mismatch still misses, since the gates' own mismatch takes about as much as the
margin on its own (the yt sizing study, Section 5).

The swing and tail figures take inputs at VDD and VDD − 150 mV, as the specification's levels
name. At ss_10n the maj3 tail sits 47 mV above VSS, so its error grows past 10 % when a 1 lies
more than 5 mV under VDD. The review found that at tt_100p yt_maj3_x1 in vectors (0,1,0)
and (1,0,1) does not restore a swing that it is fed on every input, which these ideal inputs
do not show (the yt design review table, Section 7); the self-fed rings of the swing bench
measure that case (Section 5.1).

The VBP range is limited on the side of large swings by the replica, whose pair device runs out
of drain voltage before the amplifier reaches its rail. At ss_100p the loop held R2 within 5 mV
of VREF all the way to VREF = VDD, so the least VBP found there, 0.150 V, is where the sweep
ended and not where the loop ran out.

At ff_100p the library fails. The logic cells' tails carry 1.80 and 1.82 times ISS with their
gate on VSS, and the IREF node of yt_bias sinks 2.04 ISS, MT1's 1.80 with MCF's gate current
(Section 5.2). The tail regulator cannot bring the IREF node down to VREF with VBN at or above
VSS, so VBN stands at 3 mV, the tails carry about twice ISS, the VBN loop has no gain and the
bias bench stops there. In the sign-off run of the step that added the fast corners the least
swing at ff_100p was 101.0 mV against a mark of 128.9 mV, and the self-fed rings settled at no
swing. A tail of lower W/L does not mend it. With the tails at ISS the pair's gate-source
voltage at ISS on the fast models is so small that the common source lies within a few
millivolts of the low output, and a gate cannot swing further than that voltage, so the swing
falls further. A pair weak enough to restore the buffer's swing at ff_100p leaves its tail at
ss_10n with 40 mV of drain voltage or less. No one set of sizes serves 100 pA on fast transistors and 10 nA
on slow ones at VDD = 0.40 V (the yt design review table, Section 15). The stretch row
tail_leak shows the tails' figure at every corner and gates nothing, and MCF's gate current is
part of the cell's figure, 0.26 ISS at ff_100p.

Only 25 °C and VDD = 0.40 V were run, as the specification names.
