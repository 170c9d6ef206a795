=====================================
yt design review table
=====================================

1. Findings of the plan's review
================================

The table below carries the twelve findings of the review of the plan. Each row gives the
failing case in brief, its severity, the fix or the reason for none, and the test or run that
covers it. Where that test is not built yet, the row names the part that will bring it, and
the same item stands on signoff/pending as an ``unbuilt:`` row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A minimum load needs VBP from −0.015 to 0.26 V over the four corners, beyond the
       0.15 to 0.25 V of a folded-cascode output at 0.40 V.
     - high
     - Two-stage amplifier in yt_bias, load size fixed by measurement, VBP headroom row.
     - Rows bias_replica_error, bias_vbp_headroom and swing_target on the netlists extracted
       from the layouts of yt_bias and the gates. The sizing study chose a load of 1.00 by
       2.00 µm, whose VBP spans 0.093 to 0.290 V over the four corners (the yt sizing study,
       Section 1). yt_bias drives VBP through a folded cascode and a common-source output stage
       to either rail, and in the sign-off run of this step the replica error is at most
       1.27 mV, the VBP headroom at least 92.6 mV and yt_buf_x1's swing at most 4.5 mV from
       150 mV at all four corners (the yt replica bias, Section 6).
   * - 2
     - The leakage floor would measure the amplifier's ceiling rather than junction leakage.
     - high
     - Floor searched with VBP solved by the bench, the product's floor beside it, and gmin
       shown not to move the figure.
     - Not built yet. The leakfloor bench and its gmin test will bring leak_floor and
       leak_floor_bias (``unbuilt:review:finding_2``).
   * - 3
     - σ(VT) of a minimum load is 15.8 mV, and about one output in three falls under
       4·n·U_T at tt 10 nA.
     - high
     - Row swing_margin_mismatch over 30 samples, and the load area sized to hold it.
     - In part. The sizing study measures the margin under mismatch for every candidate: the
       chosen load of 1.00 by 2.00 µm and tail of 0.60 by 8.00 µm raise it to −17.6 mV at
       tt_10n on the drawn cells, from −170.7 mV at the first sizes, and the narrow pairs
       keep it negative (the yt sizing study, Section 6). The swing bench runs
       swing_margin_mismatch under yt_bias, whose own mismatch moves every gate of a row at
       once: four parallel replica half-gates and larger amplifier devices in yt_bias brought
       it to −25.9 mV at tt_10n on the schematic of yt_bias, from −43.7 mV, and it reads
       −23.9 mV on the extracted cells. The row is missed and stands on signoff/pending
       (``unbuilt:review:finding_3``).
   * - 4
     - A diode-connected tail reference misses the 10 % tail limit by up to +141 % and −39 %.
     - high
     - Regulated mirror that holds the reference drain at the replica's common-source voltage.
     - Row bias_tail_error on the extracted cells. yt_bias holds the reference tail's drain
       at a gate's common-source voltage with a pair copy over the tail copy and a regulator
       that holds the pair copy's drain at VREF. In the sign-off run of this step every tail of
       yt_buf_x1 and yt_maj3_x1 in every vector stays within 7.96 % of IREF (ss_10n) at all four
       corners, and a second simulation of that cell's own tail device agrees within 0.2 points
       on the schematic (tests/bias_sim.test, tail-second).
   * - 5
     - With t_f of four buffers the voter sees two 18 ns windows, shorter than the 40 ns one
       stage needs to cross, so no pulse of 1.1·t_f passes.
     - high
     - The filter delay is the measured rejection threshold, and the chains are sized so that
       it lies close above t_f.
     - Not built yet. The filter bench with yt_tfilt_x1 (``unbuilt:review:finding_5``).
   * - 6
     - An EXP hit source with a coarse step delivered 0 fC of a 1000 fC hit.
     - high
     - PWL hit, delivered charge integrated and checked within 2 %, a coarse-step unit test that
       must fail, and a hand estimate of one critical charge.
     - Not built yet. The upset benches and their unit tests (``unbuilt:review:finding_6``).
   * - 7
     - A linear charge scan needs about 177,600 runs, 11 h on two cores.
     - high
     - Decade scan then log bisection, senses limited to what junctions collect, one process per
       cell and corner, and a budget line.
     - Not built yet. The upset benches and the measured budget line in their issue's closing
       note (``unbuilt:review:finding_7``).
   * - 8
     - A tied latch left a copy at −1.3 µV differential 98 µs after a hit.
     - medium
     - A copy under V_SW/2 at the end counts as lost.
     - Not built yet. A unit test of the upset benches with a tied copy
       (``unbuilt:review:finding_8``).
   * - 9
     - With a load well on VDD the swing of that output grows, so the least margin over all
       cells does not move and the fault is not caught.
     - high
     - The fault's second entry fails spec:swing_target, which is two-sided.
     - The [[fault]] entries nwell_tap_to_vdd_lvs and nwell_tap_to_vdd_swing, which plant
       tests/faults/nwell_tap_to_vdd.patch: the ntap1 of yt_buf_x1's Y_N load island moves from
       the load drain to the VDD rail. lvs fails on yt_buf_x1, and spec:swing_target fails by
       its figure, 226.6 mV from 150 mV at ss_10n (167.2 mV at tt_10n, 102.0 mV at ss_100p,
       10.1 mV at tt_100p), on the netlist that sign-off extracts from the faulted layout. The
       least margin stays at 20.3 mV at tt_10n. tests/faults.test checks that the patch
       applies to the committed files.
   * - 10
     - Cells are row cells by default in sign-off, and with ``row = false`` abutment is no
       longer checked, so a VDD well at a cell edge can break NW.b1 against a neighbour.
     - medium
     - ``row = false`` stated in signoff/yt.toml, every NWell 0.90 µm from every cell edge
       (gen/template.tcl), and test rows of every ordered pair.
     - The edge rule is drawn into yt_tap and yt_buf_x1, which pass drc in ``signoff run``.
       The test rows that prove abutment are not built yet (``unbuilt:review:finding_10``).
   * - 11
     - The plan's budgets filled the CI time and left out upset and PRBS.
     - high
     - Budget lines for upset and prbs with their counts, measured on two cores in every issue.
     - The closing note of each issue, with the wall time of .ci/run on this machine and under
       ``taskset -c 0,1``.
   * - 12
     - A buffer is at least 5.76 µm wide and draws 12 nW at 1.2 V against 110 pW for the kit's
       buffer, so area and power rows against the kit cannot be met.
     - medium
     - Area, power and delay ratios recorded without a bound, and energy keeps its bound.
     - Not built yet. The compare bench (``unbuilt:review:finding_12``). yt_buf_x1 is 7.20 µm
       wide at the defaults (the yt cell template, Section 4).

2. Cases of the second review
=============================

The table below carries the cases of the second review of the plan. Case 4 bore on the
template and was fixed in it. The other cases bear on parts that are not built yet. Their
rules are written into the descriptions of those parts in the yt cell list (yt cells,
Section 2), and each stands on
signoff/pending as an ``unbuilt:review2:`` row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - One hit on the VBN track that the three copies of yt_tmrdff_x1 share drops every tail
       current at once, and mismatch then decides each copy's state.
     - high
     - The copies stand in separate rows, each with its own yt_bias and bias tracks, and the
       upset search holds every yt_bias net with mismatch on.
     - Not built yet (``unbuilt:review2:case_1``), with yt_tmrdff_x1 and upset_tmr.
   * - 2
     - One hit on the single clock buffer clocks all three copies, and the register shifts
       while it should hold.
     - high
     - yt_tmrdff_x1 takes three clock pairs from three clock buffers, and a bench hits each
       buffer's output while the register holds D unlike Q.
     - Not built yet (``unbuilt:review2:case_2``), with yt_tmrdff_x1 and yt_reg8_demo.
   * - 3
     - An upset copy is never repaired, so a second hit on another copy hours later loses the
       held state.
     - high
     - Three voters, each driving the hold pair of one copy's slave, and runs that hit a second
       copy after the first hit has settled.
     - Not built yet (``unbuilt:review2:case_3``), with yt_tmrdff_x1 and upset_tmr.
   * - 4
     - With VDD on the top edge, a yt cell in a block of kit rows meets a kit VSS rail, and
       flipping the kit row breaks NW.b1.
     - high
     - VSS on both horizontal edges and VDD at mid-height. The VSS ptap1 strips run to the side
       edges with the kit's contact positions. yt_fill is 1.44 µm wide and is the spacer beside
       a kit cell, whose NWell reaches 0.24 µm past its edge.
     - gen/template.tcl and the yt cell template. A probe of this session placed yt_buf_x1, yt_fill
       and yt_tap between sg13g2_buf_1 and sg13g2_inv_1 in a rising and a flipped kit row, with
       a second yt row above, and ran the kit's KLayout DRC deck on it with density, off-grid
       and angle rules left out: no violation. An earlier probe found that a 0.96 µm spacer and
       tie strips inset from the edges fail NW.b1, Act.b, pSD.b and CntB, which led to the
       numbers above. The test block that keeps this, yt_row_mixed, is not built yet
       (``unbuilt:assembly:yt_row_mixed``).
   * - 5
     - The spacing script compares only like nodes, so two copies that touch still pass.
     - high
     - The script reports the least distance between any collecting region of one copy and any
       of another, less the copy spacing.
     - Not built yet (``unbuilt:review2:case_5``), with the spacing bench.
   * - 6
     - The filter rows pass for any circuit, even a plain buffer, and a hit on the driving
       buffer makes a pulse longer than one buffer delay.
     - high
     - t_f sized above the longest pulse that a 100 fC hit on a driving yt_buf_x1 makes at each
       corner, and a gated bench that applies this hit and requires no output crossing.
     - Not built yet (``unbuilt:review2:case_6``), with yt_tfilt_x1 and the filter bench.

