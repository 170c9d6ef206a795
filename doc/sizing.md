# yt sizing study

## 1. Chosen sizes

The defaults of gen/params.tcl, which every committed cell is drawn at, are given below.

| device | parameters | W | L |
|---|---|---|---|
| tail of yt_buf_x1 | tail_w, tail_l | 0.60 µm | 8.00 µm |
| tail of yt_maj3_x1 | maj3_tail_w, tail_l | 0.62 µm | 8.00 µm |
| pair of yt_buf_x1 | pair_w, pair_l | 0.15 µm | 0.25 µm |
| A pair of yt_maj3_x1, first level over the tail | level1_w, level1_l | 0.40 µm | 0.20 µm |
| both B pairs of yt_maj3_x1, second level | level2_w, level2_l | 0.25 µm | 0.25 µm |
| C pair of yt_maj3_x1, third level | level3_w, level3_l | 0.25 µm | 0.30 µm |
| loads of yt_buf_x1 | load_w, load_l | 1.00 µm | 2.00 µm |
| loads of yt_maj3_x1 | load_w, maj3_load_l | 1.00 µm | 2.25 µm |

At these sizes yt_buf_x1 is 12.96 µm wide (97.98 µm²) and yt_maj3_x1 20.16 µm wide
(152.41 µm²), and both are clean in drc, lvs, pex, lef and original of `signoff run
signoff/yt.toml` and in klayout/wells.py.

The table below gives the swing figures of the drawn cells, measured by the study on the
project netlists that `make netlists` writes from the committed layout, Magic's extraction
with the junction of every NWell island (candidate `drawn`). The figures are those of the run
of Section 6. The driven figures are those of cells whose inputs come from the row's own cells
(Section 2). Every figure holds its mark at every corner, and the least driven margin is 3.5 mV
at tt_100p. Under device mismatch the margin is negative at both tt corners, and Section 5
gives the reason.

| corner | mark 4·n_n·U_T | least yt_buf_x1 swing | least yt_maj3_x1 swing | least margin | least driven yt_buf_x1 swing | least driven yt_maj3_x1 swing | least driven margin | largest distance from 150 mV | lowest 1 | highest 0 | least margin under mismatch |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_10n | 127.6 mV | 147.7 mV | 156.4 mV | 20.1 mV | 147.0 mV | 154.2 mV | 19.4 mV | 16.4 mV | 0.3963 V | 0.2522 V | −17.6 mV |
| tt_100p | 129.1 mV | 144.6 mV | 139.2 mV | 10.1 mV | 142.4 mV | 132.6 mV | 3.5 mV | 17.4 mV | 0.3868 V | 0.2550 V | −18.7 mV |
| ss_10n | 124.1 mV | 148.2 mV | 144.4 mV | 20.3 mV | 145.5 mV | 138.2 mV | 14.1 mV | 11.8 mV | 0.3967 V | 0.2585 V | not run |
| ss_100p | 125.1 mV | 148.0 mV | 158.3 mV | 22.9 mV | 147.4 mV | 156.5 mV | 22.2 mV | 16.4 mV | 0.3957 V | 0.2518 V | not run |

The bias, the headroom behind these figures and the speed of the same run are given below: the
least V_DS of the top pair device that is on and of the tail over every input vector, the
largest distance of a tail current from ISS on the buffer replica's VBN and on a maj3
replica's, the small-signal gain of yt_buf_x1 where its output crosses, and its delay at a
fanout of one.

| corner | VBN | VBP | top device, yt_buf_x1 | top device, yt_maj3_x1 | tail, yt_buf_x1 | tail, yt_maj3_x1 | largest tail error | largest tail error, maj3 replica | gain at the crossing | delay at fanout 1 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_10n | 0.173 V | 0.142 V | 106.9 mV | 79.9 mV | 144.7 mV | 110.7 mV | 0.9 % | 0.6 % | 2.42 | 214.0 ns |
| tt_100p | 0.023 V | 0.290 V | 11.0 mV | 5.3 mV | 242.5 mV | 225.6 mV | 2.3 % | 1.3 % | 2.60 | 20.52 µs |
| ss_10n | 0.220 V | 0.093 V | 185.1 mV | 155.6 mV | 66.2 mV | 47.5 mV | 7.9 % | 11.0 % | 1.48 | 216.0 ns |
| ss_100p | 0.067 V | 0.240 V | 65.6 mV | 30.8 mV | 185.7 mV | 169.3 mV | 3.3 % | 2.7 % | 2.70 | 21.36 µs |

