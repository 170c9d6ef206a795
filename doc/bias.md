# yt replica bias

## 1. Function

yt_bias sets the two bias tracks of a row of yt cells. It takes a reference current IREF equal
to the tail current ISS and a reference voltage VREF = VDD − 150 mV, and drives VBN, on which
every gate's tail carries ISS, and VBP, at which every gate's load drops 150 mV at ISS. One
yt_bias serves a row through the tracks. The circuit follows the plan of record, Section 3, and
is written by hand in cdl/yt_bias.cdl. Its layout is not drawn yet, so sign-off judges the
bias and swing rows on its schematic with the extracted logic cells around it.

## 2. Circuit

The cell has five parts, listed below with their devices. Every nMOS and pMOS is a sg13_lv
device, the tail copies are the 0.60 by 8.00 µm tail of yt_buf_x1, and the pair copies its
0.15 by 0.25 µm pair.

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
two nodes of the tail loop and gives it the zero that makes it stable. The bias cell draws 11.9
to 13.1 times ISS, IREF included (Section 5), which is 19 to 21 % of what a row of 64 gates
draws. The amplifier's input pair, fold sources, diode loads and output mirrors have four
times the area that their currents need, at the same W/L, since their mismatch sets the
replica's offset.

## 3. Loops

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
dominant pole, 2.5 to 2.8 pF at the loop's crossing for the bench's row of 64 gates, and the
amplifier's inner nodes are diodes or folding nodes of low impedance.

## 4. Benches

Two benches judge the cell, each on the netlists that sign-off supplies.

1. benches/bias.sp places yt_bias under a row of 64 gates: yt_buf_x1 in both states and
   yt_maj3_x1 in all eight vectors on ammeters of their own, a chain of three yt_buf_x1, and 51
   more yt_maj3_x1 as eight instances of six or nine parallel copies. It prints the replica
   error R2 − VREF, each measured cell's supply current, which is its tail current, the cell's
   own supply current, and VBN and VBP. The VBN loop gain T comes from the closed-loop response
   H of the IREF node to a test voltage on VREF, as T = H / (1 − H), which is the return ratio
   at the gate of MN1.
   The VBP loop gain comes from a test current into VBP, as the current that the bias pin
   returns over the current that the row takes, T = −i_pin / i_row, which neglects the pin's own
   admittance. The VBP range is the span of VBP over which the loop holds R2 within 5 mV of
   VREF when VREF of a second yt_bias, whose VBN is held, is swept from 0 V to VDD. The delay of
   the middle buffer of the chain at a fanout of one sets the time unit. The start-up run ramps
   VDD and IREF from zero over 100 delay guesses of ln2·8 fF·150 mV/ISS, with IREF falling as
   its node nears VDD as a pMOS source's current does within a few U_T of its supply, and reads
   the replica error, VBN and the tails 1000 measured delays after the ramp's end. benches/bias.tcl turns these into
   the figures of the rows bias_replica_error, bias_tail_error, bias_vbp_headroom,
   bias_phase_margin (the lesser of the two loops) and bias_startup.
2. benches/swing.sp places yt_bias under the same row and prints the swing of each measured
   vector, the high output less the low one. n_n is ID/(gm·U_T) of a diode-connected pair nMOS
   that carries ISS/10, at which point it lay within 0.1 % of the slope that the nslope bench
   takes at a drain of 0.2 V. benches/swing.tcl gives the least margin against 4·n_n·U_T, the
   distance of yt_buf_x1's swing from 150 mV and the largest such distance over every cell. The
   same bench runs as the 30-sample mismatch row.

tests/bias.test covers the scripts' readers and picks, and tests/bias_sim.test compares the
phase margins at ss_10n with loops broken at the gate of the replica's load and at the gate of
MN1 in a copy of the CDL, within 3°, and the largest tail error with the current through that
cell's own tail device, within 0.2 points. Broken at the load's gate, the VBP loop keeps a
second path through the row and VBN, which dips its gain under 1 near 2.5 kHz at ss_10n, so
that comparison is made at the crossing where the loop runs out of gain (the yt design review
table, Section 6).

## 5. Figures

The tables below give the figures of one `signoff run signoff/yt.toml` of this step, on the
schematic of yt_bias with the extracted yt_buf_x1 and yt_maj3_x1. The first gives the DC
figures of the bias bench. The largest tail error is over yt_buf_x1 in both states and
yt_maj3_x1 in all eight vectors, and the own current counts IREF.

| corner | VBN | VBP | replica error | largest tail error | VBP headroom | VBP held | own current / ISS |
|---|---|---|---|---|---|---|---|
| tt_10n | 0.173 V | 0.142 V | 0.21 mV | 0.88 % | 141.7 mV | 0.079 to 0.174 V | 11.9 |
| tt_100p | 0.022 V | 0.291 V | 0.91 mV | 3.06 % | 109.2 mV | 0.234 to 0.326 V | 12.9 |
| ss_10n | 0.220 V | 0.093 V | 0.04 mV | 7.96 % | 92.5 mV | 0.064 to 0.108 V | 12.5 |
| ss_100p | 0.066 V | 0.240 V | 0.22 mV | 2.81 % | 159.8 mV | 0.150 to 0.298 V (sweep end) | 13.1 |