3. Findings of this step's template review
==========================================

The template change of Section 2, case 4, went to a reviewer who had no part in it, briefed
with the requirements of the template issue and the plan. The reviewer built assemblies of the
Magic-written cells with the kit's cells and ran the kit's KLayout DRC deck on them, and read
the generator. The table below carries its nine findings. Findings 1 and 3 were fixed while
the review ran; the figures of the others are those the reviewer reported at that time.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - A kit NWell reaches 0.24 µm past its cell edge, so a 0.96 µm spacer leaves 1.62 µm to the
       nearest load island against 1.80 µm for NW.b1.
     - high
     - yt_fill is 1.44 µm wide, which leaves 2.10 µm (gen/template.tcl, kit_nwell_overhang).
     - klayout/wells.py on each cell in ``make test``. The mixed test block that measures the
       gap itself is not built yet (``unbuilt:assembly:yt_row_mixed``).
   * - T2
     - The kit's deck compares NWells of different nets only, and through the load's channel
       it takes every load island for a VDD well, so neither its DRC nor Magic's sees an NW.b1
       break at an island. Gaps of 0.66 and 1.62 µm passed it.
     - high
     - klayout/wells.py measures by geometry that every NWell keeps 0.90 µm from the outline
       and that any two NWells keep 1.80 µm apart. A 'tool:' row of drc on signoff/pending
       records that sign-off cannot judge it.
     - tests/wells.test (cases just inside and just past each limit, the least of unequal
       values in both orders, missing and garbled inputs) and ``make wells`` in ``make test``.
   * - T3
     - VSS tie strips inset from the side edges clashed with kit rows above and below (Cnt.b)
       and with kit neighbours (Act.b, pSD.b).
     - high
     - The strips run to the side edges, centred on the rails, with the kit's contact
       positions.
     - drc of every cell in ``signoff run``. A probe of this session placed the cells between
       kit cells in a rising and a flipped row with a second yt row above and ran the kit's
       deck with density, off-grid and angle rules left out: no violation.
   * - T4
     - Guard rings of two abutted cells that face each other across an edge (MY|R0) keep only
       0.15 µm of pSD against pSD.b 0.31 µm. Rows written by Magic hide it, since Magic bridges
       pSD across the edge.
     - high
     - p+ Activ that does not run to the edge keeps 0.185 µm from it, half of pSD.b plus the
       0.03 µm of pSD that Magic grows.
     - gen/template.tcl (active_edge). The test rows, streamed from each cell's own GDS, are
       not built yet (``unbuilt:assembly:yt_row_test``).
   * - T5
     - A cell mirrored about its horizontal axis puts VBP on its neighbour's VBN track and
       shorts the two, while its rails still line up.
     - medium
     - Every LEF says SYMMETRY Y, and the yt cell template, Section 1, allows R0 and
       MY only.
     - lef of every cell in ``signoff run``. The assembler that refuses MX is not built yet
       (``unbuilt:assembly:yt_row_test``).
   * - T6
     - The change contradicts the plan's Sections 2, 4 and 10 on the mirrored second row, the
       rails, the NWell rule and the proof by the test rows' DRC.
     - medium
     - The plan is a shared document that this project cannot edit. The yt cell
       template, Section 6, lists the departures.
     - The yt cell template, Section 6.
   * - T7
     - The maj3 floorplan study was unwired, used 0.6 µm level devices against the 1.0 µm
       default and the minimum load, and so did not prove the height.
     - medium
     - yt_maj3_x1 is drawn, wired and signed off in drc and lvs at the defaults, which now
       give pairs of 0.6 by 0.5 µm. A longer load widens the cell and keeps its height.
     - drc and lvs of yt_maj3_x1 in ``signoff run``, the tests maj3-room and maj3-long-load,
       and a probe of this session that ran the kit's deck on yt_buf_x1 and yt_maj3_x1 drawn
       with a 1.0 by 2.0 µm load: no violation.
   * - T8
     - The nsd tie writes what the kit's LVS reads as a plain well connection, not an ntap1
       device, and the wording said otherwise.
     - low
     - The yt cell template, Section 5, says so, and why the CDL lists no ntap1.
     - lvs of every cell in ``signoff run``.
   * - T9
     - With VSS on both edges a yt cell fits only where the kit row at its lower edge is a
       rising row.
     - low
     - The yt cell template, Section 1, states the rule.
     - Not built yet. The mixed test block and the assembler will check it
       (``unbuilt:assembly:yt_row_mixed``).

4. Findings of the changed plan's review and of the drawn cells
===============================================================

The plan, changed to answer the cases of Section 2, went to one reviewer who had no part in
it. The reviewer worked cases with small ngspice decks of its own at tt_10n, with the drawn
sizes, ideal bias and no parasitics, and reported findings 13 to 17. Findings 18 and 19 come
from two measurements of the first drawn cells made apart from the project's own benches (the
design review of the plan, Sections "Review of the changed plan" and "Measurements of the
drawn cells"). The table below carries the seven findings in the form of Section 1. Where the
covering test is not built yet, or the fix is not yet made, the item stands on signoff/pending
as an ``unbuilt:`` row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 13
     - With the clock stopped at CK = 1 the masters hold on their own cross-coupled pairs. A
       100 fC hit on master 1 left copy 1 wrong for good, and a second 100 fC hit on master 2
       lost the state, with every Q_k at +0.146 V. Every upset run held CK = 0, so the rows
       would have passed.
     - high
     - A master voter in each band writes back that copy's master as the slave voter writes
       back its slave, and every upset run is made at both stopped clock levels.
     - Not built yet. The upset_tmr bench will run qcrit_tmrdff, tmr_repair and
       tmr_second_hit at both clock levels on yt_tmrdff_x1
       (``unbuilt:review:finding_13``).
   * - 14
     - Band 1 clocked alone with D = 1 reverts to 0 when its clock returns, because its voter
       reads two copies at 0. A model with one flip-flop per band clock predicts 1, so
       sign-off's logic check would fail a correct circuit.
     - high
     - The Verilog model and the Liberty give the cell one flip-flop on one logical clock, with
       D and Q taken from band A. The three clock pairs and the three data pairs are legal only
       when equal, the arcs run from each CK_k to each Q_k, and the skew between band clocks
       that the cell tolerates is measured and stated in its datasheet.
     - Not built yet. The logic and arcs checks of yt_tmrdff_x1 in ``signoff run``, and
       tmr_skew of the vote bench (``unbuilt:review:finding_14``).
   * - 15
     - The upset runs came to 7,250 against a budget of 5,000, at 1.43 s a run for 105 devices
       without parasitics, so upset_tmr alone would take about 55 minutes on two cores.
     - high
     - Mirror states, two charges at every corner with the search only below a loss, the bias
       nets in their own bench with ideal bias elsewhere, and the cost measured on yt_dff_x1
       before yt_tmrdff_x1 is built. The plan changes before that cell is built if the
       measurement projects past the budget line.
     - Not built yet. The budget line of the upset benches, measured on yt_dff_x1 and given
       in the closing note of the upset issue (``unbuilt:review:finding_15``).
   * - 16
     - The yt_bias cells and clock buffers of the demonstrator's bands stacked at one x. Band
       k's load islands and band k+1's n+ diffusion could lie 1.35 to 2.5 µm apart, so one
       strike starves or clocks two bands, and the spacing script never read the demonstrator.
     - medium
     - The assembler places the yt_bias, yt_tap and clock buffer of each band at least the copy
       spacing from those of another band, and the spacing script reads yt_reg8_demo with each
       band taken as one copy.
     - Not built yet. copy_spacing of the spacing bench on yt_reg8_demo
       (``unbuilt:review:finding_16``).
   * - 17
     - A voter that reads another copy twice is written back by the other two voters after a
       single hit, so the voter fault is hidden in four of its six wirings. In the reviewer's
       deck, 13 nets hit with 1000 fC all kept the state.
     - medium
     - The vote bench clocks each band alone with D unlike the stored state, and a second fault
       entry, voter_double_other, must fail tmr_vote.
     - Not built yet. tmr_vote of the vote bench and the fault entry voter_double_other
       (``unbuilt:review:finding_17`` and ``unbuilt:fault:voter_double_other``).
   * - 18
     - On the extracted yt_buf_x1 and yt_maj3_x1 at the first defaults (pair 0.6/0.5 µm, tail
       0.6/1.0 µm), with the tail at exactly ISS and VBP set for 150 mV, the on pair device had
       1 to 3 mV of V_DS at tt_100p. yt_buf_x1 reached 131.5 mV and yt_maj3_x1 97 mV against
       the 128 mV mark, and VBN was 7 mV above VSS. At tt_10n and ss_10n every maj3 vector
       cleared 136 mV.
     - high
     - The pair and tail sizes are fixed by measurement with the load.
     - The sizing study of the pair, the tail and the load (``make sizing``), reported in the
       yt sizing study, and the n_nmos and n_pmos rows of the nslope bench, which pass at all
       four corners. At the chosen sizes (the yt sizing study, Section 1) the extracted cells
       hold the swing mark at every corner with every tail of a row on one VBN, with ideal
       inputs and with inputs driven by the row's own cells: the least margin is 11.1 mV and
       the least driven margin 4.1 mV, both at tt_100p, the least maj3 swing 140.2 mV at
       tt_100p, and the largest tail error 8.0 % at ss_10n. Under mismatch the margin stays
       negative (``yt:spec:swing_margin_mismatch``).
   * - 19
     - A yt logic cell against a kit cell with no spacer gave NW.c, NW.f, pSD.b and pSD.c on
       the side where the guard ring lies 0.185 µm from the edge, under the kit NWell's 0.24 µm
       overhang. The kit's deck reported no NW.b1 for an island 0.66 µm from a kit NWell,
       because its connectivity joins the wells through the devices' channels. Abutment of
       every ordered pair of the four drawn cells in R0 and MY, stacked rows, and the mixed
       rows with one yt_fill gave no violation.
     - medium
     - The yt cell template states both reasons for the spacer, and the NW.b1 'tool:' row says
       that the nMOS channels and any CMOS neighbour join the nets too.
     - The yt cell template, Sections 2 and 5, now gives both reasons for the spacer and the
       channels that join the nets, and so does the ``yt:drc:NW.b1`` 'tool:' row. The mixed
       test block that proves the spacer is not built yet
       (``unbuilt:assembly:yt_row_mixed``).

