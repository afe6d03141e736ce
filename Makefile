# =============================================================================
# Makefile
# Builds, benches and checks of the dowchop slicer
# =============================================================================

PYTHON  ?= python3
BUILD   ?= build
CONFIG  := signoff/dowchop.toml
CORE    := signoff/dowchop_core.toml
SLICER  := signoff/dowchop_slicer.toml
CORNERS := tt,ss_cold,ss_hot,ff_hot
SEED    ?= 7
JOBS    ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk

include mk/python.mk
include mk/logic.mk
include mk/flow.mk
include mk/model.mk
include mk/model_logic.mk
include mk/datasheet.mk

.PHONY: all build gds typ corners mc layout testmode model logic logic-benches datasheet \
        signoff pending check stimulus

all: build

build: cosim synth gds

# -----------------------------------------------------------------------------
# Drawn core and slicer
# -----------------------------------------------------------------------------

gds:
	BUILD=$(BUILD) $(PYTHON) layout/dowchop_core.py
	BUILD=$(BUILD) $(PYTHON) layout/dowchop_slicer.py

# The extracted netlist of the slicer is the one that the benches simulate.
layout: build
	signoff run $(CORE)
	signoff run $(SLICER)
	signoff extract $(SLICER) dowchop_slicer
	$(PYTHON) -m dowchop.pairs $(BUILD)/extracted/dowchop_slicer.spice xlane_xcore_ xlane_
	$(PYTHON) -m dowchop.layout_plot $(BUILD)/layout/dowchop_slicer.gds doc/plots/layout.png dowchop_slicer
	signoff run $(CONFIG) --only spec

# -----------------------------------------------------------------------------
# Stimulus files, generated and committed
# -----------------------------------------------------------------------------

stimulus:
	$(PYTHON) -m dowchop.stimulus

# -----------------------------------------------------------------------------
# Whole slicer at the typical corner
# -----------------------------------------------------------------------------

typ: build
	signoff sim $(CONFIG) decode --corner tt -j $(JOBS) --out $(BUILD)/typ/decode
	signoff sim $(CONFIG) strong_weak --corner tt -j $(JOBS) --at shift=0,1,2,3,4,5,6,7 \
	    --out $(BUILD)/typ/strong_weak

# -----------------------------------------------------------------------------
# Block runs that no row needs, recorded in the datasheet
# -----------------------------------------------------------------------------

# The gain row is locked to ss_cold; --corner judges it at every corner, so
# its miss at ff is expected here and the target goes on.
BLOCKS    := preamp phasegen noise latch_memory
CROSSINGS := benches/crossings.toml

corners: build
	-signoff sim $(CONFIG) $(BLOCKS) --corner tt,ss_cold,ff_hot \
	    --at vdd=1.62,1.98 --at temp=-40,85 -j $(JOBS) --out $(BUILD)/corners/range
	-signoff sim $(CROSSINGS) $(BLOCKS) decode --corner ss_cold_low_rc,ff_hot_low_vdd \
	    -j $(JOBS) --out $(BUILD)/corners/crossings
	-signoff sim $(CONFIG) preamp noise decode --corner ss_cold,ff_hot --at vcm=1.0,1.2 \
	    -j $(JOBS) --out $(BUILD)/corners/common_mode
	cat $(BUILD)/corners/range/spec/table.md $(BUILD)/corners/crossings/spec/table.md \
	    $(BUILD)/corners/common_mode/spec/table.md

# The test-mode bench gives each sample's residual by chopped bisection and
# the raw offset of each phase; the latch-memory bench gives the StrongARM's
# own offset.
mc: build
	signoff sim $(CONFIG) testmode --corner ss_cold,ss_hot --samples 40 -j $(JOBS) \
	    --out $(BUILD)/mc/testmode
	signoff sim $(CONFIG) latch_memory --corner ss_hot --samples 40 -j $(JOBS) \
	    --out $(BUILD)/mc/strongarm
	$(PYTHON) -m dowchop.distribution $(BUILD)/mc/testmode/spec/testmode

testmode: build
	signoff sim $(CONFIG) testmode --corner tt --samples 2 --seed $(SEED) -j 2 \
	    --out $(BUILD)/testmode

logic: logic-benches flow

# the sign-off run routes the sequencer itself, so make check leaves out the flow
logic-benches: logic-tb logic-model logic-reset

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: build
	signoff run $(CORE)
	signoff run $(SLICER)
	signoff run $(CONFIG)

check: python-deps build tables test logic-benches datasheet pending signoff