The next table gives the two loops: the margin and crossing of each, the capacitance that the
row puts on each track at that crossing, which is the load of the loop, and the gate delay that
sets the start-up run's length.

| corner | VBN loop margin | VBN loop crossing | VBP loop margin | VBP loop crossing | row on VBN at the crossing | row on VBP at the crossing | gate delay, fanout 1 |
|---|---|---|---|---|---|---|---|
| tt_10n | 63.6° | 9.9 kHz | 72.0° | 60.4 kHz | 1.34 pF | 2.78 pF | 87.5 ns |
| tt_100p | 94.4° | 69 Hz | 84.5° | 658 Hz | 1.19 pF | 2.47 pF | 8.93 µs |
| ss_10n | 69.3° | 5.8 kHz | 70.7° | 67.9 kHz | 1.57 pF | 2.73 pF | 88.7 ns |
| ss_100p | 79.6° | 58 Hz | 80.1° | 912 Hz | 1.09 pF | 2.54 pF | 8.84 µs |

The start-up run's figures 1000 delays after the ramp's end are given below. The row
bias_startup judges the replica error alone, which misses at ss_10n, and at tt_10n it passes
while VBN and the tails have not settled (Section 6).

| corner | replica error | VBN against the operating point | largest tail error against ISS |
|---|---|---|---|
| tt_10n | 3.68 mV | −25.5 mV | 51.6 % |
| tt_100p | 0.95 mV | −0.2 mV | 3.8 % |
| ss_10n | 43.00 mV | −95.2 mV | 93.5 % |
| ss_100p | 0.23 mV | −0.2 mV | 2.2 % |

The last table gives the swing bench. Under 30 samples of device mismatch at tt_10n the least
margin has a mean less three standard deviations of −25.9 mV, so the row
swing_margin_mismatch is missed (Section 6).

| corner | mark 4·n_n·U_T | least swing | least margin | yt_buf_x1 from 150 mV | largest distance from 150 mV |
|---|---|---|---|---|---|
| tt_10n | 127.7 mV | 147.9 mV | 20.2 mV | 2.1 mV | 17.1 mV |
| tt_100p | 129.0 mV | 139.1 mV | 10.1 mV | 4.8 mV | 10.9 mV |
| ss_10n | 124.0 mV | 144.4 mV | 20.4 mV | 1.8 mV | 9.7 mV |
| ss_100p | 125.2 mV | 148.2 mV | 23.0 mV | 1.8 mV | 16.9 mV |

## 6. Special cases

Start-up depends on the reference source. With an IREF that falls as its node nears VDD, as a
pMOS source does, the IREF node cannot rise the pMOS threshold above VREF that MSU needs, so
the start-up path stays off, and the tail regulator raises VBN at a twentieth of ISS into the
row's 1.1 to 1.6 pF. At ss_10n VBN is still 95 mV low 1000 delays after the ramp, and the row
bias_startup misses by 38 mV; at tt_10n the replica error passes while VBN is 25 mV low. With
an ideal IREF, which can drive its node above VDD, the replica error met the row at every
corner in the runs made before the source was limited, while the review found the tails still
11 % high at tt_10n and 9 % at ss_10n then (the yt design review table, Section 7). The fix, a
start-up path that needs no node above VDD or a regulator that slews faster for large errors,
is still to be made.

At tt_100p the gates of the 128 loads of a row of 64 yt_maj3_x1 leaked 6.5 pA into VBP
through their thin oxide in a schematic run apart from the benches, 6.5 % of ISS, and the
amplifier must sink it. The gate of MCF leaks part of the reference in the same way: the review
measured 3.2 pA at tt_100p, which leaves the tails 3 % low there.

Under device mismatch the bias moves the swing of every gate on the row at once. In 30
samples of a schematic run apart from the benches at tt_10n, four parallel replica half-gates
brought the standard deviation of the least margin from 15.9 mV to 11.6 mV, and amplifier
devices of four times the area brought it to 9.2 mV, close to the gates' own share. The row
swing_margin_mismatch still misses, since the gates' own mismatch takes about as much as the
margin on its own (the yt sizing study, Section 5).

The swing and tail figures take inputs at VDD and VDD − 150 mV, as the specification's levels
name. At ss_10n the maj3 tail sits 47 mV above VSS, so its error grows past 10 % when a 1 lies
more than 5 mV under VDD. At tt_100p yt_maj3_x1 in vectors (0,1,0) and (1,0,1) does not
restore a swing that it is fed on every input, which these ideal inputs do not show (the yt
design review table, Section 7).

The VBP range is limited on the side of large swings by the replica, whose pair device runs out
of drain voltage before the amplifier reaches its rail. At ss_100p the loop held R2 within 5 mV
of VREF all the way to VREF = VDD, so the least VBP found there, 0.150 V, is where the sweep
ended and not where the loop ran out.

Only 25 °C and VDD = 0.40 V were run, as the specification names.