The delays are those of the project netlists, whose junction of 10.2 fF on each output of
yt_buf_x1 more than doubles them (the yt cell template, Section 7.3). The swing, bias and gain
figures do not depend on the junction. The chosen candidate, whose yt_buf_x1 has the sizes of
the drawn one, gives 192.6 ns at tt_10n on the schematic cells with the same junction
(Section 3). The remaining 21.4 ns, 11 %, come from what the extraction holds beyond the
schematic cells, the wiring capacitance and the device diffusions.

## 2. Method

The study is study/sizing.tcl, run by `make sizing`. It measures every candidate of
study/candidates.txt at tt_10n, tt_100p, ss_10n and ss_100p (25 °C, VDD = 0.40 V) on schematic
netlists written from study/cells.sp, which holds the devices and nets of the cells' CDL with
the candidate's sizes and the junction of each output's NWell island. The candidate `drawn`
takes the sizes of gen/params.tcl and the project netlists that `make netlists` writes from the
committed layout, which carry the junction of every island. The candidate `before` holds the
sizes that gen/params.tcl gave when the decomposition was added, those of `drawn` in the run of
Section 6, so that its figures stay when the drawn cells are resized. Each candidate and corner
is one folder under build/sizing with its decks and logs, each ngspice run has one thread,
every deck sets gmin to 1e-15 S, and `make -j` shares the runs among the cores.

Each schematic candidate carries the junction of its own drawn islands, so that its delay
compares with that of the drawn cells. The area step draws both cells and yt_bias with the
generator at the candidate's sizes, Magic writes the GDS of each logic cell, and
klayout/islands.py reads its NWell islands. char/junctions.tcl gives the junction of each
output island from the kit's diode ddnwpsub for an output that swings from 0.25 to 0.40 V, as
in the project netlists (the yt cell template, Section 7). The two output islands of a cell
must have equal area and perimeter, or the step stops. The step writes the junction of each
cell into build/sizing/NAME/junctions.txt beside area.txt. The measure reads that record and
writes it into every deck as the parameters junction_buf and junction_maj3, and study/cells.sp
places each as a capacitor from each output of yt_buf_x1 and yt_maj3_x1 to VSS. A record that
is missing or garbled stops the measure before any deck runs. The decks of the candidate
`drawn` take neither parameter, since its netlists carry the junctions already. `make` runs
the measures of a candidate after its area step.

The area step also writes Magic's extraction of the candidate's yt_bias into
build/sizing/NAME/yt_bias.spice for the decomposition (item 8 below). The generator draws the
copies of the tail, the pair and the load in yt_bias at the candidate's sizes, so the study
takes the extraction of the drawing rather than the CDL, whose sizes are those of
gen/params.tcl. A candidate whose yt_bias the template cannot hold does not fit. In the run of
Section 6 the yt_bias of every candidate fitted.

The junctions of the runs of Section 6 are given below for each load size that the candidates
use. Each island has the area and perimeter that the yt cell template, Section 7.4, gives for
its load size, where that table holds the size.

| load W/L | maj3 load L | candidates | yt_buf_x1 output | yt_maj3_x1 output |
|---|---|---|---|---|
| 0.15/0.13 µm | 0.13 µm | first | 7.81 fF | 7.81 fF |
| 0.15/0.13 µm | 0.15 µm | chosen_min_load | 7.81 fF | 7.83 fF |
| 0.50/1.00 µm | 1.15 µm | chosen_half_load | 8.75 fF | 8.89 fF |
| 1.00/2.00 µm | 2.00 µm | first_load, narrow, graded_long, graded_short, wide_buffer, wide_levels, graded_tail4, small_tail, uniform, uniform_maj3_tail, chosen_even_load, large_pairs | 10.21 fF | 10.21 fF |
| 1.00/2.00 µm | 2.25 µm | before | 10.21 fF | 10.45 fF |
| 1.00/2.00 µm | 2.30 µm | short_pair, chosen_even_tail, chosen | 10.21 fF | 10.50 fF |
| 1.00/4.00 µm | 4.60 µm | chosen_long_load | 12.14 fF | 12.72 fF |

Every device of study/cells.sp takes its mismatch switch mm_ok from the deck parameter of its
group, which is 1 for a device that draws its mismatch and 0 for a nominal one. The groups are
given below. Every deck of the study defines all seven, and only the decomposition turns any
of them off.

| group | devices |
|---|---|
| tail | the tails of yt_buf_x1 and yt_maj3_x1 |
| pair | the pair of yt_buf_x1 |
| level1 | the A pair of yt_maj3_x1 |
| level2 | both B pairs of yt_maj3_x1 |
| level3 | the C pair of yt_maj3_x1 |
| load | the loads of both cells |
| bias | every device of yt_bias |

Each run measures the quantities below.

