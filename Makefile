# =============================================================================
# Makefile  Pirvel build and test targets
# =============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD     := build
LEAVES    := pv_inbuf pv_start_stage pv_stop_stage pv_header

.PHONY: all netlists clean
all: netlists

# -----------------------------------------------------------------------------
# Leaf netlists from xschem
# -----------------------------------------------------------------------------
netlists: $(LEAVES:%=$(BUILD)/xschem/%.spice)

# A fresh HOME has no .xschem folder, and xschem then exits 1 without a netlist.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

include $(wildcard mk/*.mk)

clean:
	rm -rf $(BUILD)
