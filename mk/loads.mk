# =============================================================================
# loads.mk  Drawn line's wire loads in the leaf benches
# =============================================================================

LOAD_BENCHES := benches/jitter.sp

.PHONY: loads
# Rewrites the generated block of each bench, which is committed with it. The
# extraction runs every time, because signoff extract keeps no dependencies.
loads: layout netlists
	signoff extract signoff/pv_line.toml pv_line --out $(BUILD)/extract
	python3 layout/node_loads.py --netlist $(BUILD)/extracted/pv_line.spice \
	    --leaves $(BUILD)/xschem $(LOAD_BENCHES)
