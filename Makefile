IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
IVFLAGS  := -g2012 -Wall -Wno-timescale
PYTHON_EXE ?= python3
KLAYOUT  ?= klayout

RTL   := rtl/conv_ctrl.sv
COSIM := build/cosim

MODEL_PARAMS ?= model/params/tt.par
MODEL_BUILD  := build/model
MODEL_SV     := $(wildcard model/*.sv) benches/model/transfer.svh

SPREAD_SEED   ?= 1
ELEMENTS      ?= 1000

.PHONY: cosim test test-logic test-scripts logic-bench model-linearity model-spread model-array model-params plots flow main9 known-answers layout layout-rules layout-png crossed clean

cosim: $(COSIM)/main9.vvp $(COSIM)/frame.vvp $(COSIM)/supply.vvp $(COSIM)/codes.vvp

# full ramps on all four pixels
$(COSIM)/main9.vvp $(COSIM)/frame.vvp $(COSIM)/supply.vvp: benches/cosim/full.svh benches/cosim/conv_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s conv_cosim -o $@ $^

# pixel 1 alone in 24-code windows
$(COSIM)/codes.vvp: benches/cosim/codes.svh benches/cosim/conv_cosim.sv $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s conv_cosim -o $@ $^

build/logic/conv_ctrl_tb.vvp: $(RTL) tests/logic/conv_ctrl_tb.sv
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -s conv_ctrl_tb -o $@ $^

test-logic: build/logic/conv_ctrl_tb.vvp
	$(VVP) -n $<

# the logic around the model and its reset test, as sign-off runs them
logic-bench:
	scripts/logic_bench.sh build/logic $(MODEL_PARAMS)

$(MODEL_BUILD)/%.vvp: benches/model/%.sv $(MODEL_SV) $(RTL)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVFLAGS) -I benches/model -s model_$* -o $@ $(filter %.sv,$^)

# every code transition of a full ramp on the model, with DNL and end-point INL
model-linearity: $(MODEL_BUILD)/linearity.vvp
	$(VVP) -n $< +model=$(MODEL_PARAMS) +out=$(MODEL_BUILD)/transitions.txt
	$(PYTHON) scripts/model_records.py linearity $(MODEL_BUILD)/transitions.txt $(MODEL_BUILD)/linearity.csv

# the codes bench's nine levels on elements with their own offset and gain, drawn from the
# model's sigmas
model-spread: $(MODEL_BUILD)/spread.vvp
	$(VVP) -n $< +model=$(MODEL_PARAMS) +levels=benches/model/codes_levels.txt +out=$(MODEL_BUILD)/spread.txt \
		+elements=$(ELEMENTS) +seed=$(SPREAD_SEED)
	$(PYTHON) scripts/model_records.py spread $(MODEL_BUILD)/spread.txt $(MODEL_BUILD)/spread.csv

# a row of 128 elements on a ground rail tapped at one end, half dark and half bright, over a
# sweep of the rail's resistance between neighbours
model-array: $(MODEL_BUILD)/array.vvp
	$(VVP) -n $< +model=$(MODEL_PARAMS) +out=$(MODEL_BUILD)/array.txt +dark=0 +bright=2.9762
	$(PYTHON) scripts/model_array.py $(MODEL_BUILD)/array.txt $(MODEL_BUILD)/array.csv

test: test-scripts test-logic

test-scripts:
	$(PYTHON) -m pytest -q tests

# nine-level staircase on four pixels at typical, with its code table
main9: cosim
	signoff sim signoff/olapex.toml main9 --corner tt --out build/main9
	cat build/main9/spec/main9/tt/post.log

# a broken measure in each bench must leave its row without a value (signoff sim, minutes)
known-answers:
	scripts/known_answers.sh

# drawn pe_core for signoff/pe_core.toml
layout: build/layout/pe_core.gds

build/layout/pe_core.gds: layout/pe_core.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) layout/pe_core.py $@

# licon.15, which the kit's KLayout deck checks only inside areaid:core
layout-rules: build/layout/pe_core.gds
	$(PYTHON_EXE) scripts/layout_rules.py $< pe_core

layout-png: build/layout/pe_core.gds
	GDS=$< PNG=doc/pe_core_layout.png $(KLAYOUT) -zz -r layout/render.py

# datasheet curves into doc/ from a sign-off output; SUPPLY_RUNS lists supply runs at other corners
PLOTS_VENV  := build/plots-venv
VENV_PYTHON ?= python3
SIGNOFF_OUT ?= build/signoff/olapex/spec
SUPPLY_RUNS ?=

$(PLOTS_VENV)/installed:
	$(VENV_PYTHON) -m venv $(PLOTS_VENV)
	$(PLOTS_VENV)/bin/pip install -q --disable-pip-version-check matplotlib==3.11.2 pillow==13.0.0
	touch $@

plots: $(PLOTS_VENV)/installed
	$(PLOTS_VENV)/bin/python scripts/plots.py $(SIGNOFF_OUT) $(foreach run,$(SUPPLY_RUNS),--supply $(run))

# short benches of each block at the crossed corners, outside CI (about an hour of CPU)
crossed: cosim layout
	scripts/crossed.sh

# conversion logic through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	flow/run.sh build/flow

clean:
	rm -rf build

# the model's parameter files, from the model bench at each corner (about 10 minutes of one core each)
CORNERS := tt ss_cold ss_hot ff_hot
model-params: cosim layout
	@mkdir -p model/params
	for corner in $(CORNERS); do \
	  signoff sim signoff/olapex.toml model --corner $$corner --out build/model-params/$$corner || exit 1; \
	  cp build/model-params/$$corner/spec/model/$$corner/model.par model/params/$$corner.par; \
	done
