# yt sizing study

## 1. Chosen sizes

The defaults of gen/params.tcl, which every committed cell is drawn at, are given below. The
pair of yt_buf_x1 and the A pair of yt_maj3_x1 share one size, and the B and C pairs of
yt_maj3_x1 share a second, slightly wider one.

| device | parameter | W | L |
|---|---|---|---|
| tail of every logic cell | tail_w, tail_l | 0.60 µm | 8.00 µm |
| pair of yt_buf_x1 | pair_w, pair_l | 0.15 µm | 0.30 µm |
| A pair of yt_maj3_x1, first level over the tail | level1_w, level1_l | 0.15 µm | 0.30 µm |
| both B pairs of yt_maj3_x1, second level | level2_w, level2_l | 0.25 µm | 0.30 µm |
| C pair of yt_maj3_x1, third level | level3_w, level3_l | 0.25 µm | 0.30 µm |
| both loads of every logic cell | load_w, load_l | 1.00 µm | 2.00 µm |

At these sizes yt_buf_x1 is 12.96 µm wide (97.98 µm²) and yt_maj3_x1 20.16 µm wide
(152.41 µm²), and both are clean in drc, lvs, pex, lef and original of `signoff run
signoff/yt.toml` and in klayout/wells.py.

The table below gives the figures of the drawn cells, measured by the study on the netlists that
`signoff extract` writes from the committed layout (candidate `drawn`). Every VBP lies between
0.093 and 0.290 V, the least margin over the pass mark is 1.3 mV at tt_100p, and every tail of
the row stays within 8.3 % of ISS on the buffer replica's VBN. Under device mismatch the
margin is negative at both tt corners, and Section 5 gives the reason.

| corner | VBN | VBP | mark 4·n_n·U_T | least yt_buf_x1 swing | least yt_maj3_x1 swing | least margin | largest tail error | least margin under mismatch | delay at fanout 1 |
|---|---|---|---|---|---|---|---|---|---|
| tt_10n | 0.173 V | 0.142 V | 129.3 mV | 147.9 mV | 136.8 mV | 7.5 mV | 1.8 % | −37.9 mV | 86.8 ns |
| tt_100p | 0.023 V | 0.290 V | 126.6 mV | 143.0 mV | 127.8 mV | 1.3 mV | 0.3 % | −34.6 mV | 8.38 µs |
| ss_10n | 0.218 V | 0.093 V | 126.8 mV | 148.2 mV | 128.3 mV | 1.5 mV | 8.3 % | not run | 86.6 ns |
| ss_100p | 0.066 V | 0.240 V | 123.6 mV | 148.0 mV | 140.3 mV | 16.7 mV | 1.1 % | not run | 8.73 µs |

The headroom behind these figures is given below for the same run: the least V_DS of the top
pair device that is on, over every input vector, and the least V_DS of the tail.

| corner | top device, yt_buf_x1 | top device, yt_maj3_x1 | tail, yt_buf_x1 | tail, yt_maj3_x1 | tail error with a maj3 replica |
|---|---|---|---|---|---|
| tt_10n | 93.5 mV | 92.9 mV | 158.0 mV | 128.5 mV | 1.9 % |
| tt_100p | 7.4 mV | 8.1 mV | 247.0 mV | 240.5 mV | 0.8 % |
| ss_10n | 171.2 mV | 162.9 mV | 80.1 mV | 58.6 mV | 10.8 % |
| ss_100p | 52.8 mV | 42.1 mV | 198.5 mV | 180.2 mV | 1.2 % |

## 2. Method

The study is study/sizing.tcl, run by `make sizing`. It measures every candidate of
study/candidates.txt at tt_10n, tt_100p, ss_10n and ss_100p (25 °C, VDD = 0.40 V) on schematic
netlists written from study/cells.sp, which holds the devices and nets of the cells' CDL with
the candidate's sizes. The candidate `drawn` takes the sizes of gen/params.tcl and the
netlists that `signoff extract` writes from the committed layout. Each candidate and corner is
one folder under build/sizing with its decks and logs, each ngspice run has one thread, every
deck sets gmin to 1e-15 S, and `make -j` shares the runs among the cores.

Each run measures the quantities below.

1. Bias. A buffer replica, one load over one pair device held on with an ideal sink of ISS,
   gives VBP by a sweep that puts its output at VDD − 150 mV. A reference tail whose drain is
   held at the replica's common-source voltage gives VBN by a sweep that makes it carry ISS,
   which is what the regulated tail mirror of the plan does. A maj3 replica, the three levels
   held on, gives a second VBN in the same way.