1. Bias. A buffer replica, one load over one pair device held on with an ideal sink of ISS,
   gives VBP by a sweep that puts its output at VDD − 150 mV. A reference tail whose drain is
   held at the replica's common-source voltage gives VBN by a sweep that makes it carry ISS,
   which is what the regulated tail mirror of the plan does. A maj3 replica, its three levels
   held on over a yt_maj3_x1 tail and load, gives a second VBN in the same way.
2. Vectors. yt_buf_x1 in both input states and yt_maj3_x1 in all eight, each on a supply of its
   own, under the buffer replica's VBN and again under the maj3 replica's, with inputs at VDD
   and VDD − 150 mV. The swing is the differential output in the sense the vector asks for, and
   the tail current is the cell's supply current. The study reports the least swing of each
   cell, the V_DS of the top pair device that is on and of the tail, and the largest distance of
   any tail current from ISS.
3. Driven levels. The vectors run again with every input at the lowest output 1 and the
   highest output 0 that the run before gave, until those levels move less than 0.2 mV or eight
   runs are spent, which is where a long chain of the worst gates of a row comes to rest. The
   study reports the driven swings, their largest distance from 150 mV, and the lowest 1 and
   the highest 0, which the output levels of the specification bound at VDD − 15 mV and
   VDD − 130 mV.
4. Pass mark. n_n is taken in weak inversion, at a tenth of ISS, from the slope of a lone pair
   device of yt_buf_x1, as the nslope bench takes it from the drawn cell, and the mark is
   4·n_n·U_T. The margin is the least swing of both cells less the mark, with ideal and with
   driven inputs.
5. Mismatch. At every corner, 30 copies of each cell under the nominal VBN and VBP, each copy
   drawing its own mismatch from the kit's mismatch models of the corner's process
   (mos_tt_mismatch or mos_ss_mismatch) with seed 1 and every group on. The figure is the mean
   less three sigma of each sample's least margin over every vector of both cells. Sign-off
   judges row swing_margin_mismatch at its tt corners only, and the study reports the ss
   corners beside them.
6. Speed. A buffer driven by a buffer and loaded by a third, from an ideal edge, gives the
   larger of the rising and falling differential delays, and a buffer swept through its
   crossing gives the gain there. Each output carries the junction of its island.
7. Area. The generator draws both cells and yt_bias at the candidate's sizes, and the area is
   that of the LEF outline of each logic cell. A candidate that the template cannot hold says
   so, has no islands and is not measured, and the table gives it as not measured.
8. Decomposition. `make decomposition` runs, for each candidate that DECOMPOSED names (`drawn`
   and `before` unless given) and each corner, 30 samples of one block. The block is a yt_bias
   fed by ISS from VDD with VREF at VDD − 150 mV, as sign-off's fixture has it, biasing one
   yt_buf_x1 and one yt_maj3_x1 that run every vector. Sample k runs alone with seed k + 1,
   once for each of the seven groups turned on alone and once with every device of the block
   on, yt_bias's included. The decks of a schematic candidate take the cells of study/cells.sp
   and the extraction of its yt_bias from the area step. The decks of the candidate `drawn`
   take the project netlists, whose device lines the study places in the groups by the net on
   the gate: VBN the tail, A or A_N of yt_buf_x1 the pair, A or A_N, B or B_N and C or C_N of
   yt_maj3_x1 the levels, VBP the load, and every device of yt_bias the bias. Each placed line
   takes mm_ok={mm_GROUP}, and a device that no net places stops the run, as does a line that
   is no kit MOS, capacitor or subcircuit bound. For each part the study reports the sigma over
   the samples of the least swing of each cell, and the mean, the sigma and the mean less three
   sigma of each sample's least margin under the mark of item 4. Beside the run with every
   device it gives the root sum of squares of the seven groups' sigmas.
   build/sizing/decomposition.md holds the tables.

The decomposition solves each sample as follows. The vectors are the steps of one DC sweep,
each step starting from the solution of the step before, and the sweep starts from the ideal
replica's VBN and VBP of item 1. Where Newton, gmin stepping and source stepping fail, ngspice
falls back on a transient op, which it runs for 10 µs unless told otherwise. At 100 pA that is
far short of the settling of the bias loops: in trial runs it left VBN at 45 mV in a deck of
all 30 blocks, where one block solves at 22 mV, and the IREF node of single blocks at ss_100p
55 to 100 mV under VREF. The decks therefore run the transient op for 100 ms in steps of
10 µs, which left the IREF node of those blocks within 0.04 mV of the solution that a sweep
reached without it, and run each sample alone, which converges more often than the deck of
30 blocks. The first step of the sweep repeats the first vector and is left out, so that Newton
refines a transient op's state before a step is read. Every kept step must find the IREF node
of yt_bias within 40 mV of VREF, where a regulating yt_bias holds it, and the regulating samples
of the trial runs lay within 20 mV. A sample that misses this runs again with the vectors in
reverse order, and a sample that misses it again stops the run. The table gives the count of
samples swept in reverse.

