# yt sizing study

## 1. Chosen sizes

The defaults of gen/params.tcl, which every committed cell is drawn at, are given below. Each
device of a maj3 level is drawn as three fingers in series, and its W and L are those of one
finger.

| device | parameters | W | L | fingers in series |
|---|---|---|---|---|
| tail of yt_buf_x1 | tail_w, tail_l | 0.60 µm | 8.00 µm | 1 |
| tail of yt_maj3_x1 | maj3_tail_w, tail_l | 0.62 µm | 8.00 µm | 1 |
| pair of yt_buf_x1 | pair_w, pair_l | 0.22 µm | 0.38 µm | 1 |
| A pair of yt_maj3_x1, first level over the tail | level1_w, level1_l, level1_series | 0.34 µm | 0.49 µm | 3 |
| both B pairs of yt_maj3_x1, second level | level2_w, level2_l, level2_series | 0.15 µm | 0.69 µm | 3 |
| C pair of yt_maj3_x1, third level | level3_w, level3_l, level3_series | 0.43 µm | 0.65 µm | 3 |
| loads of yt_buf_x1 | load_w, load_l | 1.40 µm | 2.80 µm | 1 |
| loads of yt_maj3_x1 | load_w, maj3_load_l | 1.40 µm | 3.11 µm | 1 |

The table below compares the drawn cells with those before the mismatch sizing step (candidate
`before`, the sizes the cells were drawn at until then). The widths and areas are those of
the LEF outlines, and the delays those of the delay bench at a fanout of one, the larger of the
rising and falling delays, from `signoff sim signoff/yt.toml delay --corner C` on the project
netlists of each step's layout. Both cells stay clean in drc, lvs, pex, lef and original of
`signoff run signoff/yt.toml` and in klayout/wells.py.

| figure | before | drawn |
|---|---|---|
| width of yt_buf_x1 | 12.96 µm | 13.44 µm |
| area of yt_buf_x1 | 97.98 µm² | 101.61 µm² |
| width of yt_maj3_x1 | 20.16 µm | 38.88 µm |
| area of yt_maj3_x1 | 152.41 µm² | 293.93 µm² |
| width of yt_bias | 281.76 µm | 282.72 µm |
| delay of yt_buf_x1, tt_10n | 215.3 ns | 287.2 ns |
| delay of yt_maj3_x1, tt_10n | 307.2 ns | 481.8 ns |
| delay of yt_buf_x1, tt_100p | 21.10 µs | 26.17 µs |
| delay of yt_maj3_x1, tt_100p | 27.72 µs | 40.83 µs |
| delay of yt_buf_x1, ss_10n | 220.3 ns | 286.9 ns |
| delay of yt_maj3_x1, ss_10n | 328.0 ns | 500.3 ns |
| delay of yt_buf_x1, ss_100p | 21.54 µs | 28.81 µs |
| delay of yt_maj3_x1, ss_100p | 29.55 µs | 44.82 µs |

yt_maj3_x1 nearly doubles, since each of its eight level devices is now three fingers, and the
delays grow by about a third in yt_buf_x1 and by about a half in yt_maj3_x1, from the larger
load islands (11.4 and 11.7 fF per output against 10.2 and 10.5 fF) and the larger gates.

The margins below are those of the study's run of Section 7, with the mark of Section 2, item
4, at each corner, nominal and under mismatch with a bias free of mismatch, and beside them
sign-off's margin under mismatch with yt_bias's own mismatch, which sign-off runs at tt_10n
only. The figures of `before` are those of its candidate in the same run and under the same
mark, which is higher than the mark that the earlier form of this document used (Section 4).

| corner | margin, before | margin, drawn | margin under mismatch, before | margin under mismatch, drawn | sign-off margin under mismatch, before | sign-off margin under mismatch, drawn |
|---|---|---|---|---|---|---|
| tt_10n | 12.3 mV | 20.4 mV | −31.9 mV | −14.2 mV | −23.9 mV | −21.4 mV |
| tt_100p | 1.5 mV | 8.1 mV | −29.1 mV | −12.7 mV | not run | −17.2 mV |
| ss_10n | 15.9 mV | 19.7 mV | −60.7 mV | −11.4 mV | not run | −23.6 mV |
| ss_100p | 17.9 mV | 21.3 mV | −22.2 mV | −10.9 mV | not run | −18.8 mV |

The sign-off figures at tt_10n are those of the `signoff run` of the step that added the island
junctions (before) and of this step (drawn). At the other corners they come from `signoff sim
signoff/yt.toml swing --corner C` with its 30 samples on the drawn cells: at ss_10n from a run
of this step, and at tt_100p and ss_100p from the review's runs (the yt design review table,
Section 14), over the 28 samples that found an operating point. The drawn cells hold the nominal margin at every
corner and miss the margin under mismatch at every corner, so the row swing_margin_mismatch
stays on signoff/pending. Section 5 gives the spread of each device group, and Section 4 why no
larger device was taken.

The table below gives the swing figures of the drawn cells at each corner from the study's run,
on the project netlists. The driven figures are those of cells whose inputs come from the
worst levels of the row's own cells (Section 2, item 3).

