# Rotator netlist: one internal net was SPICE's ground

**Seen in:** a scratch run of the synthesised rotator (build/rotator/kniva_rotator.spice) at
transistor level, tt, clk through two kit inverters, 6 frames after reset. The Icarus tests of
the RTL passed, and so did the synthesised Verilog netlist in Icarus with the kit's cell
models, but in ngspice smp2, rst0 and trk1 toggled at every clock edge through frame 2 and
hrng was wrong from frame 2 on.

**Cause:** tools/rotator_spice.py named each internal net after its Yosys name, made
SPICE-safe. After `rename -enumerate` Yosys's nets are public and called `_0_`, `_1_`, ...,
which became the bare node numbers 0, 1, ...; node 0 is ground. The xnor2 that computes
smp2's next value drove ground, so smp2's rising-edge flop always loaded 0 XOR its partner.
(Bare numbers 1, 2, ... were distinct nets, so only `_0_` failed.)

**Fix:** a net keeps its RTL name only if that name starts with a letter; every other net is
`n<bit>`. tests/test_rotator.py has the case (test_generator_never_names_a_net_0) and checks
that no node of the real netlist starts with a digit. The rerun's edges matched the phase
table.
