# =============================================================================
# mk/model_logic.mk
# Sequencer testbench on the slicer model, in Verilator
# =============================================================================

BUILD ?= build

MODEL_LOGIC_DIR     := $(BUILD)/logic_model
MODEL_LOGIC_LOG     := $(MODEL_LOGIC_DIR)/run.log
MODEL_LOGIC_SOURCES := rtl/dowchop_seq.sv rtl/dowchop_model.sv tb/dowchop_model_tb.sv

.PHONY: logic-model logic-model-run

# -----------------------------------------------------------------------------
# Build and run
# -----------------------------------------------------------------------------

# The bench is rebuilt on every run, because a copied project may hold a build
# that looks newer than its patched sources. The model checks its DEC delay
# above zero when it loads, so no zero-delay scheduling is needed.
#
# This target fails only when the run breaks: a failed build, a simulator exit
# other than 0, no single failures line, or a FAIL line under failures = 0. A
# bench with failed checks still exits 0, so that the logic_bench row judges
# its figure, because signoff takes a failing command for a run without a value.
logic-model-run:
	rm -rf $(MODEL_LOGIC_DIR)
	mkdir -p $(MODEL_LOGIC_DIR)
	verilator --binary --timing --no-sched-zero-delay -j 2 \
	    --top-module dowchop_model_tb -Mdir $(MODEL_LOGIC_DIR)/obj -o dowchop_model_tb \
	    $(MODEL_LOGIC_SOURCES) > $(MODEL_LOGIC_DIR)/verilator.log 2>&1 \
	    || { cat $(MODEL_LOGIC_DIR)/verilator.log; exit 1; }
	@$(MODEL_LOGIC_DIR)/obj/dowchop_model_tb > $(MODEL_LOGIC_LOG) 2>&1; status=$$?; \
	cat $(MODEL_LOGIC_LOG); \
	test $$status -eq 0 || { echo "logic-model: simulator exit $$status"; exit 1; }; \
	test "$$(grep -c '^failures = [0-9][0-9]*$$' $(MODEL_LOGIC_LOG))" -eq 1 \
	    || { echo "logic-model: no single figure line"; exit 1; }; \
	! { grep -q '^FAIL' $(MODEL_LOGIC_LOG) && grep -q '^failures = 0$$' $(MODEL_LOGIC_LOG); } \
	    || { echo "logic-model: FAIL line under a zero figure"; exit 1; }

# -----------------------------------------------------------------------------
# Pass or fail
# -----------------------------------------------------------------------------

# as run_figure: one figure line with the value 0 and no FAIL line
logic-model: logic-model-run
	@! grep -q '^FAIL' $(MODEL_LOGIC_LOG) && grep -q '^failures = 0$$' $(MODEL_LOGIC_LOG) \
	    || { echo "logic-model: failed checks"; exit 1; }