The whole of the decomposition differs from item 5 in the bias: yt_bias sets VBN and VBP of
each block with its own mismatch, where item 5 holds them at the ideal replica's values. Each
part draws its samples from the seeds 1 to 30, but ngspice draws a device's mismatch only
where its switch is on, so that a part's samples are not the whole's with the other groups
turned off: with the tail and the pair on, the first sample's maj3 swing in one vector moved
from 164.4 to 151.9 mV against the tail alone, at tt_10n on the drawn cells, though the pair
is not in yt_maj3_x1. Each sigma therefore carries the error of 30 samples, about 13 %. The
sigma of the least margin is no sum of parts, since each sample's least margin takes the least
of both cells, and the mean margin of the whole falls below that of every part for the same
reason.

A candidate holds at the four corners when its margin with ideal and with driven inputs is
0 mV or more (row swing_margin), every driven swing lies within 20 mV of 150 mV (row
swing_spread), the driven levels settle and keep the output levels, every tail lies within
10 % of ISS on the buffer replica's VBN (row bias_tail_error), VBP lies 40 mV or more from
both supplies (row bias_vbp_headroom), and at ss_10n the tail of each cell keeps a V_DS of
4 U_T or more at the corner's temperature, 102.8 mV at 25 °C. The last is a condition of the
study, not a row of the specification, and the verdict names the cell whose tail misses it.
The mismatch verdict uses row swing_margin_mismatch at all four corners, where sign-off judges
only its tt corners.

tests/sizing.test checks the tail part of the decomposition by hand. The paper "Subthreshold
Source-Coupled Logic Circuits for Ultra-Low-Power Applications", Section II-D, eq. (10), gives
the swing's sensitivity to a tail current error as sigma(dV_SW) = U_T·n_p/(n_p − 1)·sigma(dI/I).
The test takes sigma(dI/I) of the drawn tail, 0.60 by 8.00 µm, from the kit's delvto_mm and
factuo_mm over the square root of W·L, the first times the tail's gm/I_D, and n_p as the
slope factor 1 + gmb/gm of the load that carries the tail current, both read at tt_10n at the
operating point of one block without mismatch. It compares the result with the tail part of
yt_buf_x1 of the drawn cells at tt_10n within 30 %, and checks that twice and half the study's
figure miss. In a run of the test the study gave 8.76 mV and the hand calculation 7.44 mV, a
ratio of 1.18, from a gm/I_D of 27.9 per volt, a sigma(dI/I) of 5.0 % and an n_p of 1.21. The
load carries 9.9 nA nearer moderate than weak inversion, where I_D/(gm·U_T) is 1.32 and no
longer equals the slope factor. With that value as n_p the hand calculation gives 5.3 mV, 40 %
under the study, since eq. (10) takes the load in weak inversion. The kit's dw_mm and dl_mm,
which the test leaves out, would add about 1 % to sigma(dI/I).

## 3. Candidates

The candidates are listed below with their sizes, their area and both verdicts. `first` is the
set of the first drawn cells. `narrow`, `graded_long` and `graded_short` take the directions
that the sizing issue gave. `wide_buffer`, `wide_levels`, `graded_tail4`, `small_tail`,
`short_pair` and `chosen` come from a random search and a step-by-step search over the same
vectors under a similar replica bias, made with scratch scripts outside the project, and
`uniform_maj3_tail` is a direction of the fresh review of this study (the yt design review
table, Section 5). The rows named after `chosen` vary its tail and loads, and
`chosen_min_load` puts the minimum-size load beside it. The areas and verdicts are those of
the run of Section 6, and equal those of the run before this step. The misses of each candidate
are listed in build/sizing/table.md.

