# =============================================================================
# datasheet.mk  Datasheet table and plots from a CI run
# =============================================================================

VENV                  := $(BUILD)/venv
DATASHEET_VALUES      ?= $(BUILD)/signoff/pirvel/spec/values.csv
DATASHEET_LINE_VALUES ?= $(BUILD)/signoff/pv_line/spec/values.csv
DATASHEET_RECORD      ?= $(BUILD)/model/record.csv
DATASHEET_RUN         ?=

.PHONY: datasheet

# CI does not build the datasheet, so matplotlib is installed here only. The
# venv sees the system packages, so numpy is the one the tests use.
$(VENV)/bin/python:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install --quiet matplotlib

# An empty DATASHEET_RECORD leaves the model's curves out, and the datasheet
# then says that the run had no record.
datasheet: $(VENV)/bin/python
	@test -n "$(DATASHEET_RUN)" || { echo 'datasheet: give DATASHEET_RUN="CI run of commit ..."'; exit 1; }
	$(VENV)/bin/python doc/plots.py --values $(DATASHEET_VALUES) \
	    --line-values $(DATASHEET_LINE_VALUES) \
	    $(if $(DATASHEET_RECORD),--record $(DATASHEET_RECORD)) \
	    --run "$(DATASHEET_RUN)"
