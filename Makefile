# =============================================================================
# Makefile
# Builds, benches and checks of the dowchop slicer
# =============================================================================

PYTHON  ?= python3
BUILD   ?= build
CONFIG  := signoff/dowchop.toml
CORNERS := tt,ss_cold,ss_hot,ff_hot
SEED    ?= 7
JOBS    ?= $(shell nproc)

export PDK_ROOT ?= /opt/pdk

include mk/python.mk
include mk/logic.mk

.PHONY: all build typ corners mc layout testmode model logic datasheet \
        signoff pending check stimulus

all: build

build: cosim synth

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
# its miss at ff_hot is expected here and the target goes on.
corners: build
	-signoff sim $(CONFIG) preamp phasegen noise --corner $(CORNERS) -j $(JOBS) \
	    --out $(BUILD)/corners
	cat $(BUILD)/corners/spec/table.md

testmode: build
	signoff sim $(CONFIG) testmode --corner tt --samples 1 --seed $(SEED) \
	    --out $(BUILD)/testmode

logic: logic-tb logic-reset

# The parts below are not built yet; signoff/pending lists each of them.
mc layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: build
	signoff run $(CONFIG)

check: python-deps build tables test logic pending signoff
