# Datasheet records and plots

RECORDS := doc/records
SIGNOFF_OUT ?= build/signoff
SIGNOFF_RUN ?=
SIGNOFF_VIEW ?= core extracted from its drawing, LO buffer, bias, trim DAC and comparator schematic

.PHONY: record-signoff datasheet-plots

# Record the figures of a finished signoff run, one record a configuration
# SIGNOFF_RUN names the run in every record and plot, so it must be given.
record-signoff: setup
	@test -n "$(SIGNOFF_RUN)" || { echo 'record-signoff: give SIGNOFF_RUN="the CI run of ..."' >&2; exit 1; }
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  $(PYTHON) scripts/record_figures.py $(SIGNOFF_OUT)/$$name/spec/values.csv --config $$config \
	    --run "$(SIGNOFF_RUN)" --view "$(SIGNOFF_VIEW)" || exit 1; \
	done

# Draw the datasheet's plots from the records alone
datasheet-plots: setup
	$(PYTHON) scripts/datasheet_plots.py
