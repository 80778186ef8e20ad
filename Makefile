# teaflash build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
NETLIST := $(BUILD)/netlist
SCHEMATICS := $(wildcard xschem/*.sch)
LEAF_NETLISTS := $(patsubst xschem/%.sch,$(NETLIST)/%.spice,$(SCHEMATICS))
ENCODER_NETLIST := $(NETLIST)/encoder.spice
SIGNOFF_CONFIG := signoff/teaflash.toml
PYTHON ?= python3
CROSSINGS := slow_hot_low,fast_hot_low,fast_cold_high,slow_passives_low,fast_passives_high

.PHONY: all netlists encoder sim test crossings mismatch-sine clean

all: netlists encoder layout

netlists: $(LEAF_NETLISTS)

encoder: $(ENCODER_NETLIST)

# draw the frontend in Magic
LAYOUT := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-picture

layout: $(LAYOUT)/frontend.gds $(LAYOUT)/comparator_bank.gds

$(LAYOUT)/frontend.gds: layout/frontend.tcl layout/draw.tcl
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && FRONTEND_GDS=frontend.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/frontend.tcl) < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@grep -a '^frontend:' $(LAYOUT)/magic.log
	@test -s $@ || { echo "Magic wrote no $@, see $(LAYOUT)/magic.log"; exit 1; }

# draw the comparator bank in Magic
$(LAYOUT)/comparator_bank.gds: layout/comparator_bank.tcl layout/draw.tcl
	@mkdir -p $(LAYOUT)
	rm -f $@
	cd $(LAYOUT) && BANK_GDS=comparator_bank.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/comparator_bank.tcl) < /dev/null > bank_magic.log 2>&1 || { tail -20 bank_magic.log; exit 1; }
	@grep -a '^comparator_bank:' $(LAYOUT)/bank_magic.log
	@test -s $@ || { echo "Magic wrote no $@, see $(LAYOUT)/bank_magic.log"; exit 1; }

# render the datasheet picture of the frontend with the bank above it
layout-picture: $(LAYOUT)/frontend.gds $(LAYOUT)/comparator_bank.gds scripts/render_layout.py
	$(KLAYOUT_PYTHON) scripts/render_layout.py doc/layout.png --width 1400 \
	  $(LAYOUT)/frontend.gds:frontend $(LAYOUT)/comparator_bank.gds:comparator_bank

# netlist leaf cells
$(NETLIST)/%.spice: xschem/%.sch
	@mkdir -p $(NETLIST) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(NETLIST)) -N $*.spice $<
	@test -s $@

# synthesise and convert the encoder
$(BUILD)/encoder/encoder_mapped.v: rtl/encoder.sv scripts/synth_encoder.tcl
	@mkdir -p $(BUILD)/encoder
	TMPDIR=/tmp yosys -q -c scripts/synth_encoder.tcl -l $(BUILD)/encoder/yosys.log

$(ENCODER_NETLIST): $(BUILD)/encoder/encoder_mapped.v scripts/verilog_to_spice.py
	@mkdir -p $(NETLIST)
	$(PYTHON) scripts/verilog_to_spice.py $< $@

# place and route the encoder with the stock OpenROAD flow
.PHONY: encoder-flow

encoder-flow:
	flow/run_encoder.sh $(BUILD)/flow/encoder

# run the sine bench at typical
sim: all
	signoff sim $(SIGNOFF_CONFIG) sine --corner typical

# unit tests, then the three sign-off configurations side by side
# signoff run takes every core unless given -j, so the frontend and the bank get one core each
# and the converter all of them. Each log is printed whole once its run has ended.
SIGNOFF_JOBS ?= $(shell nproc)
TEST_LOGS := $(BUILD)/test

test: all
	$(PYTHON) -m pytest -q tests
	@mkdir -p $(TEST_LOGS)
	@echo "signoff: frontend, comparator_bank and teaflash side by side, logs in $(TEST_LOGS)"; \
	signoff run signoff/frontend.toml -j 1 > $(TEST_LOGS)/frontend.log 2>&1 & frontend=$$!; \
	signoff run signoff/comparator_bank.toml -j 1 > $(TEST_LOGS)/comparator_bank.log 2>&1 & bank=$$!; \
	signoff run $(SIGNOFF_CONFIG) -j $(SIGNOFF_JOBS) > $(TEST_LOGS)/teaflash.log 2>&1 & converter=$$!; \
	failed=0; \
	for run in frontend:$$frontend comparator_bank:$$bank teaflash:$$converter; do \
	  name=$${run%%:*}; wait $${run#*:}; status=$$?; \
	  echo "--- signoff run on $$name ended with exit $$status"; cat $(TEST_LOGS)/$$name.log; \
	  test $$status -eq 0 || test $$failed -ne 0 || failed=$$status; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$failed

# run the shortest bench of each block at the corner crossings, two simulations at a time
# The dynamic error runs at full rate only, where it is larger, to keep the target near an hour.
crossings: all
	signoff sim crossings/teaflash_crossings.toml comparator bubble \
	  --corner $(CROSSINGS) --out $(BUILD)/crossings/backend -j 2
	signoff sim crossings/teaflash_crossings.toml bias_loop bias_headroom startup frontend_dc frontend_ac \
	  --corner $(CROSSINGS) --at lowpower=0,1 --out $(BUILD)/crossings/frontend -j 2
	signoff sim crossings/teaflash_crossings.toml frontend_tran \
	  --corner $(CROSSINGS) --out $(BUILD)/crossings/dynamic -j 2

# run the whole-converter sine at typical on mismatch samples 1 and 2
mismatch-sine: all
	signoff sim crossings/teaflash_mismatch.toml sine --corner typical --samples 2 --out $(BUILD)/mismatch_sine -j 1

# sweep the model's SNDR against input frequency on the block runs of typical
.PHONY: model-sweep
model-sweep: all
	signoff sim $(SIGNOFF_CONFIG) model --corner typical --samples 0 --out $(BUILD)/model -j 1
	$(PYTHON) -m measure.model_bench sweep --parameters $(BUILD)/model/spec/model/typical/model_parameters.txt \
	  --folder $(BUILD)/model_sweep

# draw the datasheet's plots and results table from a whole sign-off run (build/signoff by default)
# The SNDR sweep reruns the model bench at typical in low-power mode, which CI does not run.
SIGNOFF_RUN ?= $(BUILD)/signoff
DATASHEET := $(BUILD)/datasheet
.PHONY: datasheet
datasheet:
	@mkdir -p $(DATASHEET) doc/plots
	$(PYTHON) scripts/results_table.py table doc/results.rst \
	  signoff/teaflash.toml=$(SIGNOFF_RUN)/teaflash/spec/table.md signoff/frontend.toml=$(SIGNOFF_RUN)/frontend/spec/table.md
	$(PYTHON) scripts/plot_datasheet.py spectrum $(SIGNOFF_RUN)/teaflash/spec/agreement/typical doc/plots/spectrum.png \
	  --title "64 conversions, 96.9 MHz at 200 MS/s, typical (agreement testbench)"
	sample=$$($(PYTHON) scripts/results_table.py worst-sample $(SIGNOFF_RUN)/teaflash/spec/values.csv inl) && \
	  $(PYTHON) scripts/plot_datasheet.py linearity $(SIGNOFF_RUN)/teaflash/spec/model/typical_sample_$$sample/ramp_codes.txt \
	  doc/plots/linearity.png --title "Mismatch sample $$sample of 10 (largest INL), typical, model"
	signoff sim $(SIGNOFF_CONFIG) model --corner typical --samples 0 --at lowpower=1 --out $(DATASHEET)/lowpower -j 1
	$(PYTHON) -m measure.model_bench sweep --parameters $(SIGNOFF_RUN)/teaflash/spec/model/typical/model_parameters.txt \
	  --folder $(DATASHEET)/sweep_200 > $(DATASHEET)/sweep_200.txt
	$(PYTHON) -m measure.model_bench sweep --parameters $(DATASHEET)/lowpower/spec/model/typical_lowpower_1.0/model_parameters.txt \
	  --fclk-mhz 50 --frequencies 1.25,5,10,15,20,24.2 --folder $(DATASHEET)/sweep_50 > $(DATASHEET)/sweep_50.txt
	$(PYTHON) scripts/plot_datasheet.py sndr-frequency doc/plots/sndr_frequency.png \
	  --tables $(DATASHEET)/sweep_200.txt $(DATASHEET)/sweep_50.txt --labels "200 MS/s" "50 MS/s, low power" \
	  --title "Model, typical, 1024 conversions, -0.5 dBFS"
	$(PYTHON) scripts/plot_datasheet.py power $(SIGNOFF_RUN)/teaflash/spec/sine/typical/run.log \
	  $(SIGNOFF_RUN)/teaflash/spec/sine/typical_fclk_mhz_50_lowpower_1/run.log doc/plots/power.png \
	  --title "Power by supply, typical, extracted frontend and bank"

clean:
	rm -rf $(BUILD)

# run the agreement testbench at typical at 40.6 and 71.9 MHz (13 and 23 cycles in 64 conversions)
.PHONY: agreement-frequencies long-sine
agreement-frequencies: all
	signoff sim $(SIGNOFF_CONFIG) agreement --corner typical --at cycles=13,23 --out $(BUILD)/agreement_frequencies -j 1

# compare a 256-conversion transistor sine at typical (123 cycles, 96.1 MHz) with the model on the same source and edges
# It takes about 35 CPU-minutes, so CI does not run it.
long-sine: all
	signoff sim $(SIGNOFF_CONFIG) agreement --corner typical --at conversions=256 --at cycles=123 --out $(BUILD)/long_sine -j 1
