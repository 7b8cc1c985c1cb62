PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
BUILD := ../build/logic

.PHONY: netlist clean

netlist: $(BUILD)/calibration.spice

$(BUILD)/calibration.v: calibration.sv synth.tcl
	mkdir -p $(BUILD)
	TMPDIR=/tmp SYNTH_OUTPUT=$@ yosys -q -l $(BUILD)/synth.log -c synth.tcl

$(BUILD)/calibration.spice: $(BUILD)/calibration.v spice.tcl $(CELLS)
	yosys -q -l $(BUILD)/spice.log -c spice.tcl -- calibration $(CELLS) $< $@

clean:
	rm -rf $(BUILD)