| corner | mark 4·n_n·U_T | least yt_buf_x1 swing | least yt_maj3_x1 swing | least margin | least driven margin | largest distance from 150 mV | lowest 1 | highest 0 |
|---|---|---|---|---|---|---|---|---|
| tt_10n | 127.3 mV | 147.7 mV | 155.2 mV | 20.4 mV | 19.6 mV | 15.3 mV | 0.3963 V | 0.2522 V |
| tt_100p | 128.8 mV | 139.7 mV | 136.9 mV | 8.1 mV | −2.4 mV | 23.6 mV | 0.3845 V | 0.2592 V |
| ss_10n | 125.0 mV | 148.0 mV | 144.7 mV | 19.7 mV | 14.4 mV | 10.6 mV | 0.3963 V | 0.2569 V |
| ss_100p | 126.2 mV | 147.6 mV | 155.6 mV | 21.3 mV | 20.6 mV | 13.3 mV | 0.3955 V | 0.2521 V |

At tt_100p the driven levels miss by 2.4 mV of margin, 3.6 mV of spread and 0.5 mV of the
lowest 1. That run feeds every cell the lowest 1 and the highest 0 of every cell at once. The
swing bench's self-fed rings, where each gate is fed by its own kind, settle with a margin of
1.6 mV there in sign-off (the yt replica bias, Section 5.1).

The bias and the headroom behind these figures are given below: the least V_DS of the top pair
device that is on and of the tail over every input vector, the largest distance of a tail
current from ISS on the buffer replica's VBN, the small-signal gain of yt_buf_x1 at its
crossing and its fanout-one delay in the study's own deck.

| corner | VBN | VBP | top device, yt_buf_x1 | top device, yt_maj3_x1 | tail, yt_buf_x1 | tail, yt_maj3_x1 | largest tail error | gain at the crossing | delay at fanout 1 |
|---|---|---|---|---|---|---|---|---|---|
| tt_10n | 0.173 V | 0.142 V | 81.2 mV | 72.8 mV | 170.4 mV | 125.8 mV | 0.7 % | 2.42 | 285.8 ns |
| tt_100p | 0.023 V | 0.290 V | 5.2 mV | 4.1 mV | 251.3 mV | 234.0 mV | 2.6 % | 2.49 | 25.56 µs |
| ss_10n | 0.217 V | 0.094 V | 147.9 mV | 134.2 mV | 103.5 mV | 63.3 mV | 6.6 % | 2.16 | 284.5 ns |
| ss_100p | 0.066 V | 0.241 V | 33.9 mV | 18.3 mV | 217.6 mV | 187.1 mV | 2.4 % | 2.66 | 28.48 µs |

The tail of yt_buf_x1 keeps 103.5 mV at ss_10n, over the 102.8 mV of 4 U_T that the mismatch
sizing issue asks, and the tail of yt_maj3_x1 keeps 63.3 mV, under it (Section 4).

## 2. Method

The study is study/sizing.tcl, run by `make sizing`. It measures every candidate of
study/candidates.txt at tt_10n, tt_100p, ss_10n and ss_100p (25 °C, VDD = 0.40 V) on schematic
netlists written from study/cells.sp, which holds the devices and nets of the cells' CDL with
the candidate's sizes and the junction of each output's NWell island. Each device of a maj3
level stands in study/cells.sp as the candidate's count of fingers in series, one to three,
each finger of the level's W and L, as cdl/yt_maj3_x1.cdl lists the drawn fingers. The candidate `drawn`
takes the sizes of gen/params.tcl and the project netlists that `make netlists` writes from the
committed layout, which carry the junction of every island. The candidate `before` holds the
sizes that gen/params.tcl gave before the mismatch sizing step, so that its figures stay now
that the drawn cells are resized. Each candidate and corner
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
Section 7 the yt_bias of every candidate fitted.

The junctions of the run of Section 7 are given below for each load size that the candidates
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
| 1.40/2.80 µm | 3.10 µm | series_first | 11.41 fF | 11.70 fF |
| 1.40/2.80 µm | 3.11 µm | single_levels, series_two, series_mid_tail, series_large_tail, chosen_series | 11.41 fF | 11.71 fF |
| 1.40/7.00 µm | 7.76 µm | series_long_load | 15.55 fF | 16.30 fF |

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
4. Pass mark. n_n is taken in weak inversion, at a tenth of ISS, from the slopes of a lone
   pair device of yt_buf_x1 and of a lone finger of each maj3 level, and the mark is 4·n_n·U_T
   with the greatest of the four, since any output may drive any of these inputs. The swing
   bench takes its mark the same way. The margin is the least swing of both cells less the
   mark, with ideal and with driven inputs.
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
`chosen_min_load` puts the minimum-size load beside it. `before` holds the sizes that the cells
were drawn at before the mismatch sizing step.

