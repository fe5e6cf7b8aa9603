# Quad sweep on the schematic at tt

QUAD_COUNTS_ALL := 4 5 6 7 8 9
QUAD_COUNTS ?= $(QUAD_COUNTS_ALL)
SWEEP_JOBS ?= 3
SWEEP_BUILD ?= build/sweep
SWEEP_INPUTS := circuit/quad.spice circuit/gm.spice circuit/core.spice circuit/lo_buffer.spice \
	circuit/bias.spice benches/conversion.sp benches/conversion_stimulus.spice benches/two_tone.sp \
	benches/noise.sp sweep/quad_point.py sweep/quad.toml

# Replace the committed record only with the full sweep
SWEEP_RECORD ?= $(if $(call same,$(QUAD_COUNTS),$(QUAD_COUNTS_ALL)),doc/records/quad_sweep.csv,$(SWEEP_BUILD)/quad_sweep.csv)

.PHONY: sweep-quad

# Run SWEEP_JOBS points at a time, one ngspice thread each
sweep-quad: setup
	mkdir -p $(SWEEP_BUILD)
	$(MAKE) -j$(SWEEP_JOBS) $(QUAD_COUNTS:%=$(SWEEP_BUILD)/quad_%.log)
	$(PYTHON) sweep/quad_table.py $(SWEEP_BUILD) $(QUAD_COUNTS) --record $(SWEEP_RECORD) \
		> $(SWEEP_BUILD)/quad_table.txt
	@echo "== quad sweep, schematic, tt, record $(SWEEP_RECORD)"
	@cat $(SWEEP_BUILD)/quad_table.txt

# Stamp each point as it starts, and keep the log of a failed point apart so that the next run
# retries it
$(SWEEP_BUILD)/quad_%.log: $(SWEEP_INPUTS)
	@echo "== quad sweep, $* instances"
	@$(PYTHON) scripts/records.py stamp > $(SWEEP_BUILD)/quad_$*.stamp
	$(SIGNOFF) sim sweep/quad.toml quad_$* --corner tt --schematic > $@.partial 2>&1 || { tail -20 $@.partial; exit 1; }
	mv $@.partial $@
