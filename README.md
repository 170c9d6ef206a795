# yt, an STSCL cell library for IHP SG13G2

yt is a library of subthreshold source-coupled logic (STSCL) cells for the IHP SG13G2 process,
drawn by a Tcl generator that runs in Magic 8.3 with the kit's tech file. Every signal is a
differential pair, each gate steers a tail current of 10 nA or 100 pA at VDD = 0.40 V and at
25 °C, the only temperature run, and a replica bias sets the load gates so that the output
swing stays at 150 mV. The library is made for sensor nodes that hold digital state near detector
electronics, where single-event upsets matter.

The cells hold their swing on typical, slow and fast transistors at 10 nA and on typical and
slow transistors at 100 pA. At 100 pA on fast transistors they fail: the tails carry about
twice the tail current and the swing falls short of its pass mark, and no one set of device
sizes serves that corner and 10 nA on slow transistors at 0.40 V (the yt replica bias,
Section 7).

The generator draws every cell from Magic's device generators (sg13_lv_nmos, sg13_lv_pmos)
and writes its layout (.mag), a LEF abstract of CLASS BLOCK and a Verilog functional model.
The CDL of each cell is written by hand. char/liberty.tcl writes one Liberty file per corner
with the corner's conditions and each logic cell's area, pins and functions. The timing tables
from the project's own ngspice runs and a one-page datasheet per cell are to follow.

## 1. Use

`make` builds every cell and view at the defaults of gen/params.tcl and copies the views into
mag/, lef/ and verilog/. `make test` runs the tests: the project netlists, the tcltest units in tests/, a fresh
build into build/, the NWell spacing check klayout/wells.py on every committed cell, and
`signoff run signoff/yt.toml`. A test case that fails and stays in as a listed miss is named
with its reason in tests/misses.txt. tests/all.tcl prints it and does not count its failure,
and fails the run when a listed case passes again.

The generator runs as

    magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gen/yt.tcl

with YT_PARAMS naming a parameter file, YT_OUT the output folder and YT_CELLS the cells.

`make netlists` writes the netlists that every bench and sign-off simulate into
build/netlist/. The kit's Magic extraction, which `signoff extract` runs, gives an NWell no
capacitance to the substrate, and each load's NWell island sits on a gate output, so Magic's
netlist leaves out what is among the largest capacitances on the node. The target therefore
extracts each cell with `signoff extract`, reads the NWell islands of its GDS with
klayout/islands.py, and writes the project netlist with char/junctions.tcl: Magic's netlist
with one capacitor per island between its net and VSS, from the kit's NWell to substrate diode
ddnwpsub at the node's operating voltage. signoff/yt.toml names these files with sign-off's
`extracted` key, so that sign-off matches them against the schematics and simulates them. The
yt cell template, Section 7, gives the junction data, its source and what it may overstate.

`make lib` writes the Liberty files of the logic cells from the built LEF and Verilog views
and the corners of the specification into build/lib/ and copies them into lib/. Sign-off
compares the committed files with the built ones.

`make sizing` runs the sizing study of study/sizing.tcl, which measures the candidate device
sizes of study/candidates.txt and the drawn cells at the four corners in ngspice and writes
build/sizing/table.md. Each schematic candidate carries the junctions of its own drawn NWell
islands. The yt sizing study reports its last run and its time. The study is not part of
`make test`, which runs the study's unit tests.
`make decomposition` splits the study's swing under mismatch into its device groups for the
candidates `drawn` and `before`, each cell under a yt_bias with its own mismatch, and writes
build/sizing/decomposition.md; it is not part of `make test` either.
`make junction-table` writes the island and its junction at each load size of the study into
build/junctions/table.md.

## 2. Sign-off

The project needs the machine's `signoff` command. It judges the committed views: DRC and LVS
in the kit's decks, the project netlists with their island junctions, which it matches against
the schematics and simulates, the LEF, the Liberty and the specification rows of
signoff/yt.limits.toml, which is locked. Only a last line of SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has failed items that all stand on signoff/pending, each with its
reason, and `make test` accepts it. FAIL and ERROR fail `make test`. No release is cut while
signoff/pending holds a row.

## 3. Repository

| folder | contents |
|---|---|
| gen/ | the generator: yt.tcl, template.tcl, params.tcl, check.tcl, draw.tcl, route.tcl (the Metal3 track router of yt_bias), cells/, views/ |
| cdl/ | hand-written CDL, one file per cell |
| klayout/ | wells.py, the NWell spacing check that the kit's DRC deck cannot make for load islands, and islands.py, the record of each cell's NWell islands and their nets |
| mag/, lef/, verilog/ | generated views, committed with a header that names the generator |
| char/ | liberty.tcl, the Liberty writer of the characteriser, and junctions.tcl, the writer of the project netlists |
| lib/ | generated Liberty, one file per corner, with a header that names its writer |
| signoff/ | yt.toml, the locked yt.limits.toml, and pending |
| benches/ | SPICE benches of the specification rows (nslope, gain, bias and swing), the tail leakage bench tailleak of the project's stretch row tail_leak, which prints the current of each tail with its gate on VSS over ISS (the yt replica bias, Section 5.2), the fanout-one delay bench of yt_buf_x1 and yt_maj3_x1 (run by `signoff sim`, since no row gates it), and the Tcl scripts that turn the bias and swing runs into figures; the bias script also runs the VBP and VBN loops, each broken inside a copy of yt_bias |
| study/ | the sizing study, its schematic cells and its candidates |
| doc/ | the template datasheet, the sizing study, the replica bias, the cell list and the project's design review table |
| tests/ | tcltest units, their inputs in tests/cases/, and the planted fault patches of the [[fault]] entries in tests/faults/ |
| .ci/run | the CI entry, which calls `make test` |

## 4. Tools

The tests and the build use Magic, Netgen, KLayout, ngspice, Icarus Verilog and the IHP SG13G2
kit under PDK_ROOT as the machine provides them, and tclsh, make, rsync and patch from Debian's
packages, which .ci/run installs.