| candidate | tail W/L | maj3 tail W | pair W/L | level 1 W/L | level 2 W/L | level 3 W/L | load W/L | maj3 load L | yt_buf_x1 µm² | yt_maj3_x1 µm² | four corners | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 0.60/1.00 | 0.60 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.15/0.13 | 0.13 | 54.43 | 94.35 | misses | misses |
| first_load | 0.60/1.00 | 0.60 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 1.00/2.00 | 2.00 | 83.46 | 105.24 | misses | misses |
| narrow | 0.60/1.00 | 0.60 | 0.15/0.18 | 0.15/0.18 | 0.15/0.18 | 0.15/0.18 | 1.00/2.00 | 2.00 | 83.46 | 97.98 | misses | misses |
| graded_long | 0.60/1.00 | 0.60 | 0.15/0.25 | 0.15/0.25 | 0.15/0.25 | 0.15/0.35 | 1.00/2.00 | 2.00 | 83.46 | 101.61 | misses | misses |
| graded_short | 0.60/1.00 | 0.60 | 0.15/0.18 | 0.15/0.18 | 0.15/0.20 | 0.15/0.25 | 1.00/2.00 | 2.00 | 83.46 | 97.98 | misses | misses |
| wide_buffer | 0.15/4.00 | 0.15 | 0.50/0.13 | 0.15/0.20 | 0.30/0.20 | 0.20/0.25 | 1.00/2.00 | 2.00 | 83.46 | 119.75 | misses | misses |
| wide_levels | 0.30/1.00 | 0.30 | 0.30/0.15 | 0.50/0.15 | 0.30/0.20 | 0.50/0.25 | 1.00/2.00 | 2.00 | 83.46 | 97.98 | misses | misses |
| graded_tail4 | 0.60/4.00 | 0.60 | 0.15/0.25 | 0.15/0.30 | 0.25/0.25 | 0.20/0.35 | 1.00/2.00 | 2.00 | 83.46 | 123.38 | misses | misses |
| small_tail | 0.15/2.00 | 0.15 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/2.00 | 2.00 | 83.46 | 108.86 | misses | misses |
| uniform | 0.60/8.00 | 0.60 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/2.00 | 2.00 | 97.98 | 152.41 | misses | misses |
| uniform_maj3_tail | 0.60/8.00 | 0.64 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/2.00 | 2.00 | 97.98 | 152.41 | misses | misses |
| short_pair | 0.60/8.00 | 0.60 | 0.15/0.20 | 0.30/0.20 | 0.25/0.22 | 0.25/0.35 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | holds | misses |
| chosen_even_tail | 0.60/8.00 | 0.60 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | misses | misses |
| chosen_even_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1.00/2.00 | 2.00 | 97.98 | 152.41 | misses | misses |
| chosen | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | holds | misses |
| chosen_min_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 0.15/0.13 | 0.15 | 97.98 | 137.89 | misses | misses |
| chosen_half_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 0.50/1.00 | 1.15 | 97.98 | 145.15 | holds | misses |
| chosen_long_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1.00/4.00 | 4.60 | 112.49 | 170.55 | misses | misses |
| large_pairs | 0.60/8.00 | 0.60 | 0.60/1.00 | 0.60/1.00 | 0.60/1.00 | 0.60/1.00 | 1.00/2.00 | 2.00 | 108.86 | 174.18 | misses | misses |
| drawn | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1.00/2.00 | 2.25 | 97.98 | 152.41 | holds | misses |

The worst figure of each candidate over the four corners in the run of Section 6 is given
below, with the corner that sets it. Against a run of the sources before this step, only the
delays of the schematic candidates differ, since they now carry the junctions of their islands.

