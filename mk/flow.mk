# =============================================================================
# mk/flow.mk
# Sequencer through the stock OpenROAD flow on sky130hd
# =============================================================================

SEQ_FLOW_DIR := $(BUILD)/flow

.PHONY: flow

flow:
	sh flow/run.sh $(SEQ_FLOW_DIR)
