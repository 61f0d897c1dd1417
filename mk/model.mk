# =============================================================================
# model.mk  Long code-density record of the real-number model
# =============================================================================

MODEL_PARAMS    ?=
MODEL_INTERVALS ?= 1000000

.PHONY: model-record
# MODEL_PARAMS names a parameter file that the model bench left in its run
# folder, for example build/signoff/pirvel/spec/model/typical/model_typical.params.
model-record:
	@test -n "$(MODEL_PARAMS)" || { echo "model-record: set MODEL_PARAMS=FILE"; exit 1; }
	@mkdir -p $(BUILD)/model
	python3 benches/model.py record --params $(MODEL_PARAMS) --intervals $(MODEL_INTERVALS) \
	    --out $(BUILD)/model/record.csv
