# yt cell template

## 1. Outline

Every yt cell is a block of CLASS BLOCK, 7.56 µm tall and a whole number of 0.48 µm routing
pitches wide. The height is two rows of the kit's CoreSite (3.78 µm each). VSS runs on Metal1
along both horizontal edges and VDD along the middle, so a yt cell spans one rising and one
flipped kit row, and its rails meet the kit's rails where the two kinds of cell are mixed in a
block. A yt cell therefore stands only where the kit row at its lower edge is a rising row
(VSS at the bottom). Rows of yt cells stack without mirroring and share the VSS rail at each
row boundary.

The bias tracks VBN and VBP run on Metal2 across the full width on fixed 0.42 µm tracks and
continue by abutment. VBN lies in the lower half, under the tail gates. VBP lies in the upper
half, over the load islands. The Metal2 jumpers that carry the outputs from the nMOS network
in the lower half to the loads in the upper half run between the two tracks and cross neither.
Metal3 and up stay free for the assembler in every cell but yt_bias (Section 5).

A yt cell may be placed as drawn (R0) or mirrored about its vertical axis (MY), and its LEF
says SYMMETRY Y. It must not be mirrored about its horizontal axis, since that would put VBP on
the VBN track of its neighbour and short the two.

The nMOS network of a logic cell sits in the lower half inside a ptap1 guard ring whose bottom
side is the ptap1 strip under the lower VSS rail. Each load sits in its own NWell island just
above the VDD rail, with an ntap1 wired to its drain.

A ptap1 strip 0.30 µm tall lies centred under each VSS rail and runs to both side edges, with
one contact in the middle of each 0.48 µm pitch. The kit's cells draw their VSS ties the same
way, so the strips of neighbouring cells merge, and the strips of a row above or below, yt or
kit, coincide with them contact for contact.

## 2. Numbers

The table below gives every number of the template, as stated once in gen/template.tcl, with
the rule of the SG13G2 layout rules or the reason behind it.

