# Datasheet records and plots

RECORDS := doc/records
SIGNOFF_OUT ?= build/signoff
SIGNOFF_RUN ?=
SIGNOFF_VIEW ?= core extracted from its drawing, LO buffer, bias, trim DAC and comparator schematic

.PHONY: records record-quad record-signoff datasheet-plots

# Transcribe the crossing table of its document
records: setup
	$(PYTHON) scripts/record_tables.py

# Record the table of the last quad sweep
# QUAD_RUN names the sweep and its date in the record, so it must be given.
record-quad: setup
	@test -n "$(QUAD_RUN)" || { echo 'record-quad: give QUAD_RUN="make sweep-quad of YYYY-MM-DD"' >&2; exit 1; }
	$(PYTHON) scripts/record_tables.py --quad-table $(SWEEP_BUILD)/quad_table.txt --quad-run "$(QUAD_RUN)"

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
