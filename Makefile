# orpine-mixer

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/orpine_mixer.toml
CORNERS := tt ss_cold ff_hot

# Icarus 13 sits in /usr/local/bin; ngspice's libvvp refuses images from an older release.
# The virtual environment comes first, so that the benches' python3 has the packages.
export PATH := $(CURDIR)/$(VENV)/bin:/usr/local/bin:$(PATH)

# Whether two lists of words are the same
same = $(and $(findstring $(strip $1),$(strip $2)),$(findstring $(strip $2),$(strip $1)))

include logic/logic.mk
include layout/layout.mk
include model/model.mk
include sweep/sweep.mk
include crossings/crossings.mk
include doc/doc.mk

.PHONY: all setup typical corners test pytest signoff pending clean

all: logic-cosim

# Python packages that the measurement scripts and their tests import, in a virtual environment
# A distribution's own Python refuses installs into its site-packages (externally managed).
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# Whole mixer at typical: gain, IIP3 and the offset before and after trim
# The three benches run side by side, one ngspice thread each, and print in turn.
TYPICAL_BENCHES := conversion two_tone whole

typical: setup logic-cosim layout
	mkdir -p build/typical
	@status=0; \
	for bench in $(TYPICAL_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt > build/typical/$$bench.log 2>&1 & \
	done; \
	for bench in $(TYPICAL_BENCHES); do wait -n || status=1; done; \
	for bench in $(TYPICAL_BENCHES); do echo "== $$bench at tt"; cat build/typical/$$bench.log; done; \
	exit $$status

# The same benches at every corner, the two-tone also 6 dB lower for the IM3 slope, then the
# mismatch runs of the trim search and the supply rejection, on the sign-off's own seeds and on
# a second seed, so that the sign-off does not hang on one draw
SECOND_SEED ?= 9137

corners: setup logic-cosim layout
	mkdir -p build/corners
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) conversion > build/corners/conversion.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) two_tone --at arf=25.15m,12.58m > build/corners/two_tone.log 2>&1 & \
	$(SIGNOFF) sim $(CONFIG) whole > build/corners/whole.log 2>&1 & \
	for job in 1 2 3; do wait -n || status=1; done; \
	$(SIGNOFF) sim $(CONFIG) trim_search --samples 12 > build/corners/trim_search.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CONFIG) trim_search --samples 12 --seed $(SECOND_SEED) \
	  > build/corners/trim_search_seed.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CONFIG) psrr --samples 20 > build/corners/psrr.log 2>&1 || status=1; \
	$(SIGNOFF) sim $(CONFIG) psrr --samples 20 --seed $(SECOND_SEED) \
	  > build/corners/psrr_seed.log 2>&1 || status=1; \
	$(PYTHON) scripts/corners_report.py build/corners || status=1; \
	exit $$status

# Everything CI runs: build, unit tests, sign-off of every configuration
test: setup logic-cosim layout pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

# The models configuration in one lane and the blocks' own, one after another, in a second
# The blocks' lane takes two cores and ends in under half an hour; the models configuration takes
# them all, so that it has them once that lane has ended.
CORES := $(shell nproc)
BLOCK_JOBS := 2
MAIN_JOBS := $(CORES)

signoff: logic-cosim
	mkdir -p build
	@status=0; configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	blocks=$$(echo "$$configs" | grep -v '^$(CONFIG)$$'); \
	$(SIGNOFF) run $(CONFIG) -j $(MAIN_JOBS) > build/signoff-$$(basename $(CONFIG) .toml).log 2>&1 & \
	( lane=0; for config in $$blocks; do \
	    $(SIGNOFF) run $$config -j $(BLOCK_JOBS) > build/signoff-$$(basename $$config .toml).log 2>&1 || lane=1; \
	  done; exit $$lane ) & \
	for job in 1 2; do wait -n || status=1; done; \
	for config in $$configs; do \
	  echo "== signoff run $$config"; cat build/signoff-$$(basename $$config .toml).log; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
