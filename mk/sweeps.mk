# =============================================================================
# sweeps.mk  Longer runs outside CI, recorded in the design notes
# =============================================================================

CROSSING_CORNERS := slow_cold fast_low_hot slow_bcs fast_wcs
CROSSING_BENCHES := pair buffers powerdown line offset jitter
RELEASE_CORNERS  := typical slow_hot slow_cold fast_cold fast_hot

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

.PHONY: release-phase
# One corner at a time, because each run holds two ngspice processes. Every
# figure is printed, and a failed event or run fails the target at the end.
release-phase: all
	@mkdir -p $(BUILD)/release
	@status=0; for corner in $(RELEASE_CORNERS); do \
	    echo "---- release at $$corner"; \
	    signoff sim sweeps/release.toml release --corner $$corner --samples 0 \
	        --out $(BUILD)/release/$$corner > $(BUILD)/release/$$corner.log 2>&1 || status=1; \
	    grep -E "^release $$corner:" $(BUILD)/release/$$corner.log || status=1; \
	    grep -q "release_phase_failures=0$$" $(BUILD)/release/$$corner.log || status=1; \
	done; exit $$status
