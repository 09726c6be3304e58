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
test: rtl layout
	bash tests/check.sh

# range crossings, outside CI; writes doc/crossings.md
crossings: rtl layout
	python3 crossings/run.py 4

.PHONY: layout

# draw the core from its script into build/layout
layout:
	@mkdir -p $(BUILD)/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/babreg_core.tcl > $(BUILD)/layout/magic.log 2>&1 || (tail -20 $(BUILD)/layout/magic.log; exit 1)
	@grep -q "Generating output for cell babreg_core" $(BUILD)/layout/magic.log || (tail -20 $(BUILD)/layout/magic.log; exit 1)
	@echo "wrote $(BUILD)/layout/babreg_core.mag and .gds"

.PHONY: plot

# plot of the drawn core for the documents
plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

.PHONY: logic flow

# trim logic testbench around the model, with the reset test
logic:
	bash benches/logic.sh

# trim logic through the stock OpenROAD flow into build/flow
flow:
	bash flow/run.sh
