# babreg build

BUILD := build
RTL := rtl/babreg_trim.sv
VVP := $(BUILD)/rtl/babreg_trim.vvp

.PHONY: all rtl clean

all: rtl

rtl: $(VVP)

# compile the trim logic for ngspice d_cosim
$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

clean:
	rm -rf $(BUILD)

.PHONY: test whole divider crossings

# regenerate the divider netlist from its script
divider:
	python3 cells/gen_divider.py

# whole circuit at the typical corner
whole: rtl
	signoff sim signoff/babreg.toml whole --corner tt

# every test and the sign-off
test: rtl
	bash tests/check.sh

# range crossings, outside CI; writes doc/crossings.md
crossings: rtl
	python3 crossings/run.py 4