| item | value | rule or reason |
|---|---|---|
| manufacturing grid | 0.005 µm | kit grid; every parameter must lie on it |
| device width and length step | 0.01 µm | the kit's device generator draws a device symmetric about its centre on the grid, so it rounds a width or length of an odd number of grid steps up by one step; the generator stops on such a size instead of drawing a device that LVS would refuse |
| height | 7.56 µm | two CoreSite rows of 3.78 µm |
| width | multiple of 0.48 µm | Metal2 pitch of the kit's technology LEF |
| horizontal track | 0.42 µm | Metal1 pitch of the kit's technology LEF |
| VSS rails | Metal1, 0.44 µm wide, centred on y = 0 and y = 7.56 µm | the kit's rail width; the kit's VSS lines of a rising and a flipped row |
| VDD rail | Metal1, 0.44 µm wide, centred on y = 3.78 µm | the kit's VDD line shared by those two rows |
| VBN track | Metal2, 0.20 µm wide, centred on track 2 (y = 0.84 µm) | M2.a; under the tail gate contact, below every drain jumper |
| VBP track | Metal2, 0.20 µm wide, centred on track 16 (y = 6.72 µm) | M2.a; above the load gates and every drain jumper |
| NWell to cell edge | 0.90 µm or more | half of NW.b1, so any yt neighbour's NWell in R0 or MY keeps 1.80 µm |
| load island spacing | 1.80 µm or more | NW.b1 between NWells of different nets |
| p+ Activ to side edge | 0.185 µm or more, unless it runs to the edge | half of pSD.b (0.31 µm) plus the 0.03 µm of pSD that Magic grows around p+ Activ, so that facing guard rings of abutted cells keep pSD.b |
| ptap1 strip under each VSS rail | 0.30 µm tall, centred on the rail, to both side edges, one contact at the middle of each pitch | Cnt.a 0.16 µm plus twice Cnt.c 0.07 µm; the kit's tie strips and contact positions |
| guard ring width | 0.30 µm or more (parameter guard_width) | as the strip; LU.b asks for a tie within 20 µm |
| guard ring side contacts | start 0.18 µm above the strip's contacts | Cnt.b |
| guard ring to VDD rail | 0.22 µm or more | M1.e, since the rail is wider than 0.30 µm |
| device outline to a neighbouring device or its ring | 0.30 µm | over Act.b (0.21 µm), and it keeps the ring's pSD clear of the device's N+ Activ (pSD.d) and gates (pSD.j) |
| series fingers of one device, outline to outline | 0.21 µm | Act.b; neighbouring nMOS fingers carry no pSD, and their facing columns are bridged on Metal1 (Section 3.1) |
| gate contact to diffusion contact, in y | 0.21 µm or more | the kit's own gap at short gates; it keeps M1.b between the diffusion contacts and a pin pad or a Via1 on the gate, whose Metal1 passes the contact by 0.025 µm (Section 5) |
| load drain via, outward from the drain contact | 0.30 µm | a via on the contact would sit closer than M1.b to the gate's path up to VBP |
| ntap1 in a load island | 0.30 by 0.45 µm | Act.d (0.122 µm² of Activ) at the 0.30 µm width |
| nMOS levels over the tail | 3 or fewer | yt_maj3_x1, the deepest stack (Section 3) |
| copy spacing | 5.0 µm or more | specification row copy_spacing_floor |
| kit NWell past its cell edge | 0.24 µm | the sg13g2 cells' NWell reaches 0.24 µm beyond their side edges |
| spacer beside a kit cell | one yt_fill, 1.44 µm wide | 0.90 + 1.44 − 0.24 µm keeps NW.b1 to the nearest load island, and the guard ring, whose p+ tie lies 0.185 µm from the edge, stays clear of the kit NWell's 0.24 µm overhang (NW.c, NW.f, pSD.b and pSD.c); yt_tap needs none, since its NWell is on VDD like the kit's |
| .mag timestamp | 1 | fixed, so that two runs give equal files |

## 3. Deepest stack

yt_maj3_x1, the majority gate with three nMOS levels over its tail, is drawn and wired on this
template at the generator's defaults. The tail, the A pair and the two B pairs stand in one row
inside the guard ring of the lower half, under two Metal1 bus tracks. The first track carries
the A drain to the B1 sources and the A_N drain to the B2 sources, which lie apart in x. The
second carries the tail node to the A_N source. The merged node and the facing drains and
sources of neighbouring devices are joined by short Metal1 bridges. The B gates meet on a
Metal1 run under the gate line and the B_N gates on a Metal2 run over it. The C pair stands in
a guard ring of its own in the upper half, between the load islands, where its drains meet the
loads, and the merged node rises to it on Metal2. Each level has a size of its own: the A pair
takes level1_w and level1_l, both B pairs level2_w and level2_l, and the C pair level3_w and
level3_l, and each level may be drawn as fingers in series (Section 3.1). Its tail takes a width of its own, maj3_tail_w, and its loads a length of their own,
maj3_load_l. `signoff run signoff/yt.toml` passes drc, lvs, pex, lef and original for it. The
generator printed the room below for the default drawing.

| figure | value |
|---|---|
| width of yt_maj3_x1 | 38.88 µm |
| room under the VDD rail, after M1.e | 0.28 µm |
| room under the upper ptap1 strip, after M1.e | 0.98 µm |
| room beside the left and right load islands, after NW.f | 12.925 and 4.075 µm |

The three-level stack therefore fits in 7.56 µm, and the height stays at two CoreSite rows.
The room in height bounds the width of the level devices. The A and B pairs share the lower
ring, where the largest width that fits is 0.72 µm for either level, and the room check names
the level or the tail whose device stands tallest. The C pair has the upper ring to itself,
where the largest width that fits is 1.41 µm. The tail is 8 µm long to have the area that its
matching needs, which costs width and not height. A longer load widens the
cell: the generator shifts the lower row and widens the cell until both islands clear the C
ring, and the height holds. The tests maj3-room and maj3-long-load in tests/generator.test
run both cases, and maj3-room measures the room again from the layout.