2. Vectors. yt_buf_x1 in both input states and yt_maj3_x1 in all eight, each on a supply of its
   own, under the buffer replica's VBN and again under the maj3 replica's. The swing is the
   differential output in the sense the vector asks for, and the tail current is the cell's
   supply current. The study reports the least swing of each cell, the V_DS of the top pair
   device that is on and of the tail, and the largest distance of any tail current from ISS.
3. Pass mark. n_n is taken from the slope of a lone pair device at I_D = ISS, as the nslope
   bench does, and the mark is 4·n_n·U_T. The margin is the least swing of both cells less the
   mark.
4. Mismatch. At the tt corners, 30 copies of each cell under the nominal VBN and VBP, each copy
   drawing its own mismatch from the kit's mismatch models with seed 1. The figure is the mean
   less three sigma of each sample's least margin over every vector of both cells.
5. Delay. A buffer driven by a buffer and loaded by a third, from an ideal edge, the larger of
   the rising and falling differential delays.
6. Area. The generator draws both cells at the candidate's sizes, and the area is that of the
   LEF outline. A candidate that the template cannot hold says so.

A candidate holds when its margin is 0 mV or more at every corner (rows swing_margin and
swing_spread of the specification take their marks from it), every tail is within 10 % of ISS
on the buffer replica's VBN (row bias_tail_error) and VBP lies 40 mV or more from both supplies
(row bias_vbp_headroom). The mismatch verdict uses row swing_margin_mismatch.

## 3. Candidates

The candidates are listed below with their sizes, their area and both verdicts. `first` is the
set of the first drawn cells. `narrow`, `graded_long` and `graded_short` take the directions
that the sizing issue gave. `wide_buffer`, `wide_levels`, `graded_tail4` and `small_tail` are
good sets from a random search and a step-by-step search over the same vectors under a similar
replica bias, made with a scratch script outside the project, and the rows after them vary the tail and the load of the chosen
set.
`chosen_min_load` puts the minimum-size load beside the chosen set.

| candidate | tail W/L | pair W/L | level 1 W/L | level 2 W/L | level 3 W/L | load W/L | yt_buf_x1 µm² | yt_maj3_x1 µm² | four corners | mismatch |
|---|---|---|---|---|---|---|---|---|---|---|
| first | 0.60/1.00 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.15/0.13 | 54.43 | 94.35 | misses tt_100p margin −25.4 mV, ss_10n VBP −0.015 V | misses tt_10n −171.4 mV, tt_100p −129.2 mV |
| first_load | 0.60/1.00 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 0.60/0.50 | 1.00/2.00 | 83.46 | 105.24 | misses tt_100p margin −24.4 mV | misses tt_10n −84.4 mV, tt_100p −59.6 mV |
| narrow | 0.60/1.00 | 0.15/0.18 | 0.15/0.18 | 0.15/0.18 | 0.15/0.18 | 1.00/2.00 | 83.46 | 97.98 | misses tt_10n margin −4.1 mV, ss_10n margin −60.6 mV, ss_10n tail 40.0 % | misses tt_10n −115.3 mV, tt_100p −95.6 mV |
| graded_long | 0.60/1.00 | 0.15/0.25 | 0.15/0.25 | 0.15/0.25 | 0.15/0.35 | 1.00/2.00 | 83.46 | 101.61 | misses ss_10n margin −6.9 mV, ss_10n tail 13.6 % | misses tt_10n −90.3 mV, tt_100p −69.1 mV |
| graded_short | 0.60/1.00 | 0.15/0.18 | 0.15/0.18 | 0.15/0.20 | 0.15/0.25 | 1.00/2.00 | 83.46 | 97.98 | misses ss_10n margin −32.1 mV, ss_10n tail 26.4 % | misses tt_10n −99.9 mV, tt_100p −79.9 mV |
| wide_buffer | 0.15/4.00 | 0.50/0.13 | 0.15/0.20 | 0.30/0.20 | 0.20/0.25 | 1.00/2.00 | 83.46 | 119.75 | misses tt_10n margin −3.3 mV, tt_100p margin −13.1 mV, ss_10n tail 12.4 % | misses tt_10n −92.2 mV, tt_100p −92.9 mV |
| wide_levels | 0.30/1.00 | 0.30/0.15 | 0.50/0.15 | 0.30/0.20 | 0.50/0.25 | 1.00/2.00 | 83.46 | 97.98 | misses tt_10n margin −2.5 mV, tt_100p margin −11.3 mV | misses tt_10n −118.7 mV, tt_100p −100.0 mV |
| graded_tail4 | 0.60/4.00 | 0.15/0.25 | 0.15/0.30 | 0.25/0.25 | 0.20/0.35 | 1.00/2.00 | 83.46 | 123.38 | holds | misses tt_10n −57.5 mV, tt_100p −46.6 mV |
| small_tail | 0.15/2.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/2.00 | 83.46 | 108.86 | holds | misses tt_10n −104.8 mV, tt_100p −87.1 mV |
| chosen | 0.60/8.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/2.00 | 97.98 | 152.41 | holds | misses tt_10n −45.5 mV, tt_100p −38.5 mV |
| chosen_min_load | 0.60/8.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 0.15/0.13 | 97.98 | 141.52 | misses ss_10n VBP −0.015 V | misses tt_10n −160.1 mV, tt_100p −130.6 mV |
| chosen_half_load | 0.60/8.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 0.50/1.00 | 97.98 | 145.15 | holds | misses tt_10n −62.0 mV, tt_100p −49.6 mV |
| chosen_long_load | 0.60/8.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/4.00 | 112.49 | 170.55 | holds | misses tt_10n −44.5 mV, tt_100p −36.7 mV |
| large_pairs | 0.60/8.00 | 0.60/1.00 | 0.60/1.00 | 0.60/1.00 | 0.60/1.00 | 1.00/2.00 | 108.86 | 174.18 | misses tt_100p margin −28.9 mV | misses tt_10n −32.2 mV, tt_100p −42.0 mV |
| drawn | 0.60/8.00 | 0.15/0.30 | 0.15/0.30 | 0.25/0.30 | 0.25/0.30 | 1.00/2.00 | 97.98 | 152.41 | holds | misses tt_10n −37.9 mV, tt_100p −34.6 mV |