The candidates from `single_levels` on belong to the mismatch sizing step. Their pair and level
sizes come from a local search of scratch scripts outside the project, which scored the least
margin under mismatch at the four corners with a bias free of mismatch, held the nominal
margin, the swing spread, the VBP headroom and the buffer's tail V_DS at ss_10n, and from its
second round on also the level at which a self-fed maj3 ring settles at tt_100p. `chosen_series`
is the chosen set on the schematic cells and `drawn` the same set on the project netlists.
`single_levels` and `series_two` draw its levels as one and as two fingers, `series_mid_tail`
and `series_large_tail` give it larger tails, `series_long_load` a longer load at the same
width, and `series_first` is the first set of that search, before the rings were scored. The
areas and verdicts are those of the run of Section 7. The misses of each candidate are listed
in build/sizing/table.md.

| candidate | tail W/L | maj3 tail W | pair W/L | level 1 W/L | level 2 W/L | level 3 W/L | fingers in series | load W/L | maj3 load L | yt_buf_x1 µm² | yt_maj3_x1 µm² | four corners | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 0.60/1.00 | 0.60 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 1/1/1 | 0.15/0.13 | 0.13 | 54.43 | 94.35 | misses | misses |
| first_load | 0.60/1.00 | 0.60 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 105.24 | misses | misses |
| narrow | 0.60/1.00 | 0.60 | 0.15/0.18 | 0.15/0.18 | 0.15/0.18 | 0.15/0.18 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 97.98 | misses | misses |
| graded_long | 0.60/1.00 | 0.60 | 0.15/0.25 | 0.15/0.25 | 0.15/0.25 | 0.15/0.35 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 101.61 | misses | misses |
| graded_short | 0.60/1.00 | 0.60 | 0.15/0.18 | 0.15/0.18 | 0.15/0.20 | 0.15/0.25 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 97.98 | misses | misses |
| wide_buffer | 0.15/4.00 | 0.15 | 0.50/0.13 | 0.15/0.20 | 0.30/0.20 | 0.20/0.25 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 119.75 | misses | misses |
| wide_levels | 0.30/1.00 | 0.30 | 0.30/0.15 | 0.50/0.15 | 0.30/0.20 | 0.50/0.25 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 97.98 | misses | misses |
| graded_tail4 | 0.60/4.00 | 0.60 | 0.15/0.25 | 0.15/0.30 | 0.25/0.25 | 0.20/0.35 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 123.38 | misses | misses |
| small_tail | 0.15/2.00 | 0.15 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.00 | 83.46 | 108.86 | misses | misses |
| uniform | 0.60/8.00 | 0.60 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.00 | 97.98 | 152.41 | misses | misses |
| uniform_maj3_tail | 0.60/8.00 | 0.64 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.00 | 97.98 | 152.41 | misses | misses |
| short_pair | 0.60/8.00 | 0.60 | 0.15/0.20 | 0.30/0.20 | 0.25/0.22 | 0.25/0.35 | 1/1/1 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | misses | misses |
| chosen_even_tail | 0.60/8.00 | 0.60 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | misses | misses |
| chosen_even_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.00 | 97.98 | 152.41 | misses | misses |
| chosen | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.30 | 97.98 | 152.41 | misses | misses |
| chosen_min_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 0.15/0.13 | 0.15 | 97.98 | 137.89 | misses | misses |
| chosen_half_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 0.50/1.00 | 1.15 | 97.98 | 145.15 | misses | misses |
| chosen_long_load | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 1.00/4.00 | 4.60 | 112.49 | 170.55 | misses | misses |
| large_pairs | 0.60/8.00 | 0.60 | 0.60/1.00 | 0.60/1.00 | 0.60/1.00 | 0.60/1.00 | 1/1/1 | 1.00/2.00 | 2.00 | 108.86 | 174.18 | misses | misses |
| before | 0.60/8.00 | 0.62 | 0.15/0.25 | 0.40/0.20 | 0.25/0.25 | 0.25/0.30 | 1/1/1 | 1.00/2.00 | 2.25 | 97.98 | 152.41 | misses | misses |
| single_levels | 0.60/8.00 | 0.62 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 1/1/1 | 1.40/2.80 | 3.11 | 101.61 | 170.55 | misses | misses |
| series_two | 0.60/8.00 | 0.62 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 2/2/2 | 1.40/2.80 | 3.11 | 101.61 | 224.99 | misses | misses |
| series_mid_tail | 0.80/12.00 | 0.83 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 3/3/3 | 1.40/2.80 | 3.11 | 130.64 | 326.59 | misses | misses |
| series_large_tail | 1.10/18.00 | 1.14 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 3/3/3 | 1.40/2.80 | 3.11 | 177.81 | 370.14 | misses | misses |
| series_long_load | 0.60/8.00 | 0.62 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 3/3/3 | 1.40/7.00 | 7.76 | 159.67 | 301.19 | misses | misses |
| series_first | 0.60/8.00 | 0.62 | 0.23/0.47 | 0.42/0.50 | 0.36/0.70 | 0.56/0.60 | 3/3/3 | 1.40/2.80 | 3.10 | 101.61 | 290.30 | misses | misses |
| chosen_series | 0.60/8.00 | 0.62 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 3/3/3 | 1.40/2.80 | 3.11 | 101.61 | 293.93 | misses | misses |
| drawn | 0.60/8.00 | 0.62 | 0.22/0.38 | 0.34/0.49 | 0.15/0.69 | 0.43/0.65 | 3/3/3 | 1.40/2.80 | 3.11 | 101.61 | 293.93 | misses | misses |

