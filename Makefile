# orpine-mixer

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/orpine_mixer.toml
CORNERS := tt ss_cold ff_hot

# Icarus 13 sits in /usr/local/bin; ngspice's libvvp refuses images from an older release
export PATH := /usr/local/bin:$(PATH)

include logic/logic.mk
include sweep/sweep.mk

.PHONY: all setup typical corners test pytest signoff pending clean

all: logic-cosim

# Python packages that the measurement scripts and their tests import
setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# Whole mixer at typical: gain, IIP3 and the offset before and after trim
typical: setup logic-cosim
	@echo "== conversion at tt"
	$(SIGNOFF) sim $(CONFIG) conversion --corner tt
	@echo "== two-tone at tt"
	$(SIGNOFF) sim $(CONFIG) two_tone --corner tt
	@echo "== whole circuit at tt"
	$(SIGNOFF) sim $(CONFIG) whole --corner tt

# The same benches at every corner, with the fixed-seed mismatch run of the trim search
corners: setup logic-cosim
	for corner in $(CORNERS); do \
	  for bench in conversion two_tone whole; do \
	    echo "== $$bench at $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner || exit 1; \
	  done; \
	done

# Everything CI runs: build, unit tests, sign-off of every configuration
test: setup logic-cosim pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic-cosim
	mkdir -p build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