### 3.1 Fingers in series

Each device of a level of yt_maj3_x1 may be drawn as a number of fingers in series, set by
level1_series for the A pair, level2_series for both B pairs and level3_series for the C pair.
level1_w, level1_l and their like then give the W and L of one finger. Two fingers in series,
each twice as wide as one device, have four times its gate area. A short sg13_lv_nmos has a
much higher threshold than a long one on this kit, so they are meant to keep about the strength
of the one device, where a single longer or wider device would be stronger. No run of this step
measured that strength. The count must be a whole number of at least 1, written in decimal
digits, and the generator stops on any other value. At 1, the default, each device is a single
device, and the cells are drawn exactly as before.

The fingers of one device stand in a row 0.21 µm apart, outline to outline, which is Act.b
between their Activ. The facing columns of neighbouring fingers, the source of one and the
drain of the next, are bridged on Metal1, as the cell bridges the facing columns of
neighbouring devices. The gates are joined by a Metal1 strip at the height of the gate
contacts and as tall as they are, so the strip keeps the 0.21 µm gap between the gate contact
and the diffusion contacts that Section 5 describes, over M1.b. Metal1 was chosen over poly
since every gate contact already carries Metal1 on the one gate line, and the cell's pin
pads, Via1s and the B gate run land on Metal1 there. The series device counts as one device
to the cell: its drain is the outer column of one end finger and its source that of the
other, its gate is the strip, whose middle takes the pin pad or via, and a flipped series
device has its drain on the right, as a flipped single device has.

A finger is as tall as a single device of its W, so the room in height is that of Section 3,
and the room check names the level whose finger stands tallest. The room tests draw each level
again with two fingers in series at the largest width that fits and at the next 0.01 µm step.
Each finger more adds its width and 0.21 µm to the lower row or to the C ring, and the cell
widens so that both load islands keep NW.f from the C ring.

In the CDL, a device of N fingers is written as N M lines of one finger's W and L, under a
comment that it is drawn as N fingers in series, with its inner nets named. The CDL is written
by hand and stands at one finger for each level.

In the step that added series fingers, the generator drew yt_maj3_x1 at the sizes of the table
below, with the tail 1.14 by 9.71 µm (maj3_tail_w and tail_l) and the loads 1.40 by 4.72 µm
(load_w and maj3_load_l), and printed the room given. In the same runs, yt_buf_x1 (pair 0.15 by
2.00 µm, tail 1.10 by 9.71 µm, load 1.40 by 4.20 µm) was 18.24 µm wide and yt_bias 304.32 µm.

| level 1 | level 2 | level 3 | width of yt_maj3_x1 | room under the VDD rail | room under the upper ptap1 strip | room beside the left and right islands |
|---|---|---|---|---|---|---|
| 2 × 0.72/0.22 µm | 2 × 0.52/0.32 µm | 2 × 0.87/0.30 µm | 29.28 µm | 0.00 µm | 0.54 µm | 8.345 and 0.315 µm |
| 2 × 0.72/0.22 µm | 3 × 0.72/0.32 µm | 2 × 0.87/0.30 µm | 31.68 µm | 0.00 µm | 0.54 µm | 10.765 and 0.295 µm |

Both drawings fit. The room under the VDD rail is nil because maj3_tail_w of 1.14 µm and the
finger of level 1 at 0.72 µm both stand at the largest width that fits. With the views of
each drawing and a CDL written for it in place of the committed ones, `signoff run
signoff/yt.toml --only drc,lvs,pex,lef,original` passed all five checks on every cell, with
19 and 23 devices in yt_maj3_x1, and `make wells` passed. These views and CDL files are not
committed.

## 4. Cells drawn on the template

