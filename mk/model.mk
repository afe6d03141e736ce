# =============================================================================
# mk/model.mk
# Model bench, model distribution and symbol error rate
# =============================================================================

MODEL_CORNER := ss_hot
MODEL_COMMIT ?= $(shell git rev-parse --short HEAD)$(if $(shell git status --porcelain --untracked-files=no),-modified)

.PHONY: model model-mc model-records

# block parameters and both residuals of five samples at one corner
model: build
	signoff sim $(CONFIG) model --corner $(MODEL_CORNER) --samples 5 --seed $(SEED) \
	    -j 5 --out $(BUILD)/model
	$(PYTHON) -m dowchop.model_mc table $(BUILD)/model/spec/model

# The model bench on 40 samples at both ss corners gives the block parameters
# whose covariance the 1000 model samples are drawn from, and the error rate
# uses the noise estimate of the last sign-off record.
model-mc: build
	signoff sim $(CONFIG) model --corner ss_cold,ss_hot --samples 40 -j $(JOBS) \
	    --out $(BUILD)/model_mc
	$(MAKE) --no-print-directory model-records

model-records:
	$(PYTHON) -m dowchop.model_mc records $(BUILD)/model_mc/spec/model \
	    --commit $(MODEL_COMMIT) --command "make model-mc" --out doc/records
