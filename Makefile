PYTHON ?= python3
SIGNOFF_CONFIG := signoff/coobiq.toml
# configurations that ci signs off (signoff/crossings.toml runs outside ci)
SIGNOFF_CONFIGS := signoff/coobiq.toml signoff/ota.toml signoff/capbank.toml signoff/opcheck.toml
BUILD := build

.PHONY: all deps build layout layout-plot capbank-plot latchup process size sequencer logic-bench flow-bench flow-plot demo test pytest signoff pending
.PHONY: cpu-report crossings offset-300 wake-sweep adc-sweep datasheet clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: layout sequencer circuits/capbank.spice

# the drawings take seconds, so they are redrawn on every build
layout:
	mkdir -p $(BUILD)/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ota.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/capbank.py

layout-plot: layout
	klayout -zz -r layout/plot.py

capbank-plot: layout
	PLOT_GDS=$(BUILD)/layout/capbank.gds PLOT_PNG=doc/plots/capbank_layout.png PLOT_LABELS=false klayout -zz -r layout/plot.py

# every drawn cell of the signed-off configurations
latchup: layout
	$(PYTHON) layout/latchup.py $(SIGNOFF_CONFIGS)

circuits/capbank.spice: scripts/cap_arrays.py coobiq/capbank.py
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

flow-bench:
	scripts/flow_bench.sh

# the routed block's picture, from the last flow-bench run
flow-plot:
	PLOT_GDS=$(BUILD)/flow/results/ihp-sg13g2/sequencer/base/6_final.gds PLOT_PNG=doc/plots/sequencer_routed.png \
	    PLOT_SIZE=600 PLOT_LABELS=false klayout -zz -r layout/plot.py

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
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

cpu-report:
	$(PYTHON) scripts/cpu_report.py $(BUILD)/signoff/coobiq/spec

# outside ci, results in doc/corners.rst
CROSSINGS := ff_cold_high ff_hot_low sf_cold sf_hot fs_cold fs_hot ss_hot_bcs ff_hot_wcs
JOBS ?= 4

crossings: build
	@status=0; $(MAKE) -k -j $(JOBS) $(addprefix crossing-,$(CROSSINGS)) || status=1; \
	$(PYTHON) scripts/crossings_table.py $(CROSSINGS) || status=1; exit $$status

crossing-%:
	signoff sim signoff/crossings.toml response dcgain offset stability switches wakeup model --corner $* \
	    --samples 0 -j 2 --out $(BUILD)/crossings/$*
	signoff sim signoff/crossings.toml opcheck --corner $* --schematic --out $(BUILD)/crossings/$*-opcheck

# outside ci, results in doc/corners.rst: both otas from their extracted layout, 300 runs of 2.25 us
offset-300: build
	signoff sim $(SIGNOFF_CONFIG) offset --corner ff_hot --samples 300 -j $(JOBS) --out $(BUILD)/offset-300

# outside ci, results in doc/corners.rst: EN stepped across one clock period at tt and the slow corners
wake-sweep: build
	$(PYTHON) scripts/wake_sweep.py --jobs $(JOBS)

# outside ci, results in doc/adc_sweep.csv: the adc front end's capacitor, reset level and timing at
# tt and ss_hot, 54 runs of 270 to 340 CPU seconds each, about 4.8 CPU-hours (ADC_SUBSET=1 runs six of
# them at tt)
ADC_JOBS ?= 3
adc-sweep: build
	$(PYTHON) scripts/adc_sweep.py --jobs $(ADC_JOBS) $(if $(ADC_SUBSET),--subset --corners tt)

# the datasheet from one finished sign-off run of the macro and one of the ota, outside ci
RUN ?= $(BUILD)/signoff/coobiq
OTA_RUN ?= $(BUILD)/signoff/ota

datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) --ota-run $(OTA_RUN)

# pending and the cpu report are printed whatever the verdict, and the verdict decides the exit
test: deps build pytest latchup
	@status=0; $(MAKE) -s signoff || status=1; \
	$(MAKE) -s pending; \
	$(MAKE) -s cpu-report || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)
