# Quad sweep on the schematic at tt

QUAD_COUNTS ?= 4 5 6 7 8 9
SWEEP_BUILD ?= build/sweep
SWEEP_INPUTS := circuit/quad.spice circuit/gm.spice circuit/core.spice circuit/lo_buffer.spice \
	circuit/bias.spice benches/conversion.sp benches/conversion_stimulus.spice benches/two_tone.sp \
	benches/noise.sp sweep/quad_point.py sweep/quad.toml

.PHONY: sweep-quad

# Run three points at a time, one ngspice thread each
sweep-quad:
	mkdir -p $(SWEEP_BUILD)
	$(MAKE) -j3 $(QUAD_COUNTS:%=$(SWEEP_BUILD)/quad_%.log)
	$(PYTHON) sweep/quad_table.py $(SWEEP_BUILD) $(QUAD_COUNTS) > $(SWEEP_BUILD)/quad_table.txt
	@echo "== quad sweep, schematic, tt, $$(date -u +%Y-%m-%d)"
	@cat $(SWEEP_BUILD)/quad_table.txt

# Keep the log of a failed point apart, so that the next run retries it
$(SWEEP_BUILD)/quad_%.log: $(SWEEP_INPUTS)
	@echo "== quad sweep, $* instances"
	$(SIGNOFF) sim sweep/quad.toml quad_$* --corner tt --schematic > $@.partial 2>&1 || { tail -20 $@.partial; exit 1; }
	mv $@.partial $@
