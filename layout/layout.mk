# Core layout targets

# The kit's KLayout Python, or else the virtual environment's klayout package
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORE_CONFIG := signoff/core.toml
CORE_GDS := build/layout/core.gds

.PHONY: layout extract layout-plot

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py | $(VENV)/installed
	$(KLAYOUT_PYTHON) layout/core.py

# DRC and LVS, the extracted netlist, then the extracted core's gain at tt
extract: layout
	$(SIGNOFF) run $(CORE_CONFIG) --only drc,lvs,pex
	$(SIGNOFF) extract $(CORE_CONFIG) core
	$(SIGNOFF) sim $(CORE_CONFIG) conversion --corner tt

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py

# The core's configuration signs off the drawn GDS, so draw it before any sign-off run
signoff: layout
