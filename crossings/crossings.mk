# Crossings of the specification's ranges, outside CI

CROSSINGS_ALL := ss_cold_3v6 ff_hot_3v0 cold_bcs hot_wcs cold_3v6_bcs
CROSSING_BENCHES_ALL := conversion two_tone mute lo_step noise trim_search psrr
CROSSINGS ?= $(CROSSINGS_ALL)
CROSSING_BENCHES ?= $(CROSSING_BENCHES_ALL)
CROSSING_SAMPLES ?= 3
CROSSING_VIEW ?= extracted
CROSSING_JOBS ?= 3
CROSSINGS_CONFIG ?= crossings/crossings.toml
CROSSINGS_BUILD ?= build/crossings/$(CROSSING_VIEW)
CROSSING_INPUTS := $(wildcard circuit/*.spice) $(wildcard benches/*.sp benches/*.py) \
	benches/conversion_stimulus.spice $(CROSSINGS_CONFIG) crossings/crossings.toml signoff/orpine_mixer.toml \
	$(if $(filter extracted,$(CROSSING_VIEW)),$(BLOCK_GDS))
CROSSING_FLAGS = -j 1 $(if $(filter schematic,$(CROSSING_VIEW)),--schematic) \
	$(if $(filter trim_search psrr,$(*F)),--samples $(CROSSING_SAMPLES))

# Replace the committed record only with the full set of extracted runs
CROSSINGS_RECORD ?= $(if $(and $(filter extracted,$(CROSSING_VIEW)),$(call same,$(CROSSINGS),$(CROSSINGS_ALL)),\
	$(call same,$(CROSSING_BENCHES),$(CROSSING_BENCHES_ALL))),doc/records/crossings.csv,$(CROSSINGS_BUILD)/crossings.csv)

.PHONY: crossings schematic-gain

# Run CROSSING_JOBS benches at a time, one ngspice thread each
crossings: setup logic-cosim $(if $(filter extracted,$(CROSSING_VIEW)),layout)
	mkdir -p $(CROSSINGS_BUILD)
	$(MAKE) -j$(CROSSING_JOBS) $(foreach corner,$(CROSSINGS),$(CROSSING_BENCHES:%=$(CROSSINGS_BUILD)/$(corner)/%.log))
	$(PYTHON) crossings/crossings_table.py $(CROSSINGS_BUILD) --corners $(CROSSINGS) \
		--benches $(CROSSING_BENCHES) --samples $(CROSSING_SAMPLES) --config $(CROSSINGS_CONFIG) \
		--record $(CROSSINGS_RECORD) > $(CROSSINGS_BUILD)/table.txt
	@echo "== crossings, $(CROSSING_VIEW), record $(CROSSINGS_RECORD)"
	@cat $(CROSSINGS_BUILD)/table.txt

# Conversion gain of the schematics at the corners of the models configuration
schematic-gain:
	$(MAKE) crossings CROSSINGS="$(CORNERS)" CROSSING_BENCHES=conversion CROSSING_VIEW=schematic \
		CROSSINGS_CONFIG=$(CONFIG) CROSSINGS_BUILD=build/schematic_gain \
		CROSSINGS_RECORD=doc/records/schematic_gain.csv

# Give each run its own folder, since signoff sim empties the one that it writes
# The stamp takes the commit and date as the run starts, so that an edit made while it runs does
# not pass for the run's own tree. signoff sim exits 1 when a row is missed, and a missed row is a
# result here, so keep such a run when every row line reads met, missed or measured. Any other
# failure keeps its log apart, so that the next make retries it.
$(CROSSINGS_BUILD)/%.log: $(CROSSING_INPUTS)
	@mkdir -p $(@D)
	@echo "== $(*F) at $(*D)"
	@$(PYTHON) scripts/records.py stamp > $(CROSSINGS_BUILD)/$*.stamp
	@status=0; $(SIGNOFF) sim $(CROSSINGS_CONFIG) $(*F) --corner $(*D) $(CROSSING_FLAGS) \
		--out $(CROSSINGS_BUILD)/$*.run > $@.partial 2>&1 || status=$$?; \
	if [ $$status -eq 1 ] && grep -q '^row [a-z_0-9]*, missed' $@.partial \
		&& ! grep '^row ' $@.partial | grep -qv '^row [a-z_0-9]*, \(met\|missed\|measured\)[ :]'; then \
		echo "$(*F) at $(*D): a row is missed, kept for the table"; status=0; fi; \
	if [ $$status -ne 0 ]; then tail -20 $@.partial; exit 1; fi; \
	mv $@.partial $@
