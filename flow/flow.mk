# ==============================================================================================
# flow.mk  routed rotator and its kit-cell netlist
# ==============================================================================================
# Included by the top Makefile, so every path is from the project's root.
PDK_ROOT ?= /opt/pdk
FLOW_OUT := build/flow
FLOW_RESULTS := $(FLOW_OUT)/results/sky130hd/kniva_rotator/base
FLOW_KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
FLOW_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: flow
flow: $(FLOW_OUT)/kniva_rotator.spice

# the stock flow from the RTL to the routed GDS, and its figures; a fresh folder each run
$(FLOW_OUT)/figures.txt: rtl/kniva_rotator.sv tools/synth_rotator.tcl flow/config.mk flow/kniva_rotator.sdc \
                         flow/flow.tcl flow/report.tcl
	rm -rf $(FLOW_OUT)
	mkdir -p $(FLOW_OUT)
	tclsh flow/flow.tcl $(FLOW_OUT) > $@.part
	mv $@.part $@
	cat $@

# the routed netlist (clock tree and hold buffers in it) read back for the SPICE generator
$(FLOW_OUT)/kniva_rotator.json: $(FLOW_OUT)/figures.txt
	yosys -q -p "read_liberty -lib $(FLOW_KIT_LIB); read_verilog $(FLOW_RESULTS)/6_final.v; hierarchy -check -top kniva_rotator; write_json $@"

# the kit-cell subcircuit that the supply bench simulates at transistor level
$(FLOW_OUT)/kniva_rotator.spice: $(FLOW_OUT)/kniva_rotator.json tools/rotator_spice.py
	python3 tools/rotator_spice.py --flow $< $(FLOW_KIT_SPICE) $@

# tests/test_flow.py reads the routed netlist, and the supply bench simulates it
pytest signoff: flow