The cells below were drawn by `make` at the defaults of gen/params.tcl. The width and the
outline area are those of the LEF. Sign-off's area figure, from `signoff run signoff/yt.toml`,
is that of the drawn extent, which also counts the halves of the VSS rails outside the outline
and the pSD that Magic grows past the side edges.

| cell | width | outline area | sign-off area figure |
|---|---|---|---|
| yt_tap | 2.88 µm | 21.77 µm² | 23.52 µm² |
| yt_fill | 1.44 µm | 10.89 µm² | 12.00 µm² |
| yt_buf_x1 | 13.44 µm | 101.61 µm² | 108.00 µm² |
| yt_maj3_x1 | 38.88 µm | 293.93 µm² | 311.52 µm² |
| yt_bias | 282.72 µm | 2137.36 µm² | 2262.20 µm² |

yt_bias copies the generator's tail, pair and load sizes into its reference and replica, and
the room tests draw it too at each size they try.

The generator stops with a message naming the parameter when a drawing leaves its room. The room
tests in tests/generator.test draw every pair and level at 0.60 by 0.50 µm, both tails at 0.60
by 1.00 µm and the loads at 0.15 by 0.13 µm, and change one width at a time. There the largest
width that fits is 1.06 µm for the pair of yt_buf_x1, 0.72 µm for the first and the second
level, 1.41 µm for the third level, 1.48 µm for the tail of yt_buf_x1, 1.14 µm for the tail of
yt_maj3_x1 (maj3_tail_w) and 1.45 µm for the load. The tests run each of these and the next 0.01
µm step above it.

## 5. Special cases

Magic's device generator draws Metal2 vias over the terminals by default, and on small devices
these break M2.b and M2.d. The generator turns them off and draws its own Via1 where a
terminal meets a track or a jumper.

Magic's ntap type makes its GDS writer put nBuLay under the whole NWell that holds it. That
breaks NBL.a in a small well, and on reading the GDS back Magic takes any such island under
2.28 µm for a pnp. The generator draws each ntap1 with Magic's nsd type, its ordinary NWell
tie, which writes the same Activ, Cont and Metal1 without nBuLay. The kit's LVS deck reads
this as a plain connection from the contact to the well, not as an ntap1 device, which it
extracts only under a "well" text label. The CDL therefore lists no ntap1, and each load's
bulk is its drain.

A load island's drain is reached through a Via1 one 0.30 µm step outward from its contact,
since a via on the contact itself would sit closer than M1.b to the gate's path up to VBP.

For a device narrower than 0.30 µm with L of 0.30 µm or more, Magic's device generator leaves
as little as 0.14 µm between the gate contact and the diffusion contacts. Their Metal1 then
breaks M1.b at W = 0.16 µm, a pin pad on the gate breaks it up to W = 0.23 µm, and a
horizontal Via1 on the gate up to W = 0.28 µm.
The generator draws such a device again with the kit generator's gate_to_polycont raised until
the gap is 0.21 µm, the gap that the kit generator itself leaves at short gates. The device
grows by at most 0.07 µm in height, and its W and L stay as given.

A narrow device's diffusion contact is shorter than a Via1's Metal1. Each Via1 on a drain or
a source therefore sits on a Metal1 pad that covers the contact and the via and is tall enough
for M1.d (0.09 µm²). The via's centre lies at least 0.455 µm above the gate line, so that its
Metal2 keeps M2.b from a horizontal Via1 on the gate line, such as those of the B_N run of
yt_maj3_x1 or a router's on an input pin, and its cut keeps V1.b. Where a bridge joins
columns that overlap by less than M1.a, as between a narrow tail and the A pair of
yt_maj3_x1, the lower column rises to the bridge.