| candidate | least yt_buf_x1 swing | least yt_maj3_x1 swing | least margin | least driven margin | largest distance from 150 mV | highest output 0 | largest tail error | largest tail error, maj3 replica | least mismatch margin | VBP span | delay at tt_10n |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 128.1 mV tt_100p | 103.8 mV tt_100p | −26.5 mV tt_100p | −134.8 mV tt_100p | 154.5 mV tt_100p | 0.3335 V tt_100p | 3.7 % ss_10n | 4.1 % ss_10n | −170.7 mV tt_10n | −0.015 to 0.257 V | 121.1 ns |
| first_load | 128.3 mV tt_100p | 104.8 mV tt_100p | −25.5 mV tt_100p | −134.5 mV tt_100p | 154.2 mV tt_100p | 0.3377 V tt_100p | 3.7 % ss_10n | 4.1 % ss_10n | −83.6 mV tt_10n | 0.093 to 0.290 V | 208.3 ns |
| narrow | 146.3 mV tt_100p | 67.5 mV ss_10n | −58.7 mV ss_10n | −273.2 mV ss_10n | 297.0 mV ss_10n | 0.3999 V ss_10n | 40.0 % ss_10n | no VBN at ss_10n | −113.8 mV tt_10n | 0.093 to 0.290 V | 193.9 ns |
| graded_long | 144.7 mV tt_100p | 120.0 mV ss_10n | −4.0 mV ss_10n | −52.2 mV ss_10n | 78.1 mV ss_10n | 0.3146 V ss_10n | 13.6 % ss_10n | 19.4 % ss_10n | −87.8 mV tt_10n | 0.093 to 0.290 V | 193.2 ns |
| graded_short | 146.3 mV tt_100p | 95.9 mV ss_10n | −30.2 mV ss_10n | −147.3 mV ss_10n | 171.1 mV ss_10n | 0.3779 V ss_10n | 26.4 % ss_10n | 57.1 % ss_10n | −98.4 mV tt_10n | 0.093 to 0.290 V | 193.9 ns |
| wide_buffer | 143.9 mV tt_100p | 134.9 mV tt_100p | −14.9 mV tt_100p | −26.4 mV tt_100p | 26.6 mV tt_100p | 0.2672 V tt_100p | 12.4 % ss_10n | 13.6 % ss_10n | −94.7 mV tt_100p | 0.093 to 0.290 V | 205.5 ns |
| wide_levels | 145.2 mV tt_100p | 130.9 mV tt_100p | −12.8 mV tt_100p | −34.1 mV tt_100p | 40.3 mV tt_100p | 0.2760 V tt_100p | 3.1 % ss_10n | 6.7 % ss_10n | −118.1 mV tt_10n | 0.093 to 0.290 V | 198.8 ns |
| graded_tail4 | 144.6 mV tt_100p | 128.9 mV tt_100p | −0.2 mV tt_100p | −35.3 mV tt_100p | 56.2 mV tt_100p | 0.2858 V tt_100p | 6.8 % ss_10n | 8.7 % ss_10n | −55.0 mV tt_10n | 0.093 to 0.290 V | 192.8 ns |
| small_tail | 142.9 mV tt_100p | 127.8 mV tt_100p | 0.4 mV tt_100p | −45.8 mV tt_100p | 68.4 mV tt_100p | 0.2931 V tt_100p | 7.9 % ss_10n | 10.3 % ss_10n | −101.7 mV tt_10n | 0.093 to 0.290 V | 193.7 ns |
| uniform | 143.0 mV tt_100p | 127.8 mV tt_100p | 0.4 mV tt_100p | −46.3 mV tt_100p | 68.9 mV tt_100p | 0.2934 V tt_100p | 8.3 % ss_10n | 10.8 % ss_10n | −42.4 mV tt_10n | 0.093 to 0.290 V | 192.8 ns |
| uniform_maj3_tail | 143.0 mV tt_100p | 132.3 mV tt_100p | 4.8 mV tt_100p | −18.9 mV tt_100p | 41.4 mV tt_100p | 0.2731 V tt_100p | 7.2 % ss_100p | 6.1 % ss_100p | −34.7 mV tt_10n | 0.093 to 0.290 V | 192.8 ns |
| short_pair | 145.9 mV tt_100p | 139.2 mV tt_100p | 7.1 mV tt_100p | 1.8 mV tt_100p | 16.1 mV tt_100p | 0.2543 V ss_10n | 6.8 % ss_10n | 9.0 % ss_10n | −31.0 mV tt_10n | 0.093 to 0.290 V | 192.8 ns |
| chosen_even_tail | 144.5 mV tt_100p | 138.3 mV tt_100p | 9.2 mV tt_100p | 2.5 mV tt_100p | 18.4 mV tt_100p | 0.2608 V ss_10n | 10.6 % ss_10n | 14.6 % ss_10n | −25.8 mV tt_10n | 0.093 to 0.290 V | 192.6 ns |
| chosen_even_load | 144.5 mV tt_100p | 128.9 mV ss_10n | 3.1 mV tt_100p | −17.9 mV ss_10n | 43.8 mV ss_10n | 0.2866 V ss_10n | 7.9 % ss_10n | 10.9 % ss_10n | −37.2 mV tt_10n | 0.093 to 0.290 V | 192.6 ns |
| chosen | 144.5 mV tt_100p | 140.2 mV tt_100p | 11.1 mV tt_100p | 4.1 mV tt_100p | 19.4 mV tt_10n | 0.2551 V tt_100p | 8.0 % ss_10n | 11.0 % ss_10n | −23.7 mV tt_10n | 0.093 to 0.290 V | 192.6 ns |
| chosen_min_load | 144.6 mV tt_100p | 51.9 mV ss_100p | −73.2 mV ss_100p | −273.1 mV ss_100p | 298.1 mV ss_10n | 0.4000 V ss_10n | 7.6 % ss_10n | 10.3 % ss_10n | −145.6 mV tt_10n | −0.015 to 0.257 V | 103.5 ns |
| chosen_half_load | 144.5 mV tt_100p | 139.6 mV tt_100p | 10.5 mV tt_100p | 3.8 mV tt_100p | 17.1 mV tt_100p | 0.2602 V ss_10n | 7.9 % ss_10n | 11.0 % ss_10n | −45.1 mV tt_10n | 0.086 to 0.287 V | 130.7 ns |
| chosen_long_load | 144.5 mV tt_100p | 140.8 mV tt_100p | 11.7 mV tt_100p | 4.5 mV tt_100p | 23.0 mV tt_10n | 0.2552 V tt_100p | 8.0 % ss_10n | 11.0 % ss_10n | −20.7 mV tt_100p | 0.071 to 0.270 V | 267.7 ns |
| large_pairs | 123.3 mV tt_100p | 98.1 mV tt_100p | −29.9 mV tt_100p | −130.2 mV tt_100p | 152.2 mV tt_100p | 0.3373 V tt_100p | 1.8 % ss_10n | 2.0 % ss_10n | −43.0 mV tt_100p | 0.093 to 0.290 V | 214.6 ns |
| drawn | 144.6 mV tt_100p | 139.2 mV tt_100p | 10.1 mV tt_100p | 3.5 mV tt_100p | 17.4 mV tt_100p | 0.2585 V ss_10n | 7.9 % ss_10n | 11.0 % ss_10n | −18.7 mV tt_100p | 0.093 to 0.290 V | 214.0 ns |

