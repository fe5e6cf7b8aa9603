# Mixer model targets

MODEL_BUILD ?= build/model
MODEL_CORNERS ?= $(CORNERS)
MODEL_RECORDS := model/records

.PHONY: model

# Fit the model at every corner, run the noise bench for the LPTV inputs, then record the
# two-tone spectra and the LO-power sweeps on each fitted model
# Three runs at a time, one ngspice thread each. A failed corner still gets its record files, which
# say that it failed, and the target fails at the end.
model: setup layout
	mkdir -p $(MODEL_BUILD)
	@status=0; \
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) model --corner $$corner --out $(MODEL_BUILD)/fit_$$corner \
	    > $(MODEL_BUILD)/fit_$$corner.log 2>&1 & \
	done; \
	for corner in $(MODEL_CORNERS); do wait -n || status=1; done; \
	for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) noise --corner $$corner --out $(MODEL_BUILD)/noise_$$corner \
	    > $(MODEL_BUILD)/noise_$$corner.log 2>&1 & \
	done; \
	for corner in $(MODEL_CORNERS); do wait -n || status=1; done; \
	for corner in $(MODEL_CORNERS); do echo "== model at $$corner"; cat $(MODEL_BUILD)/fit_$$corner.log; done; \
	$(PYTHON) scripts/model_records.py \
	  $(foreach corner,$(MODEL_CORNERS),--corner $(corner) $(MODEL_BUILD)/fit_$(corner) $(MODEL_BUILD)/noise_$(corner)) \
	  --work $(MODEL_BUILD)/records --records $(MODEL_RECORDS) || status=1; \
	exit $$status