The worst figure of each candidate over the four corners in the same run is given below, with
the corner that sets it.

| candidate | least yt_buf_x1 swing | least yt_maj3_x1 swing | least margin | least driven margin | largest distance from 150 mV | highest output 0 | largest tail error | largest tail error, maj3 replica | least mismatch margin | VBP span | delay at tt_10n |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first | 128.1 mV tt_100p | 103.8 mV tt_100p | −26.5 mV tt_100p | −134.8 mV tt_100p | 154.5 mV tt_100p | 0.3335 V tt_100p | 3.7 % ss_10n | 4.1 % ss_10n | −164.5 mV ss_10n | −0.015 to 0.257 V | 121.1 ns |
| first_load | 128.3 mV tt_100p | 104.8 mV tt_100p | −25.5 mV tt_100p | −134.5 mV tt_100p | 154.2 mV tt_100p | 0.3377 V tt_100p | 3.7 % ss_10n | 4.1 % ss_10n | −69.0 mV tt_10n | 0.093 to 0.290 V | 208.3 ns |
| narrow | 146.3 mV tt_100p | 67.5 mV ss_10n | −58.7 mV ss_10n | −273.2 mV ss_10n | 297.0 mV ss_10n | 0.3999 V ss_10n | 40.0 % ss_10n | none ss_10n | −138.7 mV ss_10n | 0.093 to 0.290 V | 193.9 ns |
| graded_long | 144.7 mV tt_100p | 120.0 mV ss_10n | −4.0 mV ss_10n | −52.2 mV ss_10n | 78.1 mV ss_10n | 0.3146 V ss_10n | 13.6 % ss_10n | 19.4 % ss_10n | −104.4 mV ss_10n | 0.093 to 0.290 V | 193.2 ns |
| graded_short | 146.3 mV tt_100p | 95.9 mV ss_10n | −30.2 mV ss_10n | −147.3 mV ss_10n | 171.1 mV ss_10n | 0.3779 V ss_10n | 26.4 % ss_10n | 57.1 % ss_10n | −141.9 mV ss_10n | 0.093 to 0.290 V | 193.9 ns |
| wide_buffer | 143.9 mV tt_100p | 134.9 mV tt_100p | −14.9 mV tt_100p | −26.4 mV tt_100p | 26.6 mV tt_100p | 0.2672 V tt_100p | 12.4 % ss_10n | 13.6 % ss_10n | −124.7 mV ss_10n | 0.093 to 0.290 V | 205.5 ns |
| wide_levels | 145.2 mV tt_100p | 130.9 mV tt_100p | −13.9 mV tt_100p | −35.1 mV tt_100p | 40.3 mV tt_100p | 0.2760 V tt_100p | 3.1 % ss_10n | 6.7 % ss_10n | −121.6 mV ss_10n | 0.093 to 0.290 V | 198.8 ns |
| graded_tail4 | 144.6 mV tt_100p | 128.9 mV tt_100p | −3.7 mV tt_100p | −38.8 mV tt_100p | 56.2 mV tt_100p | 0.2858 V tt_100p | 6.8 % ss_10n | 8.7 % ss_10n | −69.1 mV ss_10n | 0.093 to 0.290 V | 192.8 ns |
| small_tail | 142.9 mV tt_100p | 127.8 mV tt_100p | −2.9 mV tt_100p | −49.1 mV tt_100p | 68.4 mV tt_100p | 0.2931 V tt_100p | 7.9 % ss_10n | 10.3 % ss_10n | −92.0 mV ss_10n | 0.093 to 0.290 V | 193.7 ns |
| uniform | 143.0 mV tt_100p | 127.8 mV tt_100p | −2.9 mV tt_100p | −49.6 mV tt_100p | 68.9 mV tt_100p | 0.2934 V tt_100p | 8.3 % ss_10n | 10.8 % ss_10n | −54.8 mV ss_10n | 0.093 to 0.290 V | 192.8 ns |
| uniform_maj3_tail | 143.0 mV tt_100p | 132.3 mV tt_100p | 1.5 mV tt_100p | −22.1 mV tt_100p | 41.4 mV tt_100p | 0.2731 V tt_100p | 7.2 % ss_100p | 6.1 % ss_100p | −49.6 mV ss_10n | 0.093 to 0.290 V | 192.8 ns |
| short_pair | 145.9 mV tt_100p | 139.2 mV tt_100p | 2.5 mV tt_100p | −2.8 mV tt_100p | 16.1 mV tt_100p | 0.2543 V ss_10n | 6.8 % ss_10n | 9.0 % ss_10n | −100.2 mV ss_10n | 0.093 to 0.290 V | 192.8 ns |
| chosen_even_tail | 144.5 mV tt_100p | 138.3 mV tt_100p | 0.6 mV tt_100p | −6.1 mV tt_100p | 18.4 mV tt_100p | 0.2608 V ss_10n | 10.6 % ss_10n | 14.6 % ss_10n | −60.8 mV ss_10n | 0.093 to 0.290 V | 192.6 ns |
| chosen_even_load | 144.5 mV tt_100p | 128.9 mV ss_10n | −5.4 mV tt_100p | −25.0 mV tt_100p | 43.8 mV ss_10n | 0.2866 V ss_10n | 7.9 % ss_10n | 10.9 % ss_10n | −66.6 mV ss_10n | 0.093 to 0.290 V | 192.6 ns |
| chosen | 144.5 mV tt_100p | 140.2 mV tt_100p | 2.5 mV tt_100p | −4.5 mV tt_100p | 19.4 mV tt_10n | 0.2551 V tt_100p | 8.0 % ss_10n | 11.0 % ss_10n | −60.0 mV ss_10n | 0.093 to 0.290 V | 192.6 ns |
| chosen_min_load | 144.6 mV tt_100p | 51.9 mV ss_100p | −78.2 mV ss_100p | −281.5 mV tt_100p | 298.1 mV ss_10n | 0.4000 V ss_10n | 7.6 % ss_10n | 10.3 % ss_10n | −157.6 mV tt_10n | −0.015 to 0.257 V | 103.5 ns |
| chosen_half_load | 144.5 mV tt_100p | 139.6 mV tt_100p | 1.9 mV tt_100p | −4.8 mV tt_100p | 17.1 mV tt_100p | 0.2602 V ss_10n | 7.9 % ss_10n | 11.0 % ss_10n | −71.2 mV ss_10n | 0.086 to 0.287 V | 130.7 ns |
| chosen_long_load | 144.5 mV tt_100p | 140.8 mV tt_100p | 3.1 mV tt_100p | −4.1 mV tt_100p | 23.0 mV tt_10n | 0.2552 V tt_100p | 8.0 % ss_10n | 11.0 % ss_10n | −62.2 mV ss_10n | 0.071 to 0.270 V | 267.7 ns |
| large_pairs | 123.3 mV tt_100p | 98.1 mV tt_100p | −29.9 mV tt_100p | −130.2 mV tt_100p | 152.2 mV tt_100p | 0.3373 V tt_100p | 1.8 % ss_10n | 2.0 % ss_10n | −39.3 mV tt_100p | 0.093 to 0.290 V | 214.6 ns |
| before | 144.5 mV tt_100p | 139.2 mV tt_100p | 1.5 mV tt_100p | −5.1 mV tt_100p | 17.4 mV tt_100p | 0.2585 V ss_10n | 7.9 % ss_10n | 11.0 % ss_10n | −60.7 mV ss_10n | 0.093 to 0.290 V | 192.6 ns |
| single_levels | 139.7 mV tt_100p | 114.4 mV tt_100p | −14.4 mV tt_100p | −132.8 mV tt_100p | 154.0 mV tt_100p | 0.3393 V tt_100p | 3.9 % ss_100p | 3.2 % ss_100p | −31.3 mV tt_100p | 0.094 to 0.290 V | 263.0 ns |
| series_two | 139.7 mV tt_100p | 130.0 mV tt_100p | 1.2 mV tt_100p | −23.8 mV tt_100p | 44.9 mV tt_100p | 0.2700 V tt_100p | 3.0 % ss_100p | 2.8 % ss_10n | −15.2 mV tt_100p | 0.094 to 0.290 V | 263.0 ns |
| series_mid_tail | 139.7 mV tt_100p | 137.3 mV tt_100p | 8.5 mV tt_100p | −2.3 mV tt_100p | 23.5 mV tt_100p | 0.2593 V tt_100p | 6.2 % ss_10n | 8.5 % ss_10n | −11.3 mV tt_100p | 0.094 to 0.290 V | 262.5 ns |
| series_large_tail | 139.7 mV tt_100p | 137.5 mV tt_100p | 8.7 mV tt_100p | −2.2 mV tt_100p | 23.4 mV tt_100p | 0.2594 V tt_100p | 6.2 % ss_10n | 8.5 % ss_10n | −10.4 mV tt_100p | 0.094 to 0.290 V | 261.8 ns |
| series_long_load | 139.7 mV tt_100p | 137.3 mV tt_100p | 8.5 mV tt_100p | −2.2 mV tt_100p | 23.4 mV tt_100p | 0.2594 V tt_100p | 6.6 % ss_10n | 9.0 % ss_10n | −12.9 mV ss_10n | 0.063 to 0.262 V | 465.4 ns |
| series_first | 137.5 mV tt_100p | 133.0 mV tt_100p | 3.6 mV tt_100p | −13.2 mV tt_100p | 33.8 mV tt_100p | 0.2641 V tt_100p | 2.8 % ss_100p | 3.1 % ss_10n | −14.3 mV tt_100p | 0.094 to 0.290 V | 263.8 ns |
| chosen_series | 139.7 mV tt_100p | 136.9 mV tt_100p | 8.1 mV tt_100p | −2.5 mV tt_100p | 23.6 mV tt_100p | 0.2592 V tt_100p | 6.6 % ss_10n | 9.0 % ss_10n | −14.2 mV ss_10n | 0.094 to 0.290 V | 263.0 ns |
| drawn | 139.7 mV tt_100p | 136.9 mV tt_100p | 8.1 mV tt_100p | −2.4 mV tt_100p | 23.6 mV tt_100p | 0.2592 V tt_100p | 6.6 % ss_10n | 9.0 % ss_10n | −14.2 mV tt_10n | 0.094 to 0.290 V | 285.8 ns |