The worst figure of each candidate over the four corners is given below, with the corner that
sets it.

| candidate | least yt_buf_x1 swing | least yt_maj3_x1 swing | least margin | largest tail error | largest tail error, maj3 replica | VBP span | delay at tt_10n |
|---|---|---|---|---|---|---|---|
| first | 128.1 mV tt_100p | 103.8 mV tt_100p | −25.4 mV tt_100p | 3.7 % ss_10n | 4.1 % ss_10n | −0.015 to 0.257 V | 26.2 ns |
| first_load | 128.3 mV tt_100p | 104.8 mV tt_100p | −24.4 mV tt_100p | 3.7 % ss_10n | 4.1 % ss_10n | 0.093 to 0.290 V | 84.1 ns |
| narrow | 146.3 mV tt_100p | 67.5 mV ss_10n | −60.6 mV ss_10n | 40.0 % ss_10n | no VBN at ss_10n | 0.093 to 0.290 V | 66.4 ns |
| graded_long | 144.7 mV tt_100p | 120.0 mV ss_10n | −6.9 mV ss_10n | 13.6 % ss_10n | 19.4 % ss_10n | 0.093 to 0.290 V | 66.2 ns |
| graded_short | 146.3 mV tt_100p | 95.9 mV ss_10n | −32.1 mV ss_10n | 26.4 % ss_10n | 57.1 % ss_10n | 0.093 to 0.290 V | 66.4 ns |
| wide_buffer | 143.9 mV tt_100p | 134.9 mV tt_100p | −13.1 mV tt_100p | 12.4 % ss_10n | 13.6 % ss_10n | 0.093 to 0.290 V | 79.2 ns |
| wide_levels | 145.2 mV tt_100p | 130.9 mV tt_100p | −11.3 mV tt_100p | 3.1 % ss_10n | 6.7 % ss_10n | 0.093 to 0.290 V | 72.1 ns |
| graded_tail4 | 144.6 mV tt_100p | 128.9 mV tt_100p | 0.8 mV tt_100p | 6.8 % ss_10n | 8.7 % ss_10n | 0.093 to 0.290 V | 66.0 ns |
| small_tail | 142.9 mV tt_100p | 127.8 mV tt_100p | 1.3 mV tt_100p | 7.9 % ss_10n | 10.3 % ss_10n | 0.093 to 0.290 V | 67.0 ns |
| chosen | 143.0 mV tt_100p | 127.8 mV tt_100p | 1.2 mV tt_100p | 8.3 % ss_10n | 10.8 % ss_10n | 0.093 to 0.290 V | 66.0 ns |
| chosen_min_load | 143.0 mV tt_100p | 127.8 mV tt_100p | 1.2 mV tt_100p | 8.3 % ss_10n | 10.8 % ss_10n | −0.015 to 0.257 V | 7.7 ns |
| chosen_half_load | 143.0 mV tt_100p | 127.8 mV tt_100p | 1.2 mV tt_100p | 8.3 % ss_10n | 10.8 % ss_10n | 0.086 to 0.287 V | 21.8 ns |
| chosen_long_load | 143.0 mV tt_100p | 126.9 mV ss_10n | 0.1 mV ss_10n | 8.3 % ss_10n | 10.8 % ss_10n | 0.071 to 0.270 V | 117.6 ns |
| large_pairs | 123.3 mV tt_100p | 98.1 mV tt_100p | −28.9 mV tt_100p | 1.8 % ss_10n | 2.0 % ss_10n | 0.093 to 0.290 V | 90.0 ns |
| drawn | 143.0 mV tt_100p | 127.8 mV tt_100p | 1.3 mV tt_100p | 8.3 % ss_10n | 10.8 % ss_10n | 0.093 to 0.290 V | 86.8 ns |

