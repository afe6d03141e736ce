# =============================================================================
# mk/datasheet.mk
# Run records and the datasheet made from them
# =============================================================================

RECORDS := doc/records
COLLECT := $(PYTHON) -m dowchop.records

# Each record names the commit its runs were made on, which make cannot
# know: give it on the command line, e.g.
#   make records MC_COMMIT=d6e785f CORNERS_COMMIT=d6e785f TESTMODE_COMMIT=c970e51 \
#       SIGNOFF_COMMIT=195f1f9 SIGNOFF_RUN=/tmp/ci/dowchop/build/signoff
SIGNOFF_RUN     ?= $(BUILD)/signoff
SIGNOFF_COMMAND ?= make check
TESTMODE_RUN    := $(BUILD)/testmode/spec/testmode/tt_sample_$(SEED)0001

need_commit = $(if $($(1)),,$(error $(1) is not set: give the commit that $(2) ran on))

.PHONY: datasheet records records-mc records-corners records-testmode records-signoff

# The model records (model_blocks, model_distribution, ser) are written by
# make model-mc. A missing record leaves a sentence in place of its tables
# and fails the target.
datasheet:
	$(PYTHON) -m dowchop.datasheet --records $(RECORDS) --tables doc/datasheet --plots doc/plots

records: records-mc records-corners records-testmode records-signoff

records-mc:
	$(call need_commit,MC_COMMIT,make mc)
	$(COLLECT) mc $(BUILD)/mc/testmode/spec/testmode --commit $(MC_COMMIT) \
	    --command "make mc" --out $(RECORDS)/mc.csv
	$(COLLECT) strongarm $(BUILD)/mc/strongarm/spec/latch_memory --commit $(MC_COMMIT) \
	    --command "make mc" --out $(RECORDS)/strongarm.csv

records-corners:
	$(call need_commit,CORNERS_COMMIT,make corners)
	$(COLLECT) corners $(BUILD)/corners --commit $(CORNERS_COMMIT) \
	    --command "make corners" --out $(RECORDS)/corners.csv

records-testmode:
	$(call need_commit,TESTMODE_COMMIT,make testmode)
	$(COLLECT) testmode $(TESTMODE_RUN) --commit $(TESTMODE_COMMIT) \
	    --command "make testmode SEED=$(SEED)" --out $(RECORDS)/testmode.csv

records-signoff:
	$(call need_commit,SIGNOFF_COMMIT,the sign-off run in $(SIGNOFF_RUN))
	$(COLLECT) signoff $(SIGNOFF_RUN) --commit $(SIGNOFF_COMMIT) \
	    --command "$(SIGNOFF_COMMAND)" --out $(RECORDS)/signoff.csv
	$(COLLECT) signoff_runs $(SIGNOFF_RUN) --commit $(SIGNOFF_COMMIT) \
	    --command "$(SIGNOFF_COMMAND)" --out $(RECORDS)/signoff_runs.csv