No candidate holds at the four corners. Every candidate that kept the nominal rows before the
mismatch sizing step misses the tail V_DS of 4 U_T at ss_10n, and under the mark of Section 2,
item 4, `short_pair`, `chosen`, `chosen_half_load` and `before` also miss the driven margin at
tt_100p by 2.8 to 5.1 mV.

## 4. Choice

### 4.1 Levels of yt_maj3_x1

A short sg13_lv_nmos of this kit has a far higher threshold than a long one, so that a larger
single device at the same W/L is a stronger one. A stronger level stack lifts the common source
of yt_maj3_x1 at tt_100p until its top device has a few millivolts of V_DS, and the devices that
should be off then leak enough to take the swing. `single_levels`, whose levels are one finger
of the chosen size, loses its maj3 swing at tt_100p (114.4 mV, a driven margin of −132.8 mV).
Three short fingers in series carry three times the area of one finger and, unlike one device
three times as long, keep the high threshold of the short finger, so that the stack stays weak
while the mismatch of a level falls with the root of its area. `series_two` loses the driven
levels at tt_100p (a driven margin of −23.8 mV), and `chosen_series` misses the driven margin
there by 2.5 mV. The level fingers are 0.34 by 0.49, 0.15 by 0.69 and 0.43 by 0.65
µm, longer than the levels before, whose slope factor was larger: with the mark of Section 2,
item 4, `before` had 1.5 mV of nominal margin at tt_100p.