The kit's DRC deck checks NW.b1 only between NWells of different nets, and its connectivity
joins the wells through the devices' channels: through the load's own channel it takes every
load island for a VDD well, and the nMOS channels of a yt cell and the devices of any CMOS
neighbour join further nets to them. It therefore cannot see an island that lies too close to
another NWell, and it reported no NW.b1 for an island 0.66 µm from a kit NWell. The script klayout/wells.py measures by geometry alone that
every NWell keeps 0.90 µm from the outline and that any two NWells keep 1.80 µm apart, and
`make test` runs it on every committed cell. signoff/pending carries this as a 'tool:' row of
drc.

yt_bias keeps the rails, the bias tracks, the ptap1 strips and the 0.90 µm from every NWell
to the outline, and differs from the logic cells in three ways. Its nMOS stand in one ptap1
ring across the lower half, and its pMOS in VDD wells tied through ntap1 to the VDD rail, beside
two kinds of island: the replica loads in an island tied to their drain R2, as a load island
is, and the compensation device MCF in islands on the IREF node. Wells of one net that stand
closer than 1.80 µm are drawn as one well, so that klayout/wells.py still finds any two wells
1.80 µm apart. Its inner nets run on horizontal Metal3 tracks between 1.26 and 6.30 µm, reached
by vertical Metal2 stubs from Via1s on the contact columns and gate strips (gen/route.tcl), and
its LEF blocks Metal3 across the whole width from 0.76 to 6.60 µm, so that no router lays a
signal beside its high-impedance nets. A router crosses yt_bias on Metal2 between the bias
tracks and on Metal4 and up. The cell's own pins are IREF and VREF on Metal1 gate pads of the
tail regulator's input pair.

## 6. Departures from the plan

This template departs from the plan in the points below, which the template review of this
step examined (the yt design review table, Section 3).

1. VSS lies on both horizontal edges and VDD at mid-height, where the plan put VDD and VSS on
   the top and bottom edges (Section 4 of the plan).
2. The second test row shares the VSS rail with the first and is not mirrored, where the plan
   mirrors it about a shared VDD rail (Section 2 of the plan).
3. The four mirror combinations of the test rows are R0 and MY on either side (R0|R0, R0|MY,
   MY|R0, MY|MY). A cell mirrored about its horizontal axis is not allowed.
4. The NWell rule between abutted cells is proven by klayout/wells.py on each cell and, once
   they are built, on the test rows and yt_row_mixed, and not by their DRC alone (Section 10 of
   the plan).
5. Beside a kit cell a yt logic cell needs one yt_fill as a spacer, and it stands only at a
   rising kit row.
6. yt_maj3_x1 splits its network into a lower and an upper guard ring. Each group of its
   nMOS still lies inside a ptap1 ring.
7. yt_bias wires its inner nets on Metal3, where Section 1 keeps Metal3 and up free for the
   assembler. Its 73 device fingers, up to 20 µm long, fill both halves of the cell, and the
   two Metal2 bias tracks leave no horizontal Metal2 between the halves for the 18 nets that
   join devices apart (the generator prints the count in its room line).

## 7. Island junctions

Each load's NWell island is tied to the load's drain, so its junction to the substrate sits on
a gate output, and in yt_bias on R2 and IREF. The kit's Magic extraction gives an NWell no
capacitance to the substrate: its extract section leaves the well values to be found. The
netlist that every bench, the sizing study's drawn candidate and sign-off simulate is
therefore the project's own. `make netlists` extracts each cell with `signoff extract`, reads
every NWell of the cell's GDS with klayout/islands.py, and writes build/netlist/CELL.spice with
char/junctions.tcl. That file is Magic's netlist with one capacitor per NWell between its net
and VSS, and signoff/yt.toml names it with sign-off's `extracted` key.

### 7.1 Junction data

The kit's process specification gives no NWell to substrate junction; its MOS tables give
only the source and drain junctions (Sections 2.1 and 2.2). The kit's SPICE models hold two
NWell to p-substrate junctions, which are compared below.