5. Findings of the review of the sizing study
=============================================

One reviewer who had no part in the sizing work got the sizing issue, the plan and the first
chosen set (tail 0.60/8.00 µm, every pair 0.30 µm long, one maj3 load length), and worked
cases with ngspice decks of its own on the study's cells and bias method. Its nine findings,
the fixes made and the run or test that covers each are listed below. The figures of the
failing cases are the reviewer's, at that first set.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The study drove every input from ideal sources. yt_maj3_x1 driven by a yt_maj3_x1 of
       the same row reached 116.7 mV at tt_100p, 9.9 mV under the mark, and its output 0 rose
       to 0.2754 V at ss_10n, above the output levels.
     - high
     - The study drives every cell again at the lowest 1 and the highest 0 that the row's
       cells give, until the levels settle, and holds a candidate only where the driven margin
       and the output levels hold. A longer maj3 load, a slightly wider maj3 tail and graded
       levels make the chosen set hold, with a least driven margin of 4.1 mV at tt_100p.
     - ``make sizing`` (the yt sizing study, Sections 1 and 4) and the verdict, driven-loop and
       reduce cases of tests/sizing.test.
   * - 2
     - Row swing_spread (at most 20 mV from 150 mV) failed for yt_maj3_x1 at tt_100p
       (22.2 mV) and ss_10n (21.7 mV), while the study's verdict said it held.
     - high
     - The verdict judges the largest distance of any driven swing from 150 mV. The chosen set
       keeps 19.4 mV at tt_10n.
     - ``make sizing`` and the verdict cases of tests/sizing.test. The swing bench will judge
       the row under yt_bias (``yt:spec:swing_spread``).
   * - 3
     - At VDD = 0.38 V the margin at ss_10n fell to −8.2 mV and the tail error rose to
       13.8 %.
     - high
     - None in this step: the specification names VDD = 0.40 V at every corner. The yt sizing
       study, Section 5, names the other supplies as not run.
     - Not run.
   * - 4
     - VBN is 23 mV above VSS at tt_100p and reaches 0 V near 50 °C, where the tail carries
       more than ISS at V_GS = 0.
     - medium
     - None in this step: only 25 °C is specified (the plan's risk R2). The study reports VBN
       at every corner, and the amplifier of yt_bias must reach it.
     - The VBN column of the yt sizing study. The bias bench will run bias_replica_error and
       bias_tail_error with yt_bias (``yt:spec:bias_replica_error``).
   * - 5
     - Every logic cell shared one tail size. A yt_maj3_x1 tail 0.64 µm wide on the same VBN
       raised the maj3 margins by 4 to 10 mV.
     - medium
     - The generator takes maj3_tail_w and maj3_load_l. The chosen set uses a 0.62 µm maj3 tail
       and 2.30 µm maj3 loads, and the candidate uniform_maj3_tail carries the reviewer's
       0.64 µm tail, which still misses the driven margin alone.
     - ``make sizing`` and tests/params.test and tests/generator.test for the two parameters.
   * - 6
     - The mismatch margin splits into the pairs (−21.9 mV alone), the tail (−16.0 mV) and the
       loads (−13.7 mV), so the reason on signoff/pending named only the pairs. A tail of
       1.2/16 µm with a 2/4 µm load gave −20.5 mV.
     - medium
     - The reason on signoff/pending names what the study measured. A tail or load that wide
       does not fit the template's height (the largest tail width that fits yt_maj3_x1 is
       1.14 µm and the largest load width 1.45 µm). The bias cell's own mismatch is not in
       the study, which the yt sizing study, Section 6, states.
     - The mismatch column of ``make sizing``. The swing bench will run
       swing_margin_mismatch (``yt:spec:swing_margin_mismatch``).
   * - 7
     - The slope test did not catch an exchange of the two devices in the nslope bench, since
       n_n and n_p at 10 nA differ by only 3.2 % against a 5 % tolerance.
     - medium
     - The test now changes one device's size at a time and requires that only that device's
       figure follows, and agrees within 1 % with the model's gm/ID.
     - tests/benches.test, slope-swapped and slope-nmos, which fail with the bench's two
       figures exchanged.
   * - 8
     - The nslope bench took n at ISS, which at 10 nA is moderate inversion for the load
       (1.301 against 1.215 in weak inversion), so the 10 nA mark stood about 3 mV high.
     - medium
     - Both benches and the study take n in weak inversion, at a tenth of ISS.
     - Rows n_nmos and n_pmos of ``signoff run``; the study's mark column.
   * - 9
     - The gain bench printed nothing that explains its distance from the theory, and the delay
       was measured on the buffer alone.
     - low
     - The study reports the gain of yt_buf_x1 at its crossing at every corner (1.48 at
       ss_10n, where a 0.20 µm pair gave 0.97). The maj3 gain and delay are not measured.
     - The gain column of ``make sizing``; the gain-bench rows gain_dc and gain_theory.

6. Findings of the replica bias design
======================================

