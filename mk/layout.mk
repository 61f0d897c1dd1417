# =============================================================================
# layout.mk  Drawn line, its LVS netlist and the layout plot
# =============================================================================

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LINE_LVS := $(BUILD)/xschem/pv_start_stage.spice $(BUILD)/xschem/pv_stop_stage.spice spice/pv_line.spice

.PHONY: layout plot
all: layout

layout: $(BUILD)/layout/pv_line.gds $(BUILD)/layout/pv_line.spice

# Magic leaves an old GDS in place when the script stops, and reports Tcl
# errors only in its log, so the target is removed first and the log searched.
$(BUILD)/layout/pv_line.gds: layout/pv_line.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pv_line.tcl > $(BUILD)/layout/magic.log 2>&1 < /dev/null
	@if grep -q -i -E "^error|error parsing|error while|invalid command" $(BUILD)/layout/magic.log; then \
	    grep -i -E "error|invalid" $(BUILD)/layout/magic.log; exit 1; fi
	@test -s $@
	klayout -zz -r layout/extblock.py -rd gds=$@

# Schematic of the drawn line for LVS: leaves and devices, no wire loads
$(BUILD)/layout/pv_line.spice: $(LINE_LVS)
	@mkdir -p $(@D)
	cat $(LINE_LVS) > $@

# -----------------------------------------------------------------------------
# Layout plot (not part of the test run)
# -----------------------------------------------------------------------------
plot: doc/pv_line_layout.png

doc/pv_line_layout.png: layout/plot_layout.py $(BUILD)/layout/pv_line.gds
	klayout -zz -r layout/plot_layout.py -rd gds=$(BUILD)/layout/pv_line.gds -rd png=$@

# -----------------------------------------------------------------------------
# Stage pairs cut from the extracted line, for the pair bench
# -----------------------------------------------------------------------------
.PHONY: pair-slice
all: pair-slice
pair-slice: $(BUILD)/layout/pv_pair_slice.spice

$(BUILD)/layout/pv_pair_slice.spice: $(BUILD)/layout/pv_line.gds $(BUILD)/layout/pv_line.spice layout/pair_slice.py layout/node_loads.py
	signoff extract signoff/pv_line.toml pv_line --out $(BUILD)/extract
	python3 layout/pair_slice.py --netlist $(BUILD)/extracted/pv_line.spice $@
