# =============================================================================
# sweeps.mk  Longer runs outside CI, recorded in the design notes
# =============================================================================

CROSSING_CORNERS := slow_cold fast_low_hot slow_bcs fast_wcs
CROSSING_BENCHES := pair buffers powerdown line

.PHONY: crossings
# Each bench runs once at each crossing, without mismatch, and every figure
# and row verdict is kept, failures too.
crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    echo "---- $$bench at $$corner"; \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner --samples 0 \
	        --out $(BUILD)/crossings/$$bench.$$corner > $(BUILD)/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	    grep -E "^($$bench |row )" $(BUILD)/crossings/$$bench.$$corner.log || status=1; \
	done; done; exit $$status
