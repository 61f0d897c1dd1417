# =============================================================================
# rtl.mk  Control logic build for ngspice co-simulation
# =============================================================================

RTL_SOURCES := rtl/pirvel_ctrl.sv rtl/pirvel_cosim.sv

.PHONY: rtl
all: rtl

rtl: $(BUILD)/rtl/pirvel_cosim.vvp

# The vvp file is loaded by the ivlng shim of d_cosim, so its top is the wrapper.
$(BUILD)/rtl/pirvel_cosim.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s pirvel_cosim -o $@ $(RTL_SOURCES)