### 4.2 Pair of yt_buf_x1

The pair of 0.22 by 0.38 µm is three times the area of the pair before, and strong enough that
the buffer's tail keeps 103.5 mV of V_DS at ss_10n, over 4 U_T, where the pair before left it
66.2 mV. Its V_T therefore no longer sets the buffer's tail current at ss_10n, and the pair's
part of the spread there falls (Section 5).

### 4.3 Tail of yt_maj3_x1 at ss_10n

The maj3 tail keeps 63.3 mV at ss_10n. On the path that conducts, every level's gate stands at
VDD, so that the three levels act as one long device between the output and the tail. A stack
weak enough to keep the maj3 swing and its rings at tt_100p leaves less than 4 U_T to the tail at
ss_10n, and one that leaves the tail 4 U_T loses the swing at tt_100p: in the scratch search,
stacks that gave the maj3 tail 99 to 132 mV at ss_10n gave maj3 swings of 84 to 111 mV at
tt_100p with a bias free of mismatch. No set found meets both, and the condition stays open on
signoff/pending as finding 3 of the yt design review table, Section 13.

### 4.4 Loads

The loads stay at W/L 0.5, 1.40 by 2.80 µm, the largest width that the template holds at the
length of the chosen W/L. A longer load at that width lowers VBP: `series_long_load`, at 1.40
by 7.00 µm, gains 1.3 to 2.6 mV under mismatch over `chosen_series` at the four corners, but
needs VBP at 0.063 V at ss_10n in the study, under the range of the bias amplifier, and the bias
bench stopped on its sweep at ss_10n in a sign-off run of this step with a load of that size. Two loads in parallel in one
island would double the load's area at the same W/L, and the generator does not draw that yet.

### 4.5 Tail

The tail is, with yt_bias's own devices, the largest part of the spread at tt_10n (Section 5),
and a larger tail gains margin under mismatch there: `series_mid_tail` and `series_large_tail` give −6.0 and −4.1 mV at tt_10n in
the study against −9.3 mV for `chosen_series`. A larger tail also puts more gate capacitance on
VBN, which every gate of a row shares, and yt_bias then starts up too slowly. With the other
sizes of this step, `signoff sim` of the bias bench gave bias_startup 39.4 mV at ss_10n for a
tail of 0.80 by 12.00 µm, and 8.4 and 61.1 mV at tt_10n and ss_10n for 1.10 by 18.00 µm, where
the bias bench also found no operating point at ss_100p, against at most 5 mV. The swing bench
gave −10.7 and −6.0 mV under mismatch at tt_10n for those tails. The tail therefore stays
0.60 by 8.00 µm, which keeps every bias row that passed before the step, until the bias issue
gives yt_bias a start-up that does not slow with the tails' capacitance.

## 5. Decomposition

The tables of this section come from `make decomposition` in the run of Section 7, on the
candidates `drawn` and `before` (Section 2, item 8). Each part runs 30 samples of one yt_bias
with one yt_buf_x1 and one yt_maj3_x1 under it, with mismatch on one device group, and the whole
runs them with every device on, yt_bias's included. The figures are in mV. The table below gives
the drawn cells.

