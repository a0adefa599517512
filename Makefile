PYTHON ?= python3
SIGNOFF_CONFIG := signoff/coobiq.toml
BUILD := build

.PHONY: all deps build process size sequencer logic-bench demo test pytest signoff pending cpu-report clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: sequencer circuits/cap_arrays.spice

circuits/cap_arrays.spice: scripts/cap_arrays.py
	$(PYTHON) scripts/cap_arrays.py $@

sequencer: $(BUILD)/sequencer/sequencer.spice $(BUILD)/sequencer/sequencer.vvp

$(BUILD)/sequencer/sequencer.json: rtl/sequencer.sv scripts/sequencer_synth.tcl
	mkdir -p $(BUILD)/sequencer
	TMPDIR=/tmp yosys -q -c scripts/sequencer_synth.tcl

$(BUILD)/sequencer/sequencer.spice: $(BUILD)/sequencer/sequencer.json scripts/sequencer_spice.py
	$(PYTHON) scripts/sequencer_spice.py $< $@

$(BUILD)/sequencer/sequencer.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p $(BUILD)/sequencer
	iverilog -g2012 -s sequencer_cosim -o $@ $^

logic-bench:
	mkdir -p $(BUILD)/sequencer
	iverilog -g2012 -o $(BUILD)/sequencer/sequencer_tb.vvp rtl/sequencer.sv tb/sequencer_tb.sv
	vvp -n $(BUILD)/sequencer/sequencer_tb.vvp
	iverilog -g2012 -o $(BUILD)/sequencer/sequencer_reset_tb.vvp rtl/sequencer.sv tb/sequencer_reset_tb.sv
	vvp -n $(BUILD)/sequencer/sequencer_reset_tb.vvp

process:
	$(PYTHON) scripts/process_sweep.py

size:
	$(PYTHON) -m coobiq.sizer --seed 1

demo: deps build
	signoff sim $(SIGNOFF_CONFIG) response --corner tt --samples 0
	$(PYTHON) scripts/demo_plot.py $(BUILD)/signoff/coobiq.sim.response/spec/response/tt/wave.txt $(BUILD)/demo/response_tt.png

pytest: deps build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

cpu-report:
	$(PYTHON) scripts/cpu_report.py $(BUILD)/signoff/coobiq/spec

# pending and the cpu report are printed whatever the verdict, and the verdict decides the exit
test: deps build pytest
	@status=0; signoff run $(SIGNOFF_CONFIG) || status=$$?; \
	$(MAKE) -s pending; \
	$(MAKE) -s cpu-report || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