The failing cases below came up while yt_bias and its benches were designed, in ngspice runs
of the schematic cells and of the benches. Each gives the fix and the run or test that covers
it. The figures are from the runs named, which were made apart from the benches where the row
says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A tail regulator that fed a transconductor's current into a diode on VBN left the IREF
       node up to 51 mV from its target, and every current into VBN grew with VBN as the
       tails do, so VBN had no conductance of its own and the loop held two integrators: the
       margin at the gate of the reference tail lay between −3° and 12° at the three corners
       where the loop gain crossed 1.
     - high
     - A push-pull regulator into VBN, which balances at zero output, and MCF between the
       IREF node and VBN for the zero. The VBN loop margin, read at the regulator's input
       (finding 3 of Section 7), is 63.6° at tt_10n and more elsewhere.
     - Row bias_phase_margin on the schematic; tests/bias_sim.test, margin-vbn-broken, which
       breaks the loop at the gate of MN1 and agrees within 3°.
   * - 2
     - A regulator that compared the reference tail's drain with the replica's common-source
       node fed back positively through the replica, whose common source falls as VBN
       rises.
     - high
     - The reference tail sits under a pair copy whose drain takes IREF, and the regulator
       holds that drain at VREF, so the tail's drain is a gate's common source by
       construction.
     - Row bias_tail_error on the schematic, at most 7.96 %.
   * - 3
     - With the folded cascode's cascode gates on VSS, the fold nodes sat at 0.15 V at
       tt_100p, with no drain voltage left for the input pair.
     - high
     - MCG, a pMOS diode eleven times narrower than the cascodes, biases their gates so
       that the fold nodes sit about 60 mV under VDD at every corner.
     - Rows bias_replica_error and bias_vbp_headroom on the schematic.
   * - 4
     - At tt_100p an nMOS of the pair's width carries more than ISS at a V_GS of zero, so an
       output device of that size could not release VBP, and the replica error reached
       9.6 mV.
     - high
     - Every current-carrying nMOS of the amplifier is long, from 8 to 20 µm, so that it
       carries a fraction of ISS at a V_GS of zero.
     - Row bias_replica_error on the schematic, at most 0.91 mV.
   * - 5
     - At tt_100p the 128 load gates of a 64-gate row leaked 6.5 pA into VBP, which a
       output stage of gain one turned into 4.5 mV of replica error.
     - medium
     - The output stage mirrors the first stage with a gain of two and the fold sources carry
       1.2 times the pair's tail, which brought the error to 1.37 mV on the schematic of
       yt_bias with the extracted gates, and 0.91 mV once the amplifier's devices grew.
     - Row bias_replica_error; the bench's row of 64 gates carries the leakage.
   * - 6
     - A test voltage on VREF, with VBN held, put the VBP loop's crossing at 97 kHz at
       tt_10n where the loop broken at the replica load's gate crossed at 63 kHz, since VREF
       reaches VBP through paths of its own (the pull-up mirror and the tail regulator), so
       T = H / (1 − H) did not hold for the VBP loop.
     - medium
     - The VBP loop gain came from a test current into VBP split between the bias pin and
       the row, T = −i_pin / i_row, until MCP made that split read high (finding 2 of
       Section 8); it now comes from the loop broken at the replica loads' gates in a copy of
       yt_bias. The VBN loop takes the IREF node's response to a test voltage on VREF
       (finding 3 of Section 7), which the loop broken at the regulator's input matches.
     - tests/bias_sim.test, margin-vbp-split and margin-vbn-broken; the loop-gain cases of
       tests/bias.test.
   * - 7
     - A swing bench that swept the slope device's gate solved the whole row at every step
       and failed its operating points on the extracted netlists at tt_100p; holding the drain
       at 0.2 V with a gate loop made the operating point fail at one load size, and ngspice
       went on printing values.
     - medium
     - The slope device is diode-connected and carries ISS/10, where n_n lay within 0.1 % of
       its value at a drain of 0.2 V at the four corners. The scripts refuse a log that shows
       a failed analysis, and the swing script refuses a slope device not within 1 % of
       ISS/10.
     - tests/bias.test, log-failed-op and swing-slope-current.
   * - 8
     - Under yt_bias the maj3 swing at tt_10n lay 20.1 mV from 150 mV with 2.30 µm maj3
       loads, over the 20 mV of row swing_spread.
     - medium
     - The maj3 loads are 2.25 µm long, which gives 17.1 mV at worst and a least margin of
       10.3 mV at tt_100p, 0.8 mV less (the yt replica bias, Section 5).
     - Row swing_spread on the schematic; ``make sizing``.
   * - 9
     - The replica's own mismatch moves the swing of every gate of a row at once: with one
       replica half-gate the least margin at tt_10n had a standard deviation of 15.9 mV over
       30 samples of a schematic run apart from the benches.
     - medium
     - Four parallel replica half-gates, which gave 11.6 mV in the same run, and amplifier
       devices of four times the area (finding 4 of Section 7), which gave 9.2 mV; the bench's
       mean less three sigma went from −43.7 mV to −25.9 mV. The row stays missed, since the
       gates' own mismatch takes the margin (finding 3 of Section 1).
     - Row swing_margin_mismatch on the schematic (``yt:spec:swing_margin_mismatch``).
   * - 10
     - The amplifier's rails cannot be reached in place: with VBN held, the replica runs out
       of drain voltage before the amplifier reaches its upper rail, and at ss_100p the loop
       still holds R2 at VREF = VDD.
     - low
     - The bench reports the VBP range over which the loop holds R2 within 5 mV, and flags a
       range that reaches an end of the sweep.
     - The held-range cases of tests/bias.test; the yt replica bias, Section 6.
   * - 11
     - Broken at the replica load's gate in a copy of the CDL, the VBP loop at ss_10n dipped
       under a gain of 1 near 2.5 kHz, where a second path from VBP through the row's
       coupling to VBN and the four replica tails nearly cancels the first, and read a margin
       of −20° there.
     - low
     - No change to the circuit: the VBP node's closed-loop response in the bias bench stays
       flat within 1 % from 300 Hz to 10 kHz at ss_10n, with no resonance. With MCP on VBP
       the broken loop crossed 1 once at each of the four corners in schematic runs of this
       step made apart from the benches, and the bench, which now reads the broken loop,
       takes the least margin over every crossing.
     - Row bias_phase_margin; tests/bias_sim.test, margin-vbp-split.

7. Findings of the review of the replica bias
=============================================

yt_bias and its two benches went to one reviewer who had no part in them, briefed with the
replica bias issue, the plan's Sections 3, 6, 8 and 13 and the plan review's findings 1, 3
and 4. The reviewer worked cases with ngspice decks of its own on the schematic cells at 25 °C,
on the design as it stood with four replica half-gates and 2.25 µm maj3 loads. Its eight
findings, the fixes made and the run or test that covers each are listed below; the figures
of the failing cases are the reviewer's.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - yt_maj3_x1 does not restore its levels at tt_100p. Fed its own output swing on every
       input in vectors (0,1,0) and (1,0,1), it gives 139.6, 132.6 and 127.1 mV and falls to
       0.02 mV after 18 stages; with only C taken from a maj3 it settles at 134.9 mV, 5.9 mV
       over the mark. The other corners restore. The swing bench's ideal inputs do not show
       it.
     - high
     - None yet. The maj3 pair and tail sizes need the headroom at 100 pA that the plan's
       risk R6 names; that is a change of the sizing study's choice and of the drawn cell.
     - Open (``unbuilt:review3:finding_1``).
   * - 2
     - The start-up row passed while VBN was wrong: with the ideal IREF the tails were 11 %
       high at tt_10n and 9 % at ss_10n at the end of the run. With a source that cannot drive
       its node above VDD the replica error at ss_10n was −28 mV, the tails at 11 % of ISS.
     - high
     - The bench now limits IREF as a pMOS source does and prints VBN and the tails at the end
       of the run. The row misses at ss_10n, 43.0 mV, and stands on signoff/pending. A
       start-up path that needs no node above VDD is still to be made.
     - Row bias_startup (``yt:spec:bias_startup``, ``unbuilt:review3:finding_2``).
   * - 3
     - The VBN margin came from the return ratio at the gate of MT1, which is negative at DC,
       so its crossing told nothing of stability; the second simulation broke the loop at the
       same point. Broken at the gate of MN1 the review read 57.6° at tt_10n and 60.4° at
       ss_10n, against 68.9° and 75.1° printed, and a 2 % step of IREF overshot by 22 % and
       16 % without ringing.
     - medium
     - The bench now takes the IREF node's response to a test voltage on VREF, whose
       T = H / (1 − H) is the return ratio at the gate of MN1, positive at DC; the second
       simulation breaks the loop at that gate. The bench reads 63.6° at tt_10n and 69.3° at
       ss_10n; on the schematic cells at ss_10n the project's break reads 72.0° against the
       bench's 71.8°. The review's
       lower figures were made with its own decks, which this step did not rerun.
     - Row bias_phase_margin; tests/bias_sim.test, margin-vbn-broken.
   * - 4
     - The amplifier's offset under mismatch had a standard deviation of 8.5 mV on the replica
       error, more than the replica's own part, and moved yt_buf_x1's swing up to 21.9 mV from
       150 mV at tt_100p. One sample of 120 found no operating point.
     - medium
     - The input pair, fold sources, diode loads and output mirrors have four times the area
       at the same W/L. In 30 samples of a schematic run at tt_10n the standard deviation of
       the least margin went from 11.6 mV to 9.2 mV, and all 60 runs at tt_10n and tt_100p
       found their operating point; the bench's mean less three sigma is −25.9 mV.
     - Row swing_margin_mismatch (``yt:spec:swing_margin_mismatch``).
   * - 5
     - The tail error holds only with inputs at VDD: the maj3 at ss_10n reads −9.32 % with a
       1 at a maj3's own high output, VDD − 2.4 mV, −10.85 % at VDD − 5 mV and −13.9 % at
       VDD − 10 mV, where the output levels allow a 1 down to VDD − 15 mV.
     - medium
     - None yet. The bench keeps the specification's input levels, and the maj3 tail's
       47 mV at ss_10n is a sizing matter.
     - Open (``unbuilt:review3:finding_5``).
   * - 6
     - MCF's gate leaks 3.2 pA of the 100 pA reference at tt_100p, so MT1 carries 96.76 pA
       and the buffer's tail error is −3.05 % where it is −0.51 % without MCF.
     - low
     - None yet: a MIM capacitor or less gate voltage across MCF.
     - Open (``unbuilt:review3:finding_6``).
   * - 7
     - The bench's VBP range is set by the VREF sweep and the replica, not by the amplifier.
       With R2 driven from outside, the review found 0.073 to 0.298 V at tt_10n, 0.214 to
       0.330 V or more at tt_100p, 0.067 to 0.189 V at ss_10n and 0.165 to 0.325 V or more
       at ss_100p.
     - low
     - None yet; the bench reports the span that the loop holds and says so.
     - Open (``unbuilt:review3:finding_7``).
   * - 8
     - The VBP margin from the split test current read 2.2° to 3.5° above a loop broken at
       the replica load's gate at the four corners, more than the second simulation's 3° at
       ss_100p, where that test does not run.
     - low
     - The split neglects the bias pin's own admittance. With MCP in the cell the difference
       grew to 7 to 8°, and the bench now reads the loop broken at the replica loads' gates
       (finding 2 of Section 8).
     - tests/bias_sim.test, margin-vbp-split.

