# babreg build

BUILD := build
RTL := rtl/babreg_trim.sv
LOGIC := $(BUILD)/rtl/babreg_trim.spice
FINAL := $(BUILD)/rtl/flow/results/sky130hd/babreg_trim/base/6_final.v

.PHONY: all rtl clean

all: rtl

rtl: $(LOGIC)

# route the trim logic with the stock flow
# A run that stops after writing the netlist removes it, so the next make runs the flow again.
$(FINAL): $(RTL) flow/config.mk flow/babreg_trim.sdc flow/run.sh flow/sta.tcl flow/results.py
	SIGNOFF_DIR=$(BUILD)/rtl/flow bash flow/run.sh || { rm -f $@; exit 1; }

# write the routed logic as kit cells in SPICE
$(LOGIC): $(FINAL) flow/netlist.py
	@rm -f $@
	python3 flow/netlist.py --order $(RTL) $(FINAL) $@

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

# draw every block from its script into build/layout/BLOCK
BLOCKS := $(filter-out extract paint,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(BLOCKS:%=layout-%) extract-babreg_pass extract-babreg_divider

REDUCE_babreg_divider := --keep VOUT VFB VFB1 VIN VSS

layout-%: layout/%.tcl
	@mkdir -p $(BUILD)/layout/$*
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(BUILD)/layout/$*/magic.log 2>&1 || (tail -20 $(BUILD)/layout/$*/magic.log; exit 1)
	@grep -q "Generating output for cell $*" $(BUILD)/layout/$*/magic.log || (tail -20 $(BUILD)/layout/$*/magic.log; exit 1)
	@echo "wrote $(BUILD)/layout/$*/$*.mag and .gds"

# extract a block for simulation, with identical fingers folded
# The divider's coupling is reduced except where it touches a listed net.
extract-%: layout-% layout/extract.tcl layout/reduce.py
	BLOCK=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(BUILD)/layout/$*/extract.log 2>&1 || (tail -20 $(BUILD)/layout/$*/extract.log; exit 1)
	python3 layout/reduce.py $* cells/$*.spice $(BUILD)/layout/$*/$*_magic.spice $(BUILD)/layout/$*/$*.spice $(REDUCE_$*)

.PHONY: plot

# plot of the drawn core for the documents
plot: layout
	$(PYTHON_EXE) doc/layout_plot.py

.PHONY: records

# trim logic on transistors at the runs that CI does not make; writes doc/records.md
records: rtl layout
	python3 records/run.py 4

.PHONY: logic flow

# trim logic testbench around the model, with the reset test
logic:
	bash benches/logic.sh

# trim logic through the stock OpenROAD flow into build/flow
flow:
	bash flow/run.sh
