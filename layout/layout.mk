# Layout targets

# The kit's KLayout Python, or else the virtual environment's klayout package
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORE_CONFIG := signoff/core.toml

# Every block with a drawing script under layout/, each drawn to build/layout/BLOCK.gds
LAYOUT_HELPERS := layout/draw.py layout/plot.py
BLOCK_SCRIPTS := $(filter-out $(LAYOUT_HELPERS),$(wildcard layout/*.py))
BLOCK_GDS := $(patsubst layout/%.py,build/layout/%.gds,$(BLOCK_SCRIPTS))

.PHONY: layout extract layout-plot

layout: $(BLOCK_GDS)

# Each drawing gets a temporary folder of its own: the kit's PCell library writes and removes a
# fixed file name in it, and two drawings made at once removed each other's.
build/layout/%.gds: layout/%.py layout/draw.py | $(VENV)/installed
	@tmp=$$(mktemp -d); echo "$(KLAYOUT_PYTHON) $< $@"; \
	TMPDIR=$$tmp $(KLAYOUT_PYTHON) $< $@; status=$$?; rm -rf $$tmp; exit $$status

# DRC and LVS, the extracted netlist, then the extracted core's gain at tt
extract: layout
	$(SIGNOFF) run $(CORE_CONFIG) --only drc,lvs,pex
	$(SIGNOFF) extract $(CORE_CONFIG) core
	$(SIGNOFF) sim $(CORE_CONFIG) conversion --corner tt

# One small plot a drawn block, doc/BLOCK_layout.png, and the assembled top's doc/mixer_layout.png
layout-plot: layout
	for gds in $(BLOCK_GDS); do \
	  name=$$(basename $$gds .gds); name=$${name/mixer_analog/mixer}; \
	  $(KLAYOUT_PYTHON) layout/plot.py $$gds doc/$${name}_layout.png || exit 1; \
	done

# Every drawn block's configuration signs off its GDS, so draw them before any sign-off run
signoff: layout

# The analog top reads every block's GDS
build/layout/mixer_analog.gds: $(filter-out build/layout/mixer_analog.gds,$(BLOCK_GDS))

# The analog top's LVS netlist: mixer_analog and every block under it in one file
TOP_NETLIST := build/netlist/mixer_analog.spice
TOP_SOURCES := circuit/gm.spice circuit/quad.spice circuit/core.spice circuit/lo_buffer.spice \
	circuit/bias.spice circuit/trim_dac.spice circuit/comparator.spice circuit/mixer_analog.spice

$(TOP_NETLIST): $(TOP_SOURCES)
	mkdir -p $(@D)
	{ echo "* mixer_analog with every block under it, made by make from circuit/*.spice"; \
	  sed '/^\.include/d' $(TOP_SOURCES); } > $@

layout: $(TOP_NETLIST)
