# Datasheet records and plots

RECORDS := doc/records
SIGNOFF_OUT ?= build/signoff
SIGNOFF_RUN ?=
SIGNOFF_VIEW ?= every block extracted from its drawing; the analog top's configuration extracts the assembled top whole

.PHONY: record-signoff datasheet-plots datasheet-table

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

# The datasheet's results table from the records of every configuration
datasheet-table: setup
	$(PYTHON) scripts/datasheet_table.py $(RECORDS)/signoff_orpine_mixer.csv \
	  $(RECORDS)/signoff_mixer_analog.csv $(RECORDS)/signoff_core.csv $(RECORDS)/signoff_lo_buffer.csv \
	  $(RECORDS)/signoff_bias.csv $(RECORDS)/signoff_trim_dac.csv $(RECORDS)/signoff_comparator.csv \
	  --out doc/datasheet_results.rst
