# =============================================================================
# flow.mk  Stock OpenROAD flow of the control
# =============================================================================

.PHONY: flow

# Work folder, route DRC and pictures stay in build/flow.
flow:
	python3 benches/flow.py