| model | where | bottom | side wall | fixed term | grading and built-in voltage |
|---|---|---|---|---|---|
| ddnwpsub | the isolation box's NWell to substrate diode in the kit's diode models | 70.13 aF/µm² | 471.3 aF/µm | 389.8 aF/µm over 14.4 µm per device | bottom 0.387 and 0.336 V, side 0.284 and 0.637 V, fixed 0.303 and 0.51 V |
| dsub_2kv_mod | the NWell under the kit's ESD diodes | 99.77 aF/µm² | none | none | 0.5 and 0.455 V |

The project takes ddnwpsub at xds = 0, the distance term of an isolation box, which a plain
island does not have. It is the only model of the kit that separates the bottom from the side
wall, and a yt island of a few µm² has most of its junction in its side wall. The ESD model
fits one plain well of 224.96 µm² and 81.12 µm of perimeter with a bottom term alone, so it
cannot be scaled to a small island, but it bounds what the kit measured on a plain well. Over
the swing from 0.25 to 0.40 V it gives that well 17.2 fF, where ddnwpsub gives the same well
51.0 fF, three times as much. Read as all bottom or all side wall, the ESD fit puts an island
of yt_buf_x1 between 0.63 and 2.5 fF, where ddnwpsub gives 10.2 fF. By ln2·ΔC·V_SW/ISS, a hand
estimate that no run checked, the fanout-one delay at 10 nA would then grow by 7 to 26 ns
instead of the 106 ns that ddnwpsub gives.

The choice may therefore overstate the junction, in three ways. First, the fixed term, 5.6 fF
at zero bias on every device, fits the corners of the kit's isolation-box test structures, and
on a small island it is about half of the total. Second, the side wall of an isolation box's
NWell ring, which reaches down to its buried layer, may be deeper than that of a plain well.
Third, the bottom of an isolation box is its buried layer. The choice leaves out three
things. The kit's corner files do not scale ddnwpsub, so tt and ss take the same
junction, and only 25 °C is specified. The model's temperature terms move it by about 0.2 %
between its 27 °C and the corners' 25 °C. The junction's leakage is not in the netlist.
The kit's diode leaks 0.85 fA at 0.25 V on an island of 6 µm² and 10 µm in the operating
point that tests/junctions.test runs with gmin lowered to 10⁻¹⁸ S (ngspice-diode), under
10⁻⁵ of the 100 pA tail; the leakage-floor bench is to count it.

A larger junction makes every delay longer, which errs on the safe side for timing, and makes
every node's critical charge larger, which errs on the unsafe side for upsets. A figure of
critical charge is therefore to be stated beside its value at the low end of this range, with
the ESD fit's bound in place of ddnwpsub.

### 7.2 Capacitance at the operating voltage

Sign-off refuses a diode in the netlist that it takes through `extracted`: a kit instance of
ddnwpsub is "not defined" in its models, and a diode element with a model of the project's
own "is no kit device, resistor or capacitor". Each junction is therefore a capacitor. An
output swings from VDD − 150 mV to VDD, so its island takes the charge that the junction
takes over that step divided by the step. R2 and IREF, which yt_bias holds at VREF = VDD −
150 mV, take the capacitance at that voltage, and a well on VDD takes it at VDD. Each part of
the junction follows C₀/(1 + V/φ)^m with the kit's values above, and VDD is 0.40 V at every
corner of the specification. tests/junctions.test compares one island's capacitance with a
hand calculation and with the charge that the kit's own ddnwpsub takes in ngspice, which
agrees within 0.3 %.

### 7.3 Islands of the drawn cells

The table below gives every NWell of the drawn cells as klayout/islands.py read it from the
GDS that `signoff extract` writes, and the capacitor that char/junctions.tcl added for it, in
the `make netlists` run of the step that added the junctions.