| corner | mismatch on | sigma of yt_buf_x1 swing | sigma of yt_maj3_x1 swing | mean margin | sigma of margin | mean less 3 sigma | reverse sweeps |
|---|---|---|---|---|---|---|---|
| tt_10n | tail | 8.72 | 7.27 | 17.79 | 6.21 | −0.86 | 0 |
| tt_10n | pair | 2.81 | 0.00 | 17.50 | 2.81 | 9.06 | 0 |
| tt_10n | level1 | 0.00 | 1.17 | 20.57 | 0.00 | 20.57 | 0 |
| tt_10n | level2 | 0.00 | 0.58 | 20.57 | 0.00 | 20.57 | 0 |
| tt_10n | level3 | 0.00 | 0.68 | 20.57 | 0.00 | 20.57 | 0 |
| tt_10n | load | 4.58 | 3.86 | 17.69 | 4.27 | 4.89 | 0 |
| tt_10n | bias | 6.28 | 6.12 | 21.42 | 6.28 | 2.58 | 0 |
| tt_10n | groups, root sum of squares | 12.02 | 10.37 | | 10.21 | | |
| tt_10n | every device | 12.88 | 10.39 | 16.31 | 10.97 | −16.61 | 0 |
| tt_100p | tail | 6.21 | 3.46 | 4.85 | 3.60 | −5.96 | 0 |
| tt_100p | pair | 4.44 | 0.00 | 5.56 | 3.24 | −4.18 | 0 |
| tt_100p | level1 | 0.00 | 1.41 | 6.69 | 1.41 | 2.47 | 0 |
| tt_100p | level2 | 0.00 | 1.30 | 6.67 | 1.30 | 2.78 | 0 |
| tt_100p | level3 | 0.00 | 0.87 | 6.85 | 0.87 | 4.25 | 0 |
| tt_100p | load | 2.92 | 1.51 | 5.79 | 1.59 | 1.00 | 0 |
| tt_100p | bias | 4.26 | 2.04 | 7.60 | 2.09 | 1.34 | 0 |
| tt_100p | groups, root sum of squares | 9.22 | 4.78 | | 5.90 | | |
| tt_100p | every device | 8.39 | 4.05 | 2.45 | 4.90 | −12.25 | 0 |
| ss_10n | tail | 8.56 | 6.34 | 15.58 | 5.39 | −0.60 | 0 |
| ss_10n | pair | 3.94 | 0.00 | 18.03 | 3.23 | 8.33 | 0 |
| ss_10n | level1 | 0.00 | 1.42 | 18.21 | 1.42 | 13.94 | 0 |
| ss_10n | level2 | 0.00 | 2.34 | 17.32 | 2.34 | 10.28 | 0 |
| ss_10n | level3 | 0.00 | 0.89 | 18.99 | 0.89 | 16.32 | 0 |
| ss_10n | load | 4.61 | 3.95 | 16.13 | 3.40 | 5.93 | 0 |
| ss_10n | bias | 6.48 | 6.58 | 20.77 | 6.58 | 1.04 | 0 |
| ss_10n | groups, root sum of squares | 12.33 | 10.36 | | 10.13 | | |
| ss_10n | every device | 13.64 | 10.51 | 11.83 | 10.36 | −19.25 | 0 |
| ss_100p | tail | 8.39 | 6.65 | 18.93 | 6.27 | 0.11 | 0 |
| ss_100p | pair | 2.43 | 0.00 | 18.52 | 2.43 | 11.23 | 0 |
| ss_100p | level1 | 0.00 | 1.08 | 21.14 | 0.00 | 21.14 | 0 |
| ss_100p | level2 | 0.00 | 0.69 | 21.14 | 0.00 | 21.14 | 0 |
| ss_100p | level3 | 0.00 | 0.44 | 21.14 | 0.00 | 21.14 | 0 |
| ss_100p | load | 4.10 | 3.24 | 18.75 | 3.99 | 6.79 | 0 |
| ss_100p | bias | 6.19 | 5.52 | 22.00 | 6.19 | 3.44 | 0 |
| ss_100p | groups, root sum of squares | 11.46 | 9.32 | | 9.97 | | |
| ss_100p | every device | 12.02 | 9.50 | 17.73 | 10.22 | −12.93 | 0 |

The largest parts are the tail, yt_bias's own devices and the load at every corner, and at
tt_100p the buffer pair beside them. The levels of yt_maj3_x1, three fingers in series, take
at most 2.34 mV of its swing's sigma, and the buffer pair, whose tail now keeps 4 U_T at ss_10n,
3.94 mV there. The root sum of squares of the parts lies within 0.90 to 1.18 times the sigma of
each cell's swing with every device on, 1.18 for yt_maj3_x1 at tt_100p, where each sigma carries
the error of 30 samples, about 13 %.

The table below compares the whole with the candidate `before` on the schematic cells, whose
parts are in build/sizing/decomposition.md.

