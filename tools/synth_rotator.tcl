# ==============================================================================================
# synth_rotator.tcl  kniva_rotator to sky130_fd_sc_hd, typical Liberty
# ==============================================================================================
# Run from the project's root (yosys -c tools/synth_rotator.tcl).

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set out [expr {[info exists ::env(ROTATOR_OUT)] ? $::env(ROTATOR_OUT) : "build/rotator"}]
set lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set top kniva_rotator
file mkdir $out

yosys read_liberty -lib $lib
yosys read_slang rtl/kniva_rotator.sv --top $top
yosys hierarchy -check -top $top
# ABC by its command name, so that Yosys starts one yosys-abc a run on a script file. Given its
# own yosys-abc it keeps one running behind readline instead, and that stalls for good on a
# command line over 80 columns when TERM is dumb or unset.
set abc_exe yosys-abc
yosys synth -flatten -top $top -noabc
yosys abc -exe $abc_exe
yosys opt -fast
# Flops: rising edge with or without reset or set, falling edge with reset only. A falling-edge
# flop that resets to 1 (az) becomes a reset-to-0 one between inverters, not a rising-edge flop
# on an inverted clock.
yosys dfflegalize -cell {$_DFF_NN0_} 01 {t:$_DFF_N*}
yosys dfflibmap -liberty $lib
# no power-domain (lpflow) or probe cells, as in the kit's OpenROAD platform
yosys abc -exe $abc_exe -liberty $lib -dont_use {sky130_fd_sc_hd__lpflow_*} -dont_use {sky130_fd_sc_hd__probe*}
yosys opt_clean
# constants from tie cells
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# a buf_2 on every port bit, since each phase drives a wire and a switch's local driver
yosys iopadmap -bits -outpad sky130_fd_sc_hd__buf_2 A:X
yosys opt_clean
yosys rename -enumerate
yosys check -assert -noinit
yosys tee -o $out/synth.stat stat -liberty $lib
yosys write_json $out/$top.json
yosys write_verilog -noattr -noexpr $out/$top.v
