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

.PHONY: all netlists encoder generate sim test clean

all: netlists encoder

netlists: $(LEAF_NETLISTS)

encoder: $(ENCODER_NETLIST)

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

# regenerate the drawn schematics, the frontend netlist and the generated testbenches
generate:
	$(PYTHON) scripts/draw_frontend.py
	$(PYTHON) scripts/draw_backend.py
	$(PYTHON) scripts/write_frontend.py
	$(PYTHON) scripts/write_frontend_benches.py
	$(PYTHON) scripts/write_bubble_bench.py

# run the sine bench at typical
sim: all
	signoff sim $(SIGNOFF_CONFIG) sine --corner typical

# unit tests, then the whole sign-off
test: all
	$(PYTHON) -m pytest -q tests
	signoff run $(SIGNOFF_CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