| corner | sigma of yt_buf_x1 swing, before | drawn | sigma of yt_maj3_x1 swing, before | drawn | mean less 3 sigma, before | drawn |
|---|---|---|---|---|---|---|
| tt_10n | 11.30 | 12.88 | 9.84 | 10.39 | −30.81 | −16.61 |
| tt_100p | 9.78 | 8.39 | 4.98 | 4.05 | −28.06 | −12.25 |
| ss_10n | 20.36 | 13.64 | 14.32 | 10.51 | −56.74 | −19.25 |
| ss_100p | 10.99 | 12.02 | 8.64 | 9.50 | −23.23 | −12.93 |

The spread of the maj3 swing at ss_10n falls from 14.3 to 10.5 mV and that of the buffer from
20.4 to 13.6 mV, where the pair no longer sets the buffer's tail current. The mean less three
sigma of the whole, with yt_bias's mismatch, rises from −30.8 to −16.6 mV at tt_10n and from
−56.7 to −19.3 mV at ss_10n, and stays negative at every corner. At tt_10n and ss_100p the
spread of the whole does not fall, since the tail and yt_bias, which set it there, kept their
sizes, and the gain at tt_10n comes from the mean margin of the whole, 0.8 mV before against
16.3 mV now.

tests/sizing.test compares the tail part of yt_buf_x1 at tt_10n with eq. (10) of the STSCL
paper (Section 2). In the `make unit` run of this step the study gave 8.72 mV and the hand
calculation 7.42 mV, a ratio of 1.18, from a gm/I_D of 27.9 per volt, a sigma(dI/I) of 4.97 %
and an n_p of 1.208.

## 6. Open items

1. The swing margin under mismatch misses at every corner: −14.2, −12.7, −11.4 and −10.9 mV in
   the study and −21.4 mV in sign-off at tt_10n, where sign-off adds yt_bias's own mismatch.
   The tail (Section 4.5) and the load (Section 4.4) are held by the bias, and the row
   swing_margin_mismatch stays on signoff/pending.
2. The tail of yt_maj3_x1 keeps 63.3 mV of V_DS at ss_10n, under 4 U_T (Section 4.3).
3. The driven levels at tt_100p miss by 2.4 mV of margin and 3.6 mV of spread, while the
   self-fed rings of the swing bench hold.
4. The study's bias in its nominal and mismatch runs is ideal: the replica's sink is exactly
   ISS and the mirror holds its drain exactly. The decomposition and sign-off run yt_bias.
5. Only VDD = 0.40 V and 25 °C were run, as the specification names. VBN lies 23 mV above VSS
   at tt_100p, which leaves a warmer die little room.
6. The gain at the crossing and the study's delay were measured on yt_buf_x1 only.

## 7. Runs

The figures of Sections 1, 3, 4 and 5 come from the runs below on this machine, from the
sources of the mismatch sizing step with the gates at their final sizes.

1. `make -j8 sizing` into an emptied build/sizing, which wrote build/sizing/table.md. Its wall
   time was not taken by a timer. By the times of its first and last files it took about
   5 min 20 s, while tests/sizing.test ran beside it.
2. `make -j8 decomposition` for `drawn` and `before`, which wrote build/sizing/decomposition.md
   in 2323 s, most of it in the 240 decks of `before` at ss_100p, which ran one after another.
   No sample needed the reverse sweep.
3. `signoff run signoff/yt.toml` on the project netlists, and `signoff sim signoff/yt.toml`
   of the swing, bias and delay benches at the corners that Sections 1 and 4 name, on the
   drawn cells and on copies of the project with the tails of Section 4.5.
4. The delay bench on the cells before the step ran in a clone at the commit of the island
   junctions step.

The tables of Sections 3 and 5 are copied from build/sizing/table.md and
build/sizing/decomposition.md, with the misses of each candidate cut to the verdict, and the
junctions of Section 2 from each candidate's junctions.txt. The earlier forms of this document
gave the figures of the runs of the island junctions step and of the step that added the
decomposition, under the mark of the buffer pair alone; against those runs the mark of Section
2, item 4, raises the mark of the candidates before the mismatch sizing step by up to 8.6 mV at
tt_100p, and their margins fall by as much.

`make sizing` and `make decomposition` are not part of `make test`. The tests of the study's
code in tests/sizing.test are, and they compare the study's VBP, swing, gain at the crossing
and delay at tt_10n with second simulations or with the replica's 150 mV, and the tail part of
the decomposition with eq. (10) of the STSCL paper (Section 5). They also draw the chosen
candidate and check its junction record and its extracted yt_bias, and check that a missing or
garbled record, output islands that differ and a schematic deck without the junctions stop the
study. For the decomposition they check the placing of each device in its group and each
device that cannot be placed, the deck's inputs and senses at every step in both directions,
the figures of one part against a hand calculation, a missing or garbled swing, the IREF limit
just inside and just past 40 mV, and the reverse sweep and the stop on ngspice outputs that the
case makes up. For the verdict they check a tail V_DS just past 4 U_T for each cell, the cell
named in both orders and a mismatch margin just past 0 mV at ss_10n. For the fingers in series
they check counts of one to three and refuse zero, four, a fraction and a word, and for the
mark they check that the greatest of two unequal slope factors is taken in either order and
that a slope of zero stops the study.
