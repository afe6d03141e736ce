# =============================================================================
# Makefile
# Builds, benches and checks of the dowchop slicer
# =============================================================================

PYTHON  ?= python3
BUILD   ?= build
CONFIG  := signoff/dowchop.toml
CORNERS := tt,ss_cold,ss_hot,ff_hot
SEED    ?= 7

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
	signoff sim $(CONFIG) decode --corner tt --out $(BUILD)/typ/decode
	signoff sim $(CONFIG) strong_weak --corner tt --at shift=0,1,2,3,4,5,6,7 \
	    --out $(BUILD)/typ/strong_weak

# -----------------------------------------------------------------------------
# Block runs that no row needs, recorded in the datasheet
# -----------------------------------------------------------------------------

corners: build
	signoff sim $(CONFIG) preamp phasegen noise --corner $(CORNERS) --out $(BUILD)/corners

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

check: python-deps build test logic pending signoff
