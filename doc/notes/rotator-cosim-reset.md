# Rotator in d_cosim: outputs were not in reset at the operating point

**Seen in:** a scratch run of benches/rotator_cosim.spice (the rotator's RTL in ngspice's
d_cosim with Icarus) at tt, clk from a pulse through two kit inverters, rst_n low until
181.25 ns. At t = 0 every output was 0 V, az, fb, smp0 and rst0-3 included, where the reset
state has them at vdd; they took their reset values only at 6.57 ns, 0.3 ns after the first
falling clock edge. With the channel around it, the operating point would have had every
switch open and sn, bus and out floating (design review R7).

**Cause:** two things. (1) d_cosim writes 0 to the Verilog inputs before the RTL's
processes wait on them, so an rst_n that is low from time 0 never falls, and the flops'
asynchronous reset never acts; they are unknown until a clock edge samples rst_n low.
(2) d_cosim's outputs are 0 in the operating point and until the logic first changes them,
whatever the logic says.

**Fix:** the Icarus image's top (tools/rotator_cosim.sv) holds the RTL's rst_n high until the
inactive region of time 0 and then lets it fall, so the reset acts at time 0; and it sends the
bits that are high in reset (smp0, rst0-3, az, fb) out inverted, which the subcircuit turns
back with XSPICE digital inverters (1 ps). d_cosim's all-zero outputs at the operating point
are then the reset state. The rerun showed every output at its reset level at t = 0 and every
edge after it where the phase table puts it.

A dac_bridge with its levels swapped (out_low = vdd, out_high = 0) would invert too, but a
small test deck showed it switching in 0.08 ps instead of its 100 ps ramp, so it is not used.
