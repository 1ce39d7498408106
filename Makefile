IVERILOG ?= iverilog
VVP      ?= vvp
PYTHON   ?= python3
IVFLAGS  := -g2012 -Wall -Wno-timescale
PYTHON_EXE ?= python3
KLAYOUT  ?= klayout

RTL   := rtl/conv_ctrl.sv
COSIM := build/cosim

.PHONY: cosim test test-logic test-scripts main9 known-answers layout layout-png crossed flow clean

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

layout-png: build/layout/pe_core.gds
	GDS=$< PNG=doc/pe_core_layout.png $(KLAYOUT) -zz -r layout/render.py

# short benches of each block at the crossed corners, outside CI (about an hour of CPU)
crossed: cosim layout
	scripts/crossed.sh

# conversion logic through the stock OpenROAD flow, timed at its slow and fast corners
flow:
	flow/run.sh build/flow

clean:
	rm -rf build