## 4. Choice

The on pair device's V_DS is its V_GS less the swing, and its V_GS falls by about 150 mV from
ss_10n to tt_100p. A strong pair leaves the tail room at ss_10n and starves itself at tt_100p,
as `first` shows with 2.4 mV of V_DS and a maj3 swing of 103.8 mV there. A weak pair does the
opposite, and in yt_maj3_x1 the three levels stack their V_GS, so that `narrow` and
`graded_short` drive the maj3 tail to 15 to 20 mV of V_DS at ss_10n, where the tail carries
60 to 74 % of ISS. On this kit a 0.15 µm wide sg13_lv_nmos grows weaker as its length falls
below about 1 µm, so the useful pairs are narrow and short.

Under ideal inputs `uniform`, with every pair 0.30 µm long, holds every corner by 0.4 mV, but
its maj3 steers too little of the tail at tt_100p, where the top device that is on has 8 mV of
V_DS. Driven by its own cells, the maj3 output 0 then climbs to 0.293 V and the driven swing
falls to 81 mV after eight runs, still falling. The chosen set answers this in three ways. The
maj3 loads are 2.30 µm long where the buffer's are 2.00 µm, so that on the common VBP a maj3
output drops more for the same current and its swing holds where its stack steers less
(`chosen_even_load` misses by 17.9 mV without it). The drawn cells take 2.25 µm: under yt_bias
the swing bench put the maj3 swing at tt_10n 20.1 mV from 150 mV with 2.30 µm loads (the yt
replica bias, Section 5), and at 2.25 µm the study gives 17.4 mV at worst for a least margin of
10.1 mV at tt_100p, 1.0 mV less than the chosen candidate's. The maj3 tail is 0.62 µm wide where the
buffer's is 0.60 µm, which lifts the maj3 current by a few percent and keeps its tail within 8.0
% of ISS at ss_10n, while the wider 0.64 µm tail of `uniform_maj3_tail` alone still misses the
driven margin by 18.9 mV. The levels are graded, 0.40 µm wide and 0.20 µm long at the A level
down to 0.25 by 0.30 µm at the C level, and the buffer pair is 0.15 by 0.25 µm, where a 0.20 µm
length (`short_pair`) also holds but gives a gain of 0.97 at the crossing at ss_10n against 1.48
here.

The tail's W/L sets VBN and its area sets how far each gate's current strays from ISS under
mismatch. A tail of 0.60 by 8.00 µm has the W/L of the 0.15 by 2.00 µm tail of `small_tail`
and sixteen times its area, and moves the mismatch margin at tt_10n from −101.7 mV to
−42.4 mV (`uniform`). It costs 1.92 µm of width in yt_buf_x1 and 5.76 µm in yt_maj3_x1.

The load's W/L sets VBP. The minimum-size load needs −0.015 V at ss_10n, beyond any amplifier on
a 0.40 V supply, and loses the maj3 swing (`chosen_min_load`). A load of 1.00 by 2.00 µm moves
the span to 0.093 to 0.290 V, 93 mV clear of VSS and 110 mV clear of VDD. A load of 0.50 by
1.00 µm has the same W/L and about two thirds of the delay, 130.7 ns against 192.6 ns at
tt_10n, and loses 21.4 mV of mismatch margin (`chosen_half_load`). A load of 1.00 by 4.00 µm
gains 3 mV of mismatch margin, adds 39 % to the delay at 267.7 ns and takes the tt_10n swing
23.0 mV from 150 mV (`chosen_long_load`). The junction of the load's island moves little with
the load's size (the yt cell template, Section 7.4) and sets most of each delay. The load
therefore moves the delay less than in the run before this step, whose schematic cells had no
junction, and where the half load gave a third of the delay and the long load nearly doubled
it. The chosen load is the 1.00 by 2.00 µm of the plan's risk R5.

With one VBN from a buffer replica every tail stays within 8.0 % of ISS. A maj3 replica would
take the tails to 11.0 % at ss_10n, so the replica of yt_bias stays a buffer replica.

## 5. Open items

