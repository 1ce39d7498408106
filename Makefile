IVERILOG ?= iverilog
VVP      ?= vvp
IVFLAGS  := -g2012 -Wall -Wno-timescale

RTL   := rtl/conv_ctrl.sv
COSIM := build/cosim

.PHONY: cosim test-logic clean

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

clean:
	rm -rf build
