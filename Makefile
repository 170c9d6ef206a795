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

.PHONY: all build views lib test unit wells signoff sizing clean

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
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit wells signoff

unit:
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
signoff: build build/lib/.stamp
	signoff run signoff/yt.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# ----------------------------------------------------------------------------
# Sizing study of pair, tail and load, not part of make test
# ----------------------------------------------------------------------------

STUDY      := study/sizing.tcl study/cells.sp study/candidates.txt
CANDIDATES := $(shell sed -n 's/^\([a-z][a-z0-9_]*\) .*/\1/p' study/candidates.txt) drawn
CORNERS    := tt_10n tt_100p ss_10n ss_100p
FIGURES    := $(foreach name,$(CANDIDATES),$(foreach corner,$(CORNERS),build/sizing/$(name)/$(corner)/figures.txt))
AREAS      := $(foreach name,$(CANDIDATES),build/sizing/$(name)/area.txt)

sizing: build/sizing/table.md

build/sizing/table.md: $(FIGURES) $(AREAS)
	tclsh study/sizing.tcl table > $@

build/sizing/%/figures.txt: $(STUDY)
	tclsh study/sizing.tcl measure $(subst /, ,$*)

build/sizing/%/area.txt: $(STUDY) $(SOURCES)
	tclsh study/sizing.tcl area $*

# The drawn candidate runs on the netlists that sign-off extracts
$(filter build/sizing/drawn/%,$(FIGURES)): build/extracted/yt_maj3_x1.spice

build/extracted/yt_maj3_x1.spice: $(wildcard mag/*.mag cdl/*.cdl)
	signoff extract signoff/yt.toml yt_buf_x1 yt_maj3_x1

clean:
	rm -rf build
