# ============================================================================
# Makefile  Build, views and tests of the yt STSCL library
# ============================================================================

MAGIC   ?= magic
RCFILE  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RUN_GEN := $(MAGIC) -dnull -noconsole -rcfile $(RCFILE) gen/yt.tcl
SOURCES := $(wildcard gen/*.tcl gen/cells/*.tcl gen/views/*.tcl)
VIEWS   := mag lef verilog
CELLS   := $(basename $(notdir $(wildcard mag/*.mag)))
PYTHON  ?= $(or $(PYTHON_EXE),python3)

# Template limits of the NWell check, as stated in gen/template.tcl
NWELL_EDGE   := $(shell sed -n 's/^ *variable nwell_edge *\([0-9.]*\).*/\1/p' gen/template.tcl)
ISLAND_SPACE := $(shell sed -n 's/^ *variable island_space *\([0-9.]*\).*/\1/p' gen/template.tcl)

.PHONY: all build views lib netlists junction-table test unit wells signoff sizing decomposition clean

# ----------------------------------------------------------------------------
# Cells and views at the defaults
# ----------------------------------------------------------------------------

all: views

build: build/.stamp

build/.stamp: $(SOURCES)
	@mkdir -p build
	YT_OUT=build $(RUN_GEN) > build/generator.log 2>&1 || { tail -5 build/generator.log; exit 1; }
	@grep '^yt:' build/generator.log
	@touch $@

views: build
	for kind in $(VIEWS); do cp build/$$kind/* $$kind/; done

# ----------------------------------------------------------------------------
# Liberty of the logic cells, one file per corner of the specification
# ----------------------------------------------------------------------------

LIMITS    := signoff/yt.limits.toml
LIB_CELLS := yt_buf_x1 yt_maj3_x1

lib: build/lib/.stamp
	@mkdir -p lib
	cp build/lib/*.lib lib/

build/lib/.stamp: build/.stamp char/liberty.tcl benches/post.tcl $(LIMITS)
	tclsh char/liberty.tcl $(LIMITS) build build/lib $(LIB_CELLS)
	@touch $@

# ----------------------------------------------------------------------------
# Project netlists: Magic's extraction plus the NWell island junctions
# ----------------------------------------------------------------------------

# The kit's extraction gives an NWell no capacitance to the substrate, so
# each island's junction is added from the kit's diode ddnwpsub at the
# specification's VDD and the 150 mV swing that yt_bias holds.
DIODES  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
VDD_V   := $(shell sed -n 's/^vdd *= *\([0-9.]*\).*/\1/p' $(LIMITS) | sort -u)
SWING_V := 0.15

netlists: build/netlist/.stamp

build/netlist/.stamp: $(wildcard mag/*.mag cdl/*.cdl) klayout/islands.py char/junctions.tcl benches/post.tcl $(LIMITS)
	@mkdir -p build/islands build/netlist
	signoff extract signoff/yt.toml -D netlist= $(CELLS)
	for cell in $(CELLS); do \
	    $(PYTHON) klayout/islands.py build/extracted/$$cell.gds > build/islands/$$cell.txt \
	        || { cat build/islands/$$cell.txt; exit 1; }; \
	    tclsh char/junctions.tcl $(DIODES) "$(VDD_V)" $(SWING_V) build/islands/$$cell.txt \
	        build/extracted/$$cell.spice build/netlist/$$cell.spice || exit 1; \
	done
	@touch $@

# The island and its junction at each load size of the sizing study's
# candidates, for the yt cell template, Section 7; not part of make test
junction-table:
	tclsh study/junctions.tcl build/junctions

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit wells signoff

# The delay test of tests/junctions.test simulates the project netlists.
unit: netlists
	@mkdir -p build
	tclsh tests/all.tcl > build/unit.out 2>&1; status=$$?; cat build/unit.out; exit $$status

# NWell spacing of every committed cell, which the kit's DRC cannot judge
# for load islands (signoff/pending, the tool: row of drc NW.b1).
wells: build
	@mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(RCFILE) gen/gds.tcl > build/gds.log 2>&1 || { tail -5 build/gds.log; exit 1; }
	$(PYTHON) klayout/wells.py $(NWELL_EDGE) $(ISLAND_SPACE) \
	    $(foreach cell,$(CELLS),build/gds/$(cell).gds:lef/$(cell).lef)

# OPEN, with every miss on signoff/pending, is accepted; FAIL and ERROR are not.
signoff: build build/lib/.stamp netlists
	signoff run signoff/yt.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ----------------------------------------------------------------------------
# Sizing study of pair, tail and load, not part of make test
# ----------------------------------------------------------------------------

STUDY      := study/sizing.tcl study/cells.sp study/candidates.txt
ISLANDS    := char/junctions.tcl klayout/islands.py benches/post.tcl
CANDIDATES := $(shell sed -n 's/^\([a-z][a-z0-9_]*\) .*/\1/p' study/candidates.txt) drawn
SCHEMATIC  := $(filter-out drawn,$(CANDIDATES))
CORNERS    := tt_10n tt_100p ss_10n ss_100p
FIGURES    := $(foreach name,$(CANDIDATES),$(foreach corner,$(CORNERS),build/sizing/$(name)/$(corner)/figures.txt))
AREAS      := $(foreach name,$(CANDIDATES),build/sizing/$(name)/area.txt)

sizing: build/sizing/table.md

build/sizing/table.md: $(FIGURES) $(AREAS)
	tclsh study/sizing.tcl table > $@

build/sizing/%/figures.txt: $(STUDY)
	tclsh study/sizing.tcl measure $(subst /, ,$*)

# The area step also writes the junction record of a schematic candidate
build/sizing/%/area.txt: $(STUDY) $(SOURCES) $(ISLANDS) $(DIODES)
	tclsh study/sizing.tcl area $*

# The drawn candidate runs on the project netlists that sign-off simulates
$(filter build/sizing/drawn/%,$(FIGURES)): build/netlist/.stamp

# A schematic candidate runs with the junctions of its own drawn islands
$(foreach name,$(SCHEMATIC),$(eval \
    $(filter build/sizing/$(name)/%,$(FIGURES)): build/sizing/$(name)/area.txt))

# ----------------------------------------------------------------------------
# Decomposition of the swing under mismatch by device group, not part of
# make test; DECOMPOSED names the candidates
# ----------------------------------------------------------------------------

DECOMPOSED ?= drawn before
PARTS      := $(foreach name,$(DECOMPOSED),$(foreach corner,$(CORNERS),build/sizing/$(name)/decomposition_$(corner)/parts.txt))

decomposition: build/sizing/decomposition.md

build/sizing/decomposition.md: $(PARTS)
	tclsh study/sizing.tcl decomposition $(DECOMPOSED) > $@

# Each corner takes the pass mark and the bias of its measure, and a
# schematic candidate the yt_bias of its area step
define decomposition_rule
build/sizing/$(1)/decomposition_$(2)/parts.txt: build/sizing/$(1)/$(2)/figures.txt $(STUDY)
	tclsh study/sizing.tcl decompose $(1) $(2)
endef
$(foreach name,$(DECOMPOSED),$(foreach corner,$(CORNERS),\
    $(eval $(call decomposition_rule,$(name),$(corner)))))

clean:
	rm -rf build