1. The swing margin under mismatch is −17.6 mV at tt_10n and −18.7 mV at tt_100p for the drawn
   cells, and no candidate holds it. A longer load (`chosen_long_load`) gains about 3 mV, the
   tail and the load cannot grow much further in the template's height, and the pairs large
   enough to match well (`large_pairs`) lose the nominal swing at tt_100p by 29.9 mV. The row
   swing_margin_mismatch stands on signoff/pending with these figures.
2. The driven margin at tt_100p (3.5 mV) is thin. The swing bench judges the swing again under
   yt_bias, whose figures the yt replica bias gives.
3. The study's bias is ideal: the replica's sink is exactly ISS, the mirror holds its drain
   exactly, and the bias carries no mismatch. The yt replica bias gives the amplifier's range
   and the swing under yt_bias with its own mismatch.
4. Only VDD = 0.40 V and 25 °C were run, as the specification names. VBN lies 23 mV above VSS at
   tt_100p, which leaves a warmer die little room.
5. The gain at the crossing and the delay were measured on yt_buf_x1 only.

## 6. Runs

The step that added the decomposition, the mismatch at every corner, the tail V_DS condition
and the candidate `before` ran on this machine with at most three ngspice runs at once, while
other work shared its eight cores. It ran `make netlists` (4 s, at the start of the step), then
`make -j3 sizing` into an emptied build/sizing (5 min 55 s), then `make -j3 decomposition` for
`drawn` and `before` (42 min 1 s), and then `make unit` (2 min 15 s, 511 cases passed and none
failed). Its tables are build/sizing/table.md and build/sizing/decomposition.md, and Sections
1, 3, 4 and 5 do not yet carry them.

Against the figures that Sections 1 and 3 give from the run of the fourth paragraph, the
nominal figures and the mismatch margins at tt_10n and tt_100p are unchanged. The run adds the
mismatch margins at ss_10n and ss_100p, and the least mismatch margin of 16 of the 21
candidates now lies at ss_10n, that of `drawn` at −47.5 mV. The tail V_DS condition at ss_10n
makes 18 of the 21 candidates miss, among them every candidate that held before (`short_pair`,
`chosen`, `chosen_half_load` and `drawn`), whose tails keep 44.8 to 66.2 mV in yt_buf_x1 and
38.7 to 47.5 mV in yt_maj3_x1 against 102.8 mV. `first`, `first_load` and `large_pairs` keep
the tail V_DS and miss on other rows, so that no candidate holds at the four corners in this
run.

The decomposition of `before` at ss_100p took most of its time. 147 of its 240 decks reached a
step only by the transient op of 100 ms, against 4 of the 240 decks of `drawn` there and none
at the other corners, and no sample of either candidate needed the reverse sweep. The tail part
of yt_buf_x1 of `drawn` at tt_10n is 8.76 mV, the figure that the hand check of Section 2 uses.

The figures of Sections 1, 3, 4 and 5 were made by one `make -j8 sizing` run on this machine
from the sources of the step that added the island junctions, into an emptied build/sizing, in
2 min 2 s. Those tables are copied from build/sizing/table.md, which the run writes, and the
junctions of Section 2 from each candidate's junctions.txt, which the run of this step gave
again to the digits of that table.

A run of the sources before that step in a fresh clone, on the same project netlists
(`make -j6 sizing`, 2 min 5 s), wrote a table in which every figure of the schematic candidates
equals the one that the earlier form of this document gave. Against that table the run of that
step differs only in the delays of the schematic candidates, at every corner, since their
outputs then came to carry the junctions. The verdicts and the chosen set were unchanged. The
delays of the candidate `drawn` are equal in both runs, 214.0 ns at tt_10n. The earlier form of
this document gave 87.1 ns, from a run on the netlists of `signoff extract`, before the project
netlists carried the junctions.

`make sizing` and `make decomposition` are not part of `make test`. The tests of the study's
code in tests/sizing.test are, and they compare the study's VBP, swing, gain at the crossing
and delay at tt_10n with second simulations or with the replica's 150 mV, and the tail part of
the decomposition with eq. (10) of the STSCL paper (Section 2). They also draw the chosen
candidate and check its junction record and its extracted yt_bias, and check that a missing or
garbled record, output islands that differ and a schematic deck without the junctions stop the
study. For the decomposition they check the placing of each device in its group and each
device that cannot be placed, the deck's inputs and senses at every step in both directions,
the figures of one part against a hand calculation, a missing or garbled swing, the IREF limit
just inside and just past 40 mV, and the reverse sweep and the stop on ngspice outputs that the
case makes up. For the verdict they check a tail V_DS just past 4 U_T for each cell, the cell
named in both orders and a mismatch margin just past 0 mV at ss_10n.
