# =============================================================================
# mk/model_logic.mk
# Sequencer testbench on the slicer model, in Verilator
# =============================================================================

BUILD ?= build

MODEL_LOGIC_DIR     := $(BUILD)/logic_model
MODEL_LOGIC_SOURCES := rtl/dowchop_seq.sv rtl/dowchop_model.sv tb/dowchop_model_tb.sv

.PHONY: logic-model

# The bench is rebuilt on every run, because a copied project may hold a build
# that looks newer than its patched sources. The model's DEC delay is checked
# above zero when its parameters load, so no zero-delay scheduling is needed.
# The run passes only as in run_figure: a clean exit, one failures line with
# the value 0 and no FAIL line.
logic-model:
	rm -rf $(MODEL_LOGIC_DIR)
	mkdir -p $(MODEL_LOGIC_DIR)
	verilator --binary --timing --no-sched-zero-delay -j 2 \
	    --top-module dowchop_model_tb -Mdir $(MODEL_LOGIC_DIR)/obj -o dowchop_model_tb \
	    $(MODEL_LOGIC_SOURCES) > $(MODEL_LOGIC_DIR)/verilator.log 2>&1 \
	    || { cat $(MODEL_LOGIC_DIR)/verilator.log; exit 1; }
	$(MODEL_LOGIC_DIR)/obj/dowchop_model_tb > $(MODEL_LOGIC_DIR)/run.log 2>&1; status=$$?; \
	cat $(MODEL_LOGIC_DIR)/run.log; \
	test $$status -eq 0 || { echo "failures: simulator exit $$status"; exit 1; }; \
	test "$$(grep -c '^failures = ' $(MODEL_LOGIC_DIR)/run.log)" -eq 1 \
	    || { echo "failures: no single figure line"; exit 1; }; \
	! grep -q '^FAIL' $(MODEL_LOGIC_DIR)/run.log && grep -q '^failures = 0$$' $(MODEL_LOGIC_DIR)/run.log