8. Findings of the layout of yt_bias
====================================

The failing cases below came up while yt_bias was drawn and its rows, the logic check of
yt_buf_x1 and the NWell-tap fault were first run on the extracted netlists. The figures are
from the sign-off runs of this step, or from the ngspice runs apart from the benches that the
row names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With one yt_buf_x1 on the tracks, as sign-off's logic check has it, the VBP loop
       oscillated at tt_10n: the low output swung between 0.14 and 0.34 V with a period of
       4.2 µs, while the 64-gate row of the bias bench keeps the loop stable. In runs of the check's deck apart from the benches an ideal capacitor on VBP stopped
       the ringing between 50 and 100 fF.
     - high
     - In part. MCP, a pMOS of 9.0 by 10.0 µm from VBP to VDD in five fingers that fill gaps
       of the upper half, about 270 fF at tt_10n, damps the ringing, and the cell keeps its
       width of 281.76 µm. The margin with one gate stays under 10° at three corners (finding 1
       of Section 9).
     - The logic check of yt_buf_x1 in sign-off, which passes at all four corners with a
       single gate on the tracks; the short-row margins stay open
       (``unbuilt:review4:finding_1``).
   * - 2
     - With MCP in the cell, the split of the bench's test current at the VBP pin counted
       MCP with the amplifier and read the VBP margin 6.5° above the loop broken at the
       replica loads' gates at ss_10n on the schematic (73.9° against 67.4°), and 7 to 8°
       above it on the extracted cells.
     - medium
     - benches/bias.tcl breaks the loop itself: it copies the run's deck and cells, moves the
       gates of the replica loads to a port of their own in a copy of yt_bias, keeps a dummy
       of each load on VBP (finding 2 of Section 9) and runs that copy in ngspice before it
       reads the figures. The split stays printed as phase_margin_pin_deg.
     - tests/bias_sim.test, margin-vbp-split, which counts MCP with the row through an ammeter
       of its own in a copy of the CDL and agrees within 3° (69.4° against 69.0°); the
       broken-cells, broken-deck and broken-cells-dummies cases of tests/bias.test.
   * - 3
     - Sign-off's logic check could not start without a Liberty file for each corner, which
       the characteriser was to bring.
     - medium
     - char/liberty.tcl writes lib/yt_stscl_CORNER.lib with each corner's conditions and the
       logic cells' areas, pins and functions from the LEF and Verilog views, and no timing
       yet, which stands on signoff/pending as ``unbuilt:view:liberty``.
     - tests/liberty.test; sign-off's liberty and rebuilt checks.
   * - 4
     - The inner nets of yt_bias cannot run on Metal2 between the two bias tracks, which
       cross the whole cell, and Metal1 is taken by the devices, the ring and the rails.
     - medium
     - Its 18 inner nets run on Metal3 tracks, and its LEF blocks Metal3 over the cell, where
       the template keeps Metal3 free in every other cell (the yt cell template, Sections 5
       and 6). A router crosses yt_bias on Metal2 between the bias tracks and on Metal4 and up.
     - Sign-off's lef check, which finds all metal under a pin or an obstruction; the routed
       block of a later step.
   * - 5
     - The start-up miss at ss_10n grew from 43.0 mV on the schematic to 52.0 mV on the first
       layout and to 89.4 mV with MCP, whose charge the amplifier must also supply after the
       ramp.
     - high
     - None yet: a start-up path that needs no node above VDD, or a regulator that slews
       faster for large errors.
     - Open (``yt:spec:bias_startup``, ``unbuilt:review3:finding_2``).
   * - 6
     - The VBP range sweep at ss_100p found no operating point by gmin or source stepping on
       the extracted cells, and the bias script refused the log, although ngspice's transient
       operating point that followed finished.
     - low
     - The range sweep starts at the second cell's operating point and runs down to 0 V and
       up to VDD, so that each sweep starts where an operating point is found at once, and
       the scripts refuse any failed stepping (finding 4 of Section 9).
     - tests/bias.test, log-transient-op, log-failed-op and the range cases.
   * - 7
     - Placed against the column stubs of both halves, the gate Via1 of a pair copy at the
       room sizes of the generator tests (0.60 by 0.50 µm) found no place, and the generator
       stopped for every parameter.
     - medium
     - A gate Via1 keeps its space from the column stubs of its own half only, since the
       router keeps the stubs of the two halves apart.
     - The room tests of tests/generator.test, which now draw yt_bias at each size.
   * - 8
     - Two VDD wells of yt_bias 1.56 µm apart are legal in the kit's rules for wells of one
       net, but klayout/wells.py, which measures by geometry alone, refused them.
     - low
     - Wells of one net that stand closer than 1.80 µm are drawn as one well.
     - ``make wells``, which finds the six wells of yt_bias 1.80 µm apart.
   * - 9
     - yt_bias has an outline of 2130 µm², 22 % of the outline of the bias bench's row of 5
       yt_buf_x1 and 59 yt_maj3_x1 (9482 µm²), since its nMOS add up to 289 µm of gate length
       in the lower half.
     - low
     - None in this step. The cell draws what cdl/yt_bias.cdl holds; a shorter layout needs
       shorter devices in the circuit.
     - Sign-off's area figure, yt_bias.area_um2.
   * - 10
     - An obstruction band of Magic's obsm3 type drawn in the layout, meant for the LEF
       alone, changed Magic's extraction of the wires under it: the coupling of IREF to VBN
       fell from 35.5 to 30.2 fF, the phase margin figure at tt_10n moved from 59.6° to 61.5° and the
       start-up error at ss_10n from 89.4 to 96.4 mV.
     - medium
     - The generator writes the obstruction into the LEF text after Magic writes it, and the
       layout holds no obstruction type.
     - The obstruction cases of tests/generator.test; the last sign-off run of this step,
       which gives the figures of the runs before the band.

9. Findings of the review of the yt_bias layout
===============================================