| cell | island | net | area | perimeter | voltage | bottom | side wall | fixed term | total |
|---|---|---|---|---|---|---|---|---|---|
| yt_buf_x1 | 1 | Y_N | 8.26 µm² | 11.74 µm | 0.25 to 0.40 V | 0.45 fF | 4.92 fF | 4.84 fF | 10.21 fF |
| yt_buf_x1 | 2 | Y | 8.26 µm² | 11.74 µm | 0.25 to 0.40 V | 0.45 fF | 4.92 fF | 4.84 fF | 10.21 fF |
| yt_maj3_x1 | 1 | Y_N | 8.85 µm² | 12.24 µm | 0.25 to 0.40 V | 0.48 fF | 5.13 fF | 4.84 fF | 10.45 fF |
| yt_maj3_x1 | 2 | Y | 8.85 µm² | 12.24 µm | 0.25 to 0.40 V | 0.48 fF | 5.13 fF | 4.84 fF | 10.45 fF |
| yt_bias | 1 | VDD | 67.45 µm² | 75.88 µm | 0.40 V | 3.49 fF | 31.14 fF | 4.71 fF | 39.34 fF |
| yt_bias | 2 | IREF | 115.71 µm² | 113.40 µm | 0.25 V | 6.54 fF | 48.65 fF | 4.98 fF | 60.16 fF |
| yt_bias | 3 | R2 | 22.36 µm² | 30.84 µm | 0.25 V | 1.26 fF | 13.23 fF | 4.98 fF | 19.47 fF |
| yt_bias | 4 | VDD | 194.81 µm² | 175.80 µm | 0.40 V | 10.08 fF | 72.14 fF | 4.71 fF | 86.93 fF |
| yt_bias | 5 | IREF | 115.71 µm² | 113.40 µm | 0.25 V | 6.54 fF | 48.65 fF | 4.98 fF | 60.16 fF |
| yt_bias | 6 | VDD | 57.31 µm² | 52.20 µm | 0.40 V | 2.97 fF | 21.42 fF | 4.71 fF | 29.10 fF |
| yt_tap | 1 | VDD | 0.84 µm² | 3.72 µm | 0.40 V | 0.04 fF | 1.53 fF | 4.71 fF | 6.28 fF |

yt_fill has no NWell. Each output of yt_buf_x1 thus gains 10.2 fF, and each output of
yt_maj3_x1 10.4 fF; the IREF node gains 120.3 fF, R2 19.5 fF and VDD of yt_bias 155.4 fF.
The fanout-one delay of yt_buf_x1 at tt_10n grew from 86 ns to 215 ns in the delay bench,
and tests/junctions.test compares the growth with ln2·ΔC·V_SW/ISS.

The mismatch sizing step changed the loads to 1.40 by 2.80 µm in yt_buf_x1 and 1.40 by 3.11 µm
in yt_maj3_x1 and the replica's to those of yt_buf_x1. In the `make netlists` run of that step
each output of yt_buf_x1 carries 11.41 fF, each output of yt_maj3_x1 11.71 fF and R2 23.23 fF,
and the other islands of the table are unchanged.

### 7.4 Junction at each load size

The island grows with the load it holds. The table below gives the island of yt_buf_x1 at
each load size of the sizing study's candidates, drawn by the generator, read from its GDS by
klayout/islands.py, and its junction for an output that swings from 0.25 to 0.40 V, from the
run `make junction-table` of the step that added the junctions. Both islands of the cell gave
equal figures at every size.

