# yt cell template

## 1. Outline

Every yt cell is a block of CLASS BLOCK, 7.56 µm tall and a whole number of 0.48 µm routing
pitches wide. The height is two rows of the kit's CoreSite (3.78 µm each). VSS runs on Metal1
along both horizontal edges and VDD along the middle, so a yt cell spans one rising and one
flipped kit row and its rails meet the kit's rails where the two kinds of cell are mixed in a
block. Rows of yt cells stack without mirroring, sharing the VSS rail at each row boundary.

The bias tracks VBN and VBP run on Metal2 across the full width on fixed 0.42 µm tracks and
continue by abutment. VBN lies in the lower half, under the tail gates. VBP lies in the upper
half, over the load islands. The Metal2 jumpers that carry the outputs from the nMOS network
in the lower half to the loads in the upper half run between the two tracks and cross neither.
Metal3 and up stay free for the assembler.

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
| height | 7.56 µm | two CoreSite rows of 3.78 µm |
| width | multiple of 0.48 µm | Metal2 pitch of the kit's technology LEF |
| horizontal track | 0.42 µm | Metal1 pitch of the kit's technology LEF |
| VSS rails | Metal1, 0.44 µm wide, centred on y = 0 and y = 7.56 µm | the kit's rail width; the kit's VSS lines of a rising and a flipped row |
| VDD rail | Metal1, 0.44 µm wide, centred on y = 3.78 µm | the kit's VDD line shared by those two rows |
| VBN track | Metal2, 0.20 µm wide, centred on track 2 (y = 0.84 µm) | M2.a; under the tail gate contact, below every drain jumper |
| VBP track | Metal2, 0.20 µm wide, centred on track 16 (y = 6.72 µm) | M2.a; above the load gates and every drain jumper |
| NWell to cell edge | 0.90 µm or more | half of NW.b1, so any neighbour's NWell in any orientation keeps 1.80 µm |
| load island spacing | 1.80 µm or more | NW.b1 between NWells of different nets |
| Activ to side edge | 0.105 µm or more | half of Act.b (0.21 µm), for abutment in any orientation |
| ptap1 strip under each VSS rail | 0.30 µm tall, centred on the rail, to both side edges, one contact at the middle of each pitch | Cnt.a 0.16 µm plus twice Cnt.c 0.07 µm; the kit's tie strips and contact positions |
| guard ring width | 0.30 µm or more (parameter guard_width) | as the strip; LU.b asks for a tie within 20 µm |
| guard ring side contacts | start 0.18 µm above the strip's contacts | Cnt.b |
| ntap1 in a load island | 0.30 by 0.45 µm | Act.d (0.122 µm² of Activ) at the 0.30 µm width |
| guard ring to VDD rail | 0.22 µm or more | M1.e, since the rail is wider than 0.30 µm |
| nMOS levels over the tail | 3 or fewer | yt_maj3_x1, the deepest stack (Section 3) |
| copy spacing | 5.0 µm or more | specification row copy_spacing_floor |
| kit NWell past its cell edge | 0.24 µm | the sg13g2 cells' NWell reaches 0.24 µm beyond their side edges |
| spacer beside a kit cell | one yt_fill, 1.44 µm wide | 0.90 + 1.44 − 0.24 µm keeps NW.b1 to the nearest load island; yt_tap needs none, since its NWell is on VDD like the kit's |
| .mag timestamp | 1 | fixed, so that two runs give equal files |

## 3. Deepest stack

The drawing yt_maj3_study, written by `make study`, places the nine nMOS of a merged maj3 on the
template at the generator's defaults. The tail, the A pair and the two B pairs, each pair
device 0.6 µm wide, stand in one row in the lower half under two Metal1 bus tracks for the A
drains and the merged node. The C pair stands in a guard ring of its own in the upper half
between the two load islands, where its drains meet the loads. The study is a floorplan of room
and is not wired. The run of `make study` printed the figures below.

| figure | value |
|---|---|
| width of the study | 11.04 µm |
| room under the VDD rail, after M1.e | 0.12 µm |
| room under the upper ptap1 strip, after M1.e | 0.57 µm |
| room beside the right load island, after NW.d | 1.72 µm |

The three-level stack therefore fits in 7.56 µm, and the height stays at two CoreSite rows.
yt_maj3_x1 is to be drawn to this floorplan. The test study-room in tests/generator.test runs
the study and measures the room under the VDD rail again from its layout.

## 4. Cells drawn on the template

The cells below were drawn by `make` at the defaults of gen/params.tcl. The width and the
outline area are those of the LEF. Sign-off's area figure, from `signoff run signoff/yt.toml`,
is that of the drawn extent, which also counts the halves of the VSS rails outside the outline
and the pSD that Magic grows past the side edges.

| cell | width | outline area | sign-off area figure |
|---|---|---|---|
| yt_tap | 2.88 µm | 21.77 µm² | 23.52 µm² |
| yt_fill | 1.44 µm | 10.89 µm² | 12.00 µm² |
| yt_buf_x1 | 7.20 µm | 54.43 µm² | 58.08 µm² |

The generator stops with a message naming the parameter when a drawing leaves its room. At the
other defaults the largest pair width that fits is 1.06 µm, the largest tail width 1.48 µm and
the largest load width 1.45 µm. The tests in tests/generator.test run each of these and the
next grid step above it.

## 5. Special cases

Magic's device generator draws Metal2 vias over the terminals by default, and on small devices
these break M2.b and M2.d. The generator turns them off and draws its own Via1 where a
terminal meets a track or a jumper.

Magic's ntap type makes its GDS writer put nBuLay under the whole NWell that holds it. That
breaks NBL.a in a small well, and on reading the GDS back Magic takes any such island under
2.28 µm for a pnp. The generator draws each ntap1 with Magic's nsd type, which writes the same
Activ, Cont and Metal1 without nBuLay.

A load island's drain is reached through a Via1 one 0.30 µm step outward from its contact,
since a via on the contact itself would sit closer than M1.b to the gate's path up to VBP.