The layout of yt_bias, MCP, the broken VBP loop of the bias bench, the Liberty writer and the
change to the log reader went to one reviewer who had no part in them, briefed with the issue
of this step and the plan's Sections 2, 4, 5, 6 and 9. The reviewer ran ``make build``,
``make wells``, one full sign-off run, KLayout probes of the GDS and ngspice decks of its own
on the extracted netlists, one thread each, and did not run the tcltest files.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - With one yt_buf_x1 on the tracks the VBP loop, broken at the replica loads with their
       gate load kept on VBP, has 1.6°, 21.5°, 3.0° and 4.5° of margin at tt_10n, tt_100p,
       ss_10n and ss_100p on the extracted cells, a VREF step rings with a 4.5 µs period
       decaying over 71 µs at tt_10n, and with no gate on the tracks the ringing grows to
       13.7 mV on VBP. An ideal capacitor of 2 pF in place of MCP gave 55°. The logic check
       passes because its steps of up to 16.7 µs do not resolve the ringing, and the
       claim that 50 to 100 fF stopped it rested on that check's deck alone.
     - high
     - None in this step beyond MCP, since about 1.5 pF more does not fit the cell as MOS
       capacitance; a MIM capacitor over the cell is the fix to be made. The CDL comment and
       the yt replica bias, Sections 4 and 7, now give the margin against the number of gates,
       from schematic runs apart from the benches: about 20 gates give 45° at the 10 nA
       corners.
     - Open (``unbuilt:review4:finding_1``).
   * - 2
     - Moving the replica loads' gates to the break port took their gate load off VBP, so the
       bench read the VBP margin low: 63.8° against 65.4° at tt_10n with the loads kept, and
       −10.2° against +1.6° with one gate.
     - medium
     - A dummy of each load keeps its gate on VBP, with its drain and well on a copy of R2
       from a voltage source; the margin at tt_10n moved from 63.3° to 65.0° in this step's
       runs.
     - The broken-cells-dummies case of tests/bias.test; tests/bias_sim.test,
       margin-vbp-split.
   * - 3
     - yt_bias runs Metal3 where the template keeps Metal3 free, with no record, and its LEF
       obstructed only the drawn Metal3, so a router could lay signals beside the cell's
       high-impedance nets on Metal3.
     - medium
     - The yt cell template, Sections 1, 5 and 6, states the departure, and the LEF blocks
       Metal3 across the cell over the band of the tracks, from 0.76 to 6.60 µm.
     - Sign-off's lef check; the obstruction cases of tests/generator.test.
   * - 4
     - The log reader's acceptance of a transient operating point after failed source
       stepping held for every analysis of every bench, where only the range sweep's first
       point at VREF = 0 V needed it.
     - low
     - The range sweep starts at the operating point and runs each way, and the acceptance
       is gone (finding 6 of Section 8).
     - tests/bias.test, log-transient-op and the range cases.
   * - 5
     - The reviewed copy's documents and the pending row of bias_startup gave figures of
       earlier runs.
     - low
     - The yt replica bias, Section 6, and signoff/pending give the figures of the last
       sign-off run of this step.
     - The closing note of this step.
   * - 6
     - The Liberty files leave out yt_bias and the bias tracks of every cell, and MCP's gate
       leaks 0.77 pA into VBP at tt_100p, which no document stated.
     - low
     - The Liberty's header states that VBN and VBP are left out; a Liberty cell of yt_bias
       with its area and pins comes with the characteriser (``unbuilt:view:liberty``). The
       yt replica bias, Section 7, gives MCP's leakage.
     - Open for the Liberty (``unbuilt:view:liberty``).


10. Findings of the island junctions
====================================

The failing cases below came up while the project netlists with the NWell island junctions
were built and first simulated. The figures are from the sign-off runs of this step on the
project netlists and, for the figures without the junctions, on Magic's own netlists
(``signoff run signoff/yt.toml -D netlist=``), from ``signoff sim`` runs of the delay bench
at each corner in both ways, and from the tests that the rows name.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The kit's Magic extraction gives an NWell no capacitance to the substrate, so no
       netlist carried the junction of a load island, which sits on every gate output. The
       fanout-one delay of yt_buf_x1 at tt_10n is 86 ns on Magic's netlist and 215 ns with
       the junctions, and that of yt_maj3_x1 from input A 138 to 151 ns against 285 to
       307 ns.
     - high
     - ``make netlists`` writes the project netlists: Magic's extraction, the island record
       of klayout/islands.py read from the GDS, and one capacitor per island from the kit's
       ddnwpsub at the node's operating voltage (char/junctions.tcl). signoff/yt.toml names
       them with the ``extracted`` key, and sign-off's pex check matches them against the
       schematics. The yt cell template, Section 7, gives the data and its source.
     - tests/junctions.test: hand-swing and hand-held against hand calculations,
       ngspice-diode against the kit's own diode in ngspice within 1 %, delay-shift against
       ln2·ΔC·V_SW/ISS within 0.75 to 1.5 (it reads 1.22); tests/islands.test; sign-off's pex
       check of every cell.
   * - 2
     - Sign-off refuses a diode in the netlist it takes through ``extracted``: a kit instance
       of ddnwpsub "is not defined", and a diode element with a model of the project's own
       "is no kit device, resistor or capacitor". The junction's voltage dependence and
       leakage cannot be carried as a diode.
     - medium
     - Each junction is a capacitor at the operating voltage: the charge over the swing from
       VDD − 150 mV to VDD for an output, the capacitance at VREF for R2 and IREF and at VDD
       for a well on VDD. Over the swing the side wall, the largest part, moves by about 4 %.
       The leakage, 0.85 fA on a 6 µm² island at 0.25 V, is left out of the netlist.
     - tests/junctions.test, ranges and hand-held; the leakage is open until the leakfloor
       bench counts it (``unbuilt:bench:leakfloor``).
   * - 3
     - ddnwpsub is the isolation box's model, and its fixed term of 389.8 aF/µm over 14.4 µm
       per device gives every island 4.84 fF over the swing, 47 to 62 % of the junction at
       the load sizes of the sizing study. The kit's fit of a plain well under its ESD diodes
       gives that well 17.2 fF over the swing where ddnwpsub gives 51.0 fF, and it bounds an
       island of yt_buf_x1 at 0.63 to 2.5 fF against the netlist's 10.2 fF.
     - medium
     - None in this step, since the kit holds no model of a plain well that scales to a small
       island; the template datasheet states the bound and what the choice may overstate. A
       larger junction errs on the safe side for delay and on the unsafe side for critical
       charge, so a critical charge is to be stated beside its value at the low end of the
       range.
     - Open until the upset benches report both (``unbuilt:bench:upset_dff``).
   * - 4
     - The row bias_startup, which judges the replica error alone, passes on the project
       netlists (1.71 mV at ss_10n) while VBN is 88.7 mV low and the tails 92.3 % low 1000
       delays after the ramp. The delays are 2.5 times longer, which lets the VBP loop bring
       the replica to VREF at the starved current. On Magic's netlists the row missed with
       89.4 mV, and at tt_10n it passed there with the tails 53.7 % low.
     - high
     - None in this step beyond stating it: the pending row of bias_startup had to go, since
       nothing fails under it, and the start-up fault stays open under the review's row.
       The row's figure would need the tails too, which is a change to the locked
       specification.
     - Open (``unbuilt:review3:finding_2``); the bias bench prints startup_tail_error_pct.
   * - 5
     - ``signoff extract`` writes no netlist for a layout that fails LVS, so the planted
       layout of the fault entry nwell_tap_to_vdd_swing has no project netlist, the entry's
       build fails and spec:swing_target cannot be reached.
     - medium
     - A 'tool:' row on signoff/pending, as the plan's Section 9 provides. The entry keeps
       ``build = "make netlists"``, so that it shows the tool's refusal.
     - tests/fault_swing.test: on Magic's own extraction of the planted layout with its
       junctions, yt_buf_x1 misses 150 mV by 226.6 mV at ss_10n and 167.2 mV at tt_10n, and
       the clean layout by 1.6 and 2.0 mV.
   * - 6
     - Sign-off's logic check steps each vector by 100 µs, which were eleven delays at 100 pA
       on Magic's netlists and are 4.7 with the junctions (21.2 µs at tt_100p).
     - low
     - step_ns is 250000, eleven delays again.
     - Sign-off's logic check of yt_buf_x1, which passes at all four corners.
   * - 7
     - The two MCF islands put 120 fF on the IREF node, and the VBN loop margin with 64 gates
       falls from 59.6° to 54.7° at tt_10n (65.7° to 61.7° at ss_10n).
     - medium
     - None needed for the 64-gate row, which keeps 45°. The bias issue judges both loops
       with 1, 64 and 256 gates on the project netlists.
     - Row bias_phase_margin, open until the bias bench runs those rows
       (``yt:spec:bias_phase_margin``).
   * - 8
     - The replica island of yt_bias sits on R2, which no port names, so its net could not be
       read from the GDS.
     - low
     - The generator labels R2 on the island's first tie, a label that is no port; the LEF
       is unchanged and lvs passes.
     - make netlists on yt_bias; the no-label case of tests/islands.test.

11. Findings of the review of the island junctions
==================================================

