# =============================================================================
# Makefile  Pirvel build and test targets
# =============================================================================

PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD     := build
LEAVES    := pv_inbuf pv_start_stage pv_stop_stage pv_header pv_guard pv_seen

.PHONY: all netlists test convert clean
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

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration is run whole, and the open list is printed either way.
test: all
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# Typical conversions of the whole macro, with interval, code and flags
convert: all
	signoff sim signoff/pirvel.toml transfer --corner typical --out $(BUILD)/convert
	@grep -E '^(interval|fitted|worst)' $(BUILD)/convert/spec/transfer/typical/command.log

clean:
	rm -rf $(BUILD)
