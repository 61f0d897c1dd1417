# =============================================================================
# layout.mk  Drawn line, its LVS netlist and the layout plot
# =============================================================================

.PHONY: layout
all: layout

layout: $(BUILD)/spice/pv_line_estimated.spice

# Schematic line with its estimated wire loads, spliced in before .ends
$(BUILD)/spice/pv_line_estimated.spice: spice/pv_line.spice spice/pv_line_wires.spice
	@mkdir -p $(@D)
	awk 'FNR == NR {loads = loads $$0 "\n"; next} /^\.ends pv_line/ {printf "%s\n", loads} {print}' \
	    spice/pv_line_wires.spice spice/pv_line.spice > $@