The change of Section 10 went to one reviewer who had no part in it, briefed with the issue of
this step and the plan's Sections 1, 3, 4, 6, 8, 9, 10 and 13. The reviewer worked in a clone
of the first commit of the step, ran two full sign-off runs, ``signoff sim`` runs of the bias
and swing benches, two runs of the fault entries, four measures of the sizing study at
tt_10n, ngspice decks of its own of the kit's ddnwpsub, the netlist writer on records of its
own and every tcltest file. It did not run the whole sizing study. It found the kit's diode
matching the writer within 0.2 % at two more island sizes and another voltage range, the
operating voltages of IREF, R2 and the outputs within the writer's ranges, no junction counted
twice, and the project netlists in every bench and in the logic check. Its seven findings and
what was done with them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The template datasheet compared ddnwpsub only with the ESD well's fit read as all
       bottom. Over the swing that fit gives its own well 17.2 fF where ddnwpsub gives 51.0 fF,
       and it bounds an island of yt_buf_x1 at 0.63 to 2.5 fF against the netlist's 10.2 fF,
       so the delays may be up to twice too long and the critical charges to come too large.
     - medium
     - The yt cell template, Section 7.1, now gives the bound and a hand estimate of the delay
       at its ends, and says that a critical charge is to be stated at the low end too. The
       netlist keeps ddnwpsub, the kit's only model that scales to a small island, as Section
       10, finding 3, gives.
     - Open until the upset benches report both (``unbuilt:bench:upset_dff``).
   * - 2
     - The sizing study's schematic candidates carried no junction (chosen 65.9 ns at tt_10n
       against 214.0 ns for the drawn cells), and its datasheet gave the drawn delay of
       Magic's netlists.
     - medium
     - Fixed in this step after the review: the study's area step draws each candidate's
       islands and records their junctions, every schematic deck carries them, and
       ``make sizing`` was run again; chosen gives 192.6 ns. The chosen set and every verdict
       stayed as they were.
     - tests/sizing.test, the junction record, deck and area cases; the yt sizing study,
       Sections 1 to 4.
   * - 3
     - The row bias_startup passes on the project netlists while the start-up fault stands.
       The reviewer confirmed the cause both ways at ss_10n: Magic's netlists with the run
       stretched 2.444 times pass with 1.78 mV, and the project netlists with it shrunk
       to 0.409 times miss with 95.4 mV.
     - medium
     - The reviewer proposed timing the run from the fixed delay guess. Not taken, since the
       specification's row asks for 1000 gate delays, and the gate delay with the junctions
       is the real one; the row's figure, the replica error alone, is what misses the fault.
       The review's row stays open with the figures, and the closing note of this step asks
       for the row to judge the tails as well.
     - Open (``unbuilt:review3:finding_2``).
   * - 4
     - The writer accepted a record of no islands for yt_maj3_x1, whose netlist has pMOS
       bodies on Y and Y_N, and gave an island on VBN the swing of an output.
     - medium
     - Fixed: every pMOS body of the netlist must lie on an island of the record, every
       island on a pMOS body or on VDD, and an island's net must be VDD, a net held at VREF or
       a signal port other than the bias tracks and VREF; anything else fails.
     - tests/junctions.test, record-no-islands, record-island-left-out,
       record-island-without-body, record-island-on-bias, range-bias-port and
       range-inner-net.
   * - 5
     - The delay test took ΔC from the capacitor in the netlist under test, so a factor of 2
       in that capacitor would have scaled both sides and left the ratio at 1.22.
     - low
     - Fixed: the test computes ΔC from the island record's area and perimeter with a
       formula of its own and the kit's values written out, and the ratio still reads 1.22.
     - tests/junctions.test, delay-shift.
   * - 6
     - The figures before the junctions were given only in part: the delays at the slow
       corners, the start-up errors at three corners, and what sign-off's pex figure now
       holds.
     - low
     - The yt cell template, Section 7.5, gives every corner before and after, and the pex
       figure's share of junctions.
     - The sign-off runs and ``signoff sim`` runs named there.
   * - 7
     - No open row said that the leakage of the islands is to be counted, and the quoted
       1.8 fA included 1.0 fA of ngspice's gmin across the model's four diodes.
     - low
     - The row of the leakfloor bench now names the island leakage, and the test takes the
       diode's own 0.85 fA with gmin lowered to 10⁻¹⁸ S.
     - tests/junctions.test, ngspice-diode; ``unbuilt:bench:leakfloor``.

The reviewer also found the 'tool:' row of the fault entry justified and proposed naming the
``extracted`` key's match in it, which refuses a project netlist of the planted layout; the row
now names both refusals.

12. Findings of the resized gates in yt_bias
============================================

The failing case below came up when the gates were resized, in the mismatch sizing step, to a
tail of 1.10 by 18.00 µm, a pair of 0.23 by 0.47 µm and loads of 1.40 by 2.80 µm, which yt_bias
copies into its replica, reference and current sources. That set was later changed (Section
13). The figures are from sign-off's drc check on the cells that ``make views`` drew at that
set and at the two other parameter files that the row names.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The kit's DRC failed M2.b and V2.b in yt_bias only. The router kept the space between
       shapes of different nets alone, but M2.b and V2.b judge merged metal whatever its net:
       D2 left the lower row at 223.505 µm and the upper row at 223.855 µm, so that its two
       stubs stood 150 nm apart with a Via2 on each, and three VBP stubs ended 175 nm under
       the VBP track. At a tail of 0.80 by 10.70 µm two stubs of R2 stood 360 nm apart in the
       same way.
     - high
     - Fixed in the router: stubs of one net less than 0.42 µm apart are joined on Metal2 over
       the height that both cover and share one Via2, and a track on which shapes of one net
       neither touch nor keep the space, with no other shape of the net filling the gap, is
       refused like a clash. A net that no track takes still stops the generator, now naming
       the two shapes of its own net. The drc check passed at that set, at a tail of 0.80 by
       10.70 µm and at the sizes before the resize with one finger in each level, and it
       passes at the final sizes in the sign-off run of the step.
     - tests/route.test, the notch, covered, joins-limit, via-places-limit, route-near-stubs,
       route-own-track and route-own-none cases; sign-off's drc check.

13. Findings of the mismatch sizing
===================================

The failing cases below came up while the devices of yt_buf_x1 and yt_maj3_x1 were sized for
the swing under mismatch. The sign-off figures are those of ``signoff run signoff/yt.toml``
and ``signoff sim`` on the project netlists in this step, and the study figures those of the
sizing study (the yt sizing study, Sections 1, 3 and 5). Scratch scripts outside the project, which
searched the sizes with a bias free of mismatch, led to the candidates of the study; the one
figure of the table that comes from them says so.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - On this kit a short sg13_lv_nmos has a far higher threshold than a long one: at 10 nA,
       tt and a V_DS of 0.2 V its V_GS is 229 mV at 0.15 by 0.25 µm and 152 mV at 0.60 by
       1.00 µm, in a scratch ngspice sweep of this step. A larger
       single level device of yt_maj3_x1 is therefore stronger, lifts the common source of its
       stack at tt_100p and loses the maj3 swing there, so the level devices could not gain
       matching area as one device.
     - high
     - Each level device is drawn as three short fingers in series. Three fingers keep the
       strength of one finger three times narrower and carry nine times its area.
     - The sizing study's candidates with one and with three fingers (the yt sizing study,
       Section 3); lvs of yt_maj3_x1 and tests/generator.test for the drawing.
   * - 2
     - The pass mark 4 n_n U_T took n_n from the pair of yt_buf_x1 alone, but any output may
       drive a maj3 level, whose short device had a larger slope factor: at the earlier sizes
       1.32 against 1.24 at tt_10n, which put the mark 8 mV low for a maj3 input.
     - high
     - The swing bench takes the greatest slope factor of the buffer pair and one finger of
       each maj3 level, each a lone device at ISS / 10. At the new sizes the four lie within
       0.05 of each other.
     - tests/bias.test, swing-slope-greatest, swing-slope-current, swing-slope-missing and
       swing-garbled-slope; tests/benches.test, sizes-swing.
   * - 3
     - The tail of yt_maj3_x1 keeps about 63 mV of V_DS at ss_10n, under the 4 U_T that the
       mismatch sizing issue asks. Its three levels, whose gates all stand at VDD on the path
       that conducts, act as one long device; one weak enough for the maj3 swing and its rings
       at tt_100p leaves the tail less than 4 U_T at ss_10n, and one strong enough for the tail
       loses the swing at tt_100p.
     - high
     - None found in the template and topology. The tail of yt_buf_x1 keeps its 4 U_T.
     - The sizing study's tail figures and its verdict (the yt sizing study, Sections 1 and 4.3);
       ``unbuilt:review5:finding_3``.
   * - 4
     - The tail is, with yt_bias's own devices, the largest part of the spread at tt_10n (the
       yt sizing study, Section 5), but a larger tail puts more gate capacitance on VBN and
       breaks the start-up: with the other new sizes, a tail of 0.80 by 12.00 µm gave
       -10.7 mV under mismatch at tt_10n and missed bias_startup at ss_10n by 39.4 mV, and one
       of 1.10 by 18.00 µm gave -6.0 mV, missed bias_startup at tt_10n and ss_10n, and left the
       bias bench without an operating point at ss_100p. The VBN loop's phase margin at tt_10n
       fell from 53.5 to 35.0 degrees.
     - high
     - The tail stays 0.60 by 8.00 µm, which keeps every bias row that passed, and
       swing_margin_mismatch stays on signoff/pending at -21.4 mV. A start-up that does not
       slow with the tails' capacitance would let the tail grow.
     - ``yt:spec:swing_margin_mismatch``, ``unbuilt:review3:finding_2``.
   * - 5
     - A longer load at the largest width that the template holds, 1.40 by 7.00 µm, put VBP at
       ss_10n at 0.063 V, under the range of the bias amplifier, and the bias bench stopped on
       its sweep there. The load's area therefore cannot grow at a lower W/L.
     - medium
     - The load keeps W/L 0.5 at 1.40 by 2.80 µm. Two loads in parallel in one island would
       double its area at the same W/L; the generator does not draw that yet.
     - ``unbuilt:review5:finding_5``.
   * - 6
     - Under mismatch many self-fed rings lose their state. In the swing bench's samples of the
       earlier sizes, 67 rings settled under 0 mV and 41 flipped into the other state, most of
       them maj3 rings with the complement on B, and a lone maj3 ring that starts under about
       55 mV settles at zero swing. swing_chain_margin judges the nominal rings only.
     - high
     - None in this step. The row swing_margin_mismatch judges each gate's own margin under
       mismatch, and it is open.
     - ``unbuilt:review5:finding_6``.
   * - 7
     - The operating point of the swing bench fails in some mismatch samples at 100 pA: at the
       new sizes 2 of 30 samples at tt_100p and 2 of 30 at ss_100p, where ``signoff sim``
       reports the row unmeasured. Sign-off judges the samples at tt_10n only, where all 30
       solve.
     - medium
     - None in this step.
     - ``unbuilt:review5:finding_7``.
   * - 8
     - The lone-ring operating point of tests/swing_sim.test, with .nodeset at the ring's state,
       lands on the zero-swing solution at the new sizes, while both transients agree with the
       bench. The review found that solution to be a stable state of that ring (Section 14,
       finding 2).
     - high, through Section 14, finding 2
     - Kept as a listed miss of tests/misses.txt, which tests/all.tcl prints without failing.
     - tests/swing_sim.test, ring-operating-point.

