# Crossings of the specification's ranges, outside CI

CROSSINGS ?= ss_cold_3v6 ff_hot_3v0 cold_bcs hot_wcs cold_3v6_bcs
CROSSING_BENCHES ?= conversion two_tone mute lo_step trim_search psrr
CROSSING_SAMPLES ?= 3
CROSSING_VIEW ?= extracted
CROSSINGS_BUILD ?= build/crossings/$(CROSSING_VIEW)
CROSSING_INPUTS := $(wildcard circuit/*.spice) $(wildcard benches/*.sp benches/*.py) \
	benches/conversion_stimulus.spice crossings/crossings.toml signoff/orpine_mixer.toml \
	$(if $(filter extracted,$(CROSSING_VIEW)),$(CORE_GDS))
CROSSING_FLAGS = -j 1 $(if $(filter schematic,$(CROSSING_VIEW)),--schematic) \
	$(if $(filter trim_search psrr,$(*F)),--samples $(CROSSING_SAMPLES))

.PHONY: crossings

# Run three benches at a time, one ngspice thread each
crossings: setup logic-cosim $(if $(filter extracted,$(CROSSING_VIEW)),layout)
	mkdir -p $(CROSSINGS_BUILD)
	$(MAKE) -j3 $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(CROSSINGS_BUILD)/$(corner)/%.log))
	$(PYTHON) crossings/crossings_table.py $(CROSSINGS_BUILD) --corners $(CROSSINGS) \
		--benches $(CROSSING_BENCHES) --samples $(CROSSING_SAMPLES) > $(CROSSINGS_BUILD)/table.txt
	@echo "== crossings, $(CROSSING_VIEW) core, $$(date -u +%Y-%m-%d)"
	@cat $(CROSSINGS_BUILD)/table.txt

# Give each run its own folder, since signoff sim empties the one that it writes
# A failed run keeps its log apart, so that the next make retries it.
$(CROSSINGS_BUILD)/%.log: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	@echo "== $(*F) at $(*D)"
	$(SIGNOFF) sim crossings/crossings.toml $(*F) --corner $(*D) $(CROSSING_FLAGS) \
		--out $(CROSSINGS_BUILD)/$*.run > $@.partial 2>&1 || { tail -20 $@.partial; exit 1; }
	mv $@.partial $@
