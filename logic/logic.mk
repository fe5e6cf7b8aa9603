# Calibration logic targets

LOGIC_BUILD ?= build/logic
IVERILOG ?= iverilog
NGSPICE ?= ngspice
YOSYS ?= yosys
PYTHON ?= python3

.PHONY: logic-cosim logic-check logic-synth logic-demo

logic-cosim: $(LOGIC_BUILD)/cal_cosim.vvp

# Build the image with the Icarus release that matches ngspice's libvvp, which refuses any other
$(LOGIC_BUILD)/cal_cosim.vvp: logic/cal_sar.sv logic/cal_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s cal_cosim -o $@ $^

logic-check:
	$(PYTHON) benches/logic_check.py $(LOGIC_BUILD)/check

logic-synth:
	mkdir -p $(LOGIC_BUILD)/synth
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth/yosys.log -p "read_slang logic/cal_sar.sv; synth -top cal_sar; tee -o $(LOGIC_BUILD)/synth/stat.txt stat"
	grep -E '^ +[0-9]+ +cells' $(LOGIC_BUILD)/synth/stat.txt

# Link the image beside the deck, because ngspice lowers the case of a sim_args path
logic-demo: $(LOGIC_BUILD)/cal_cosim.vvp
	mkdir -p $(LOGIC_BUILD)/demo
	ln -sf ../cal_cosim.vvp $(LOGIC_BUILD)/demo/cal_cosim.vvp
	sed 's#\$$ROOT/build/logic/cal_cosim.vvp#./cal_cosim.vvp#' logic/cosim_demo.sp > $(LOGIC_BUILD)/demo/cosim_demo.sp
	printf 'set num_threads=1\n' > $(LOGIC_BUILD)/demo/.spiceinit
	cd $(LOGIC_BUILD)/demo && $(NGSPICE) -b cosim_demo.sp > cosim_demo.log 2>&1 || { cat cosim_demo.log; exit 1; }
	grep -E '^trim\[|code =|readback =|done_time =|cal_time_us =|pulse_width_ns =' $(LOGIC_BUILD)/demo/cosim_demo.log