14. Findings of the review of the mismatch sizing
=================================================

The resized cells went to one reviewer who had no part in the work, briefed with the mismatch
sizing issue, the plan and the lead's account of what was done and why. The reviewer ran
``signoff sim`` of the delay bench at the four corners on the cells before and after the step,
of the swing bench with 30 samples at tt_100p, ss_10n and ss_100p, and ngspice decks of its
own: a copy of the swing bench without the rings, decomposed by device group at tt_10n,
tt_100p and ss_10n; the midpoint gain of the maj3 ring patterns; rings started at 10 mV; a
critical charge search on a maj3 ring at tt_10n; the delay from each maj3 input; and the input
gate current. It did not run ``make sizing``, a whole ``signoff run``, the unit tests, the
generator at other sizes, a buffer pair drawn as fingers or a transient of the coupling into
VBN. The table below carries its eleven findings with what this step did about each.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The self-fed rings lose their state under mismatch: at tt_100p the maj3 ring with the
       complement on B lost it in 6 of the 28 samples that solved (flipped to −131.8 and
       −135.7 mV or collapsed to −26.6 to 4.3 mV), and at ss_10n in 6 of 30. No row judges
       the rings over the samples.
     - high
     - None in this step. The loss stands on signoff/pending.
     - ``unbuilt:review5:finding_6``.
   * - 2
     - The maj3 ring with the complement on B has a stable state at zero swing at every
       corner, since its midpoint gain is 0.51, 0.40, 0.34 and 0.55 at tt_10n, tt_100p, ss_10n
       and ss_100p; one started at 10 mV decays, where the buffer ring and the pattern on A
       recover. The cells before the step behave the same. The bench starts every ring at its
       full levels and cannot see it, and the listed miss of tests/swing_sim.test is this
       state, not a solver fault.
     - high
     - None in this step. A check of the midpoint gain, or a ring started from about 10 mV,
       and a regrading of the levels are still to be made. The reason of the listed miss now
       names this state.
     - ``unbuilt:review6:finding_2``; tests/misses.txt.
   * - 3
     - The margin under mismatch was given at tt_10n only, and the swing bench found no
       operating point in 2 of 30 samples at tt_100p and at ss_100p, a failure that the
       reviewer traced to the rings' holds, since a copy without rings solved every sample.
       Sign-off's samples at the other corners give −17.2 mV at tt_100p (28 samples),
       −23.6 mV at ss_10n and −18.8 mV at ss_100p (28 samples).
     - high
     - The yt sizing study, Section 1, gives the figures of every corner, and the
       pending row of swing_margin_mismatch names them. The rings are not yet solved in an
       analysis of their own.
     - ``yt:spec:swing_margin_mismatch``, ``unbuilt:review5:finding_7``.
   * - 4
     - yt_bias's own mismatch, not the tail, is the largest part of the spread at 10 nA: in
       the reviewer's decomposition the sigma of the least margin was 6.26 mV from yt_bias,
       5.38 mV from the tails, 3.93 mV from the loads, 2.92 mV from the buffer pair and
       0.04 mV from the maj3 levels at tt_10n. The tail is held small for a start-up row that
       passes at the committed tail only because the replica reaches VREF while the tails are
       still 87.3 % low.
     - medium
     - The pending row of swing_margin_mismatch names yt_bias's part as the largest. The
       start-up and the replica's matching belong to the bias issue.
     - ``yt:spec:swing_margin_mismatch``, ``unbuilt:review3:finding_2``.
   * - 5
     - The buffer is the least cell in 18 of the 30 samples at tt_10n, and its pair could be
       drawn as three 0.60 by 0.38 µm fingers in series, which need the V_GS of today's pair
       at ss_10n, 12.9 mV more at tt_100p, and have 8.2 times its area.
     - medium
     - Not tried in this step; the generator draws fingers in series in the maj3 levels only.
     - ``unbuilt:review6:finding_5``.
   * - 6
     - The delay and area cost is large: yt_buf_x1 is 24 to 34 % slower and yt_maj3_x1 47 to
       57 % slower over the corners, yt_maj3_x1 is 93 % wider, and the delay bench does not
       take the maj3's slowest input case, A with B at 0 and C at 1 (311 to 502 ns at tt_10n).
     - medium
     - The cost is given in the yt sizing study, Section 1. The characteriser of the
       Liberty issue takes every arc of yt_maj3_x1.
     - The yt sizing study, Section 1; ``unbuilt:view:characteriser``.
   * - 7
     - The sizing study did not describe the drawn cells: study/cells.sp drew each level as
       one finger, doc/sizing.md gave the old sizes, and the decomposition of the issue's
       first step was missing.
     - medium
     - Fixed: study/cells.sp draws the candidate's fingers in series, the study's mark takes
       the greatest slope factor, and doc/sizing.md gives the new sizes and the
       decomposition of the drawn cells. The scratch search stays outside the project and the
       document says so.
     - tests/sizing.test, candidates-series, cells-groups and reduce-greatest-slope; the
       yt sizing study.
   * - 8
     - The tail V_DS condition is missed by yt_maj3_x1 (63.3 mV at ss_10n against 102.8 mV).
       A size change moves V_GS by nearly the same amount at every corner, so that the tail's
       V_DS at ss_10n and the levels' V_DS at tt_100p add to a nearly fixed 85.6 mV in the
       maj3, and only a higher supply or shifted input levels would meet it.
     - medium
     - None in the template; the condition stands on signoff/pending.
     - ``unbuilt:review5:finding_3``; the yt sizing study, Section 4.3.
   * - 9
     - The mark takes one level finger, not the drawn device of three fingers, whose slope
       factor is up to 0.0048 higher at 10 nA, a mark up to 0.5 mV low, and no check makes a
       future cell add its input device to the slope devices.
     - low
     - None in this step.
     - ``unbuilt:review6:finding_9``.
   * - 10
     - The inner nodes of the fingers add collecting area but no lower critical charge at
       tt_10n (11.4 to 21.2 fC against 9.6 fC on the output). Each inner net is two contacted
       diffusions, where one shared diffusion between the gates would shorten the lower row
       and cut the inner capacitance.
     - low
     - None in this step.
     - The upset benches of the flip-flop issue (``unbuilt:bench:upset_dff``).
   * - 11
     - B_N couples 2.28 fF into VBN, 3.6 times as much as before, so that one edge on every
       maj3 of a row could step VBN by about 13 mV by the reviewer's hand estimate.
     - low
     - None in this step.
     - ``unbuilt:review6:finding_11``.

15. Findings of the fast corners
================================

The failing case below came up when the specification added the fast corners ff_10n and
ff_100p.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - ff_100p: tails leak 1.8 ISS at VBN = VSS, least swing 101.0 mV against 128.9 mV.
     - high
     - None: lower tail W/L, then weaker pairs, each lost ff_100p or ss_10n.
     - ``yt:spec:swing_margin``; row tail_leak.
