# ==============================================================================================
# config.mk  kniva_rotator in the stock OpenROAD flow, sky130hd
# ==============================================================================================
# Read by the flow's own Makefile (DESIGN_CONFIG); paths count from this folder, so a copy of
# the project builds its own RTL.
KNIVA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
PDK_ROOT   ?= /opt/pdk
KIT_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------------------------
export DESIGN_NAME        = kniva_rotator
export DESIGN_NICKNAME    = kniva_rotator
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KNIVA_ROOT)/rtl/kniva_rotator.sv
export SYNTH_HDL_FRONTEND = slang
# The project's own synthesis (tools/synth_rotator.tcl, run by flow.tcl into WORK_HOME/synth)
# stands for the flow's: the stock script maps az, the falling-edge flop that sets, onto a
# rising-edge flop behind a clock inverter, which the project's script avoids.
export SYNTH_NETLIST_FILES = $(WORK_HOME)/synth/kniva_rotator.v
export KNIVA_SDC          = $(KNIVA_ROOT)/flow/kniva_rotator.sdc
export SDC_FILE           = $(KNIVA_SDC)

# ----------------------------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------------------------
# slow: 1.60 V and -40 C, below the channel's 1.62 V and -20 C (the cold library is the slower
# one at 1.60 V); fast: 1.95 V and -40 C, the kit's nearest to 1.98 V and -20 C
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------------------------
# Floorplan, placement, repair
# ----------------------------------------------------------------------------------------------
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------------------------
# clkbuf_8 only and no dummy loads. The stock tree (five clkbuf_16 and clkinv_1 loads for 53
# flops) took the supply bench to 3.406 mA against the 3.4 mA limit at tt.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_8 \
                  -sink_clustering_size 60 -sink_clustering_max_diameter 120