## 4. Choice

The on pair device's V_DS is its V_GS less the swing, and its V_GS falls by about 150 mV from
ss_10n to tt_100p. A strong pair leaves the tail room at ss_10n and starves itself at tt_100p,
as `first` shows with 2.4 mV of V_DS and a maj3 swing of 103.8 mV there. A weak pair does the
opposite, and in yt_maj3_x1 the three levels stack their V_GS, so that `narrow` and
`graded_short` drive the maj3 tail to 15 to 20 mV of V_DS at ss_10n, where the tail carries
60 to 74 % of ISS. On this kit a 0.15 µm wide sg13_lv_nmos grows weaker as its length falls
below about 1 µm, so the useful pairs are narrow and short, and the study found the balance at
a length of 0.30 µm for every level, 0.15 µm wide at the level that the tail feeds and 0.25 µm
wide above it. Wider or longer pairs (`wide_levels`, `large_pairs`) lose the swing at
tt_100p, and shorter ones (`graded_short`) lose the maj3 tail at ss_10n.

The tail's W/L sets VBN and its area sets how far each gate's current strays from ISS under
mismatch. A tail of 0.60 by 8.00 µm has the W/L of the 0.15 by 2.00 µm tail of `small_tail`
and sixteen times its area, and the same nominal figures within 0.5 % of tail error, while its
mismatch margin improves from −104.8 to −45.5 mV at tt_10n. It costs 1.92 µm of width in
yt_buf_x1 and 5.76 µm in yt_maj3_x1.

The load's W/L sets VBP. The minimum-size load needs −0.015 V at ss_10n, beyond any amplifier on
a 0.40 V supply, and a load of 1.00 by 2.00 µm moves the span to 0.093 to 0.290 V, 93 mV clear
of VSS and 110 mV clear of VDD. A load of 0.50 by 1.00 µm has the same W/L and a third of the
delay, and loses 16.5 mV of mismatch margin. A load of 1.00 by 4.00 µm gains 1 mV of mismatch
margin, lowers the ss_10n margin to 0.1 mV and nearly doubles the delay. The chosen load is
the 1.00 by 2.00 µm of the plan's risk R5.

With one VBN from a buffer replica every tail stays within 8.3 % of ISS. A maj3 replica would
hold yt_maj3_x1 at ISS and take yt_buf_x1 to 10.8 % at ss_10n, so the replica of yt_bias stays
a buffer replica.

## 5. Open items

1. The swing margin under mismatch is −37.9 mV at tt_10n and −34.6 mV at tt_100p for the drawn
   cells, and no candidate holds it. The tail and the load no longer set it: `chosen_long_load`
   doubles the load area for 1 mV. The narrow pairs carry 14 to 18 mV of threshold mismatch
   each, and the pairs large enough to match well (`large_pairs`, −32.2 mV at tt_10n) lose the
   nominal swing at tt_100p by 28.9 mV. The row swing_margin_mismatch stands on
   signoff/pending with these figures.
2. The margins at tt_100p (1.3 mV) and ss_10n (1.5 mV) are thin. The swing bench of the
   yt_bias issue judges them again under the real replica loop.
3. The study's bias is ideal: the replica's sink is exactly ISS, and the mirror holds its drain
   exactly. yt_bias brings the amplifier, its range and its offset.

## 6. Runs

Every figure above was made by one `make sizing` run on this machine from the committed sources
of this step, in about one minute on eight cores. The tables are copied from
build/sizing/table.md, which the run writes. `make sizing` is not part of `make test`; the
tests of the study's code in tests/sizing.test are, and two of them compare the study's VBP and
swing at tt_10n with a second simulation and with the replica's 150 mV.
