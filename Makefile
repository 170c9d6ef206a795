# ============================================================================
# Makefile  Build, views and tests of the yt STSCL library
# ============================================================================

MAGIC   ?= magic
RCFILE  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
RUN_GEN := $(MAGIC) -dnull -noconsole -rcfile $(RCFILE) gen/yt.tcl
SOURCES := $(wildcard gen/*.tcl gen/cells/*.tcl gen/views/*.tcl)
VIEWS   := mag lef verilog

.PHONY: all build views study test unit signoff clean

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

study:
	@mkdir -p build
	YT_CELLS=yt_maj3_study YT_OUT=build/study $(RUN_GEN) > build/study.log 2>&1 || { tail -5 build/study.log; exit 1; }
	@grep '^study:' build/study.log

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: unit signoff

unit:
	@mkdir -p build
	tclsh tests/all.tcl > build/unit.out 2>&1; status=$$?; cat build/unit.out; exit $$status

# OPEN, with every miss on signoff/pending, is accepted; FAIL and ERROR are not.
signoff: build
	signoff run signoff/yt.toml | tee build/signoff.out
	@tail -n 1 build/signoff.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

clean:
	rm -rf build
