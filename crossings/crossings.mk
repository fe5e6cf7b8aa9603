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
# signoff sim exits 1 when a row is missed, and a missed row is a result here, so keep such a run
# when every row line reads met, missed or measured. Any other failure keeps its log apart, so
# that the next make retries it.
$(CROSSINGS_BUILD)/%.log: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	@echo "== $(*F) at $(*D)"
	@status=0; $(SIGNOFF) sim crossings/crossings.toml $(*F) --corner $(*D) $(CROSSING_FLAGS) \
		--out $(CROSSINGS_BUILD)/$*.run > $@.partial 2>&1 || status=$$?; \
	if [ $$status -eq 1 ] && grep -q '^row [a-z_0-9]*, missed' $@.partial \
		&& ! grep '^row ' $@.partial | grep -qv '^row [a-z_0-9]*, \(met\|missed\|measured\) '; then \
		echo "$(*F) at $(*D): a row is missed, kept for the table"; status=0; fi; \
	if [ $$status -ne 0 ]; then tail -20 $@.partial; exit 1; fi; \
	mv $@.partial $@
