# Mixer model targets

MODEL_BUILD ?= build/model
MODEL_CORNERS ?= $(CORNERS)
MODEL_RECORDS := model/records
MODEL_JOBS ?= 2

.PHONY: model

# Fit the model at every corner, run the noise bench for the LPTV inputs, then record the
# two-tone spectra, the LO-power sweeps and the held-back check on each fitted model
# At most MODEL_JOBS runs at a time, one ngspice thread each. A failed corner still gets its
# record files, which say that it failed, and the target fails at the end.
model: setup layout
	mkdir -p $(MODEL_BUILD)
	@status=0; \
	for bench in model noise; do \
	  for corner in $(MODEL_CORNERS); do \
	    while [ $$(jobs -rp | wc -l) -ge $(MODEL_JOBS) ]; do wait -n || status=1; done; \
	    echo "running the $$bench bench at $$corner"; \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --out $(MODEL_BUILD)/$${bench/model/fit}_$$corner \
	      > $(MODEL_BUILD)/$${bench/model/fit}_$$corner.log 2>&1 & \
	  done; \
	done; \
	while [ $$(jobs -rp | wc -l) -gt 0 ]; do wait -n || status=1; done; \
	for corner in $(MODEL_CORNERS); do echo "== model at $$corner"; cat $(MODEL_BUILD)/fit_$$corner.log; done; \
	$(PYTHON) scripts/model_records.py --jobs $(MODEL_JOBS) \
	  $(foreach corner,$(MODEL_CORNERS),--corner $(corner) $(MODEL_BUILD)/fit_$(corner) $(MODEL_BUILD)/noise_$(corner)) \
	  --work $(MODEL_BUILD)/records --records $(MODEL_RECORDS) || status=1; \
	exit $$status