| load W | load L | island width | island height | area | perimeter | bottom | side wall | fixed term | total |
|---|---|---|---|---|---|---|---|---|---|
| 0.15 µm | 0.13 µm | 1.72 µm | 1.64 µm | 2.82 µm² | 6.72 µm | 0.15 fF | 2.82 fF | 4.84 fF | 7.81 fF |
| 0.15 µm | 0.15 µm | 1.74 µm | 1.64 µm | 2.85 µm² | 6.76 µm | 0.15 fF | 2.84 fF | 4.84 fF | 7.83 fF |
| 0.50 µm | 1.00 µm | 2.53 µm | 1.84 µm | 4.66 µm² | 8.74 µm | 0.25 fF | 3.67 fF | 4.84 fF | 8.75 fF |
| 0.50 µm | 1.15 µm | 2.68 µm | 1.84 µm | 4.93 µm² | 9.04 µm | 0.27 fF | 3.79 fF | 4.84 fF | 8.89 fF |
| 1.00 µm | 2.00 µm | 3.53 µm | 2.34 µm | 8.26 µm² | 11.74 µm | 0.45 fF | 4.92 fF | 4.84 fF | 10.21 fF |
| 1.00 µm | 2.30 µm | 3.83 µm | 2.34 µm | 8.96 µm² | 12.34 µm | 0.48 fF | 5.18 fF | 4.84 fF | 10.50 fF |
| 1.00 µm | 4.00 µm | 5.53 µm | 2.34 µm | 12.94 µm² | 15.74 µm | 0.70 fF | 6.60 fF | 4.84 fF | 12.14 fF |
| 1.00 µm | 4.60 µm | 6.13 µm | 2.34 µm | 14.34 µm² | 16.94 µm | 0.78 fF | 7.10 fF | 4.84 fF | 12.72 fF |

The fixed term is 47 to 62 % of the total, so the junction moves little with the load's
area: a minimum load still carries 7.8 fF, and a load of 4.6 µm² carries 12.7 fF. A load
sized for matching costs delay mostly through its side wall, at about 0.42 fF per µm of
island perimeter over the swing.

### 7.5 Effect on the figures

The tables below compare the figures on Magic's netlists alone with those on the project
netlists. Both come from this step's sources: the sign-off runs `signoff run
signoff/yt.toml -D netlist= --only spec` and `signoff run signoff/yt.toml`, and the delay
bench by `signoff sim signoff/yt.toml delay --corner CORNER`, with and without
`-D netlist=`. The first table gives the fanout-one delays, from input A of yt_maj3_x1 with B
at 1 and C at 0.

| corner | yt_buf_x1 rise | yt_buf_x1 fall | yt_maj3_x1 rise | yt_maj3_x1 fall |
|---|---|---|---|---|
| tt_10n | 86.1 to 215.3 ns | 85.5 to 214.5 ns | 138.3 to 285.4 ns | 151.0 to 307.2 ns |
| tt_100p | 8.65 to 21.10 µs | 8.55 to 21.01 µs | 13.20 to 26.40 µs | 13.78 to 27.72 µs |
| ss_10n | 87.1 to 219.4 ns | 86.4 to 220.3 ns | 141.0 to 287.5 ns | 163.0 to 328.0 ns |
| ss_100p | 8.70 to 21.54 µs | 8.62 to 21.42 µs | 13.73 to 28.09 µs | 14.59 to 29.54 µs |

The next table gives the figures of the bias bench that the junctions move. The swing rows,
the replica and tail errors, VBP and its headroom are DC figures and moved by at most
0.0012 mV or 0.0001 % at any corner, and the worst gain and slope factors over the corners
are equal in both runs.

| corner | VBN loop margin | VBP loop margin | start-up replica error | start-up tail error |
|---|---|---|---|---|
| tt_10n | 59.6° to 54.7° | 65.0° to 65.2° | 4.21 to 0.003 mV | 53.7 to 1.9 % |
| tt_100p | 92.8° to 90.7° | 77.2° to 77.1° | 1.38 to 1.26 mV | 4.1 to 2.9 % |
| ss_10n | 65.7° to 61.7° | 65.0° to 65.4° | 89.38 to 1.71 mV | 93.2 to 92.3 % |
| ss_100p | 76.0° to 73.3° | 70.4° to 70.7° | 0.35 to 0.32 mV | 2.0 to 2.6 % |

Sign-off's pex figure CELL.wiring_fF now counts the junctions with Magic's wiring: 31.08 fF
for yt_buf_x1, of which 20.41 fF are its two junctions, 40.72 fF for yt_maj3_x1 and 746.4 fF
for yt_bias. The start-up rows are explained in the yt replica bias, Section 7.
