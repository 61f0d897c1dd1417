# =============================================================================
# logic.mk  Control bench around the model, outside sign-off
# =============================================================================

.PHONY: logic

logic:
	SIGNOFF_DIR=$(abspath $(BUILD)/logic) python3 benches/logic.py
