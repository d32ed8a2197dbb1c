# ==============================================================================================
# rotator.mk  rotator netlist and Icarus image
# ==============================================================================================
# Included by the top Makefile, so every path is from the project's root.
PDK_ROOT ?= /opt/pdk
ROTATOR_OUT := build/rotator
ROTATOR_KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: rotator
rotator: $(ROTATOR_OUT)/kniva_rotator.spice $(ROTATOR_OUT)/kniva_rotator.vvp

# Yosys to sky130_fd_sc_hd (typical Liberty); yosys-abc writes its scratch files in TMPDIR.
# The synthesis takes seconds: two minutes is a stall, and fails.
$(ROTATOR_OUT)/kniva_rotator.json $(ROTATOR_OUT)/kniva_rotator.v &: rtl/kniva_rotator.sv tools/synth_rotator.tcl
	mkdir -p $(ROTATOR_OUT)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) ROTATOR_OUT=$(ROTATOR_OUT) \
	timeout 120 yosys -q -l $(ROTATOR_OUT)/synth.log -c tools/synth_rotator.tcl

# the kit-cell subcircuit that the rotator_kit bench simulates at transistor level (the supply
# bench takes the routed one, flow/flow.mk)
$(ROTATOR_OUT)/kniva_rotator.spice: $(ROTATOR_OUT)/kniva_rotator.json tools/rotator_spice.py
	python3 tools/rotator_spice.py $< $(ROTATOR_KIT_SPICE) $@

# the RTL compiled for Icarus, which benches/rotator_cosim.spice runs in d_cosim; its top
# (tools/rotator_cosim.sv) has kniva_rotator's ports and applies a reset held from time 0
$(ROTATOR_OUT)/kniva_rotator.vvp: rtl/kniva_rotator.sv tools/rotator_cosim.sv
	mkdir -p $(ROTATOR_OUT)
	iverilog -g2012 -Wall -s kniva_rotator_cosim -o $@ $^
