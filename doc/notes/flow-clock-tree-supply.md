# Flow: the stock clock tree took the supply row over its limit

**Seen in:** the supply bench at tt on the flow's first routed netlist (`signoff sim` of
benches/supply.sp with the flow's netlist in place of the Yosys one): idd_ma = 3.4058 against
the 3.4 mA limit, edges_off = 0. The same bench on the Yosys netlist with its one clkbuf_16
read 3.3685 mA.

**Cause:** the stock clock tree. For 53 flops the tree builder placed a clkbuf_16 at the root
and one at each of four leaves, and clkinv_1 cells as dummy loads to balance them. Every one
of them switches at 80 MHz, and the clock is most of the rotator's current: OpenSTA's power
report at typical (no wires, 2 % input activity) put the tree at 0.130 mW of 0.393 mW. The
output buffers that timing repair sizes up to buf_12 switch only at the phases' edges and
cost little.

**Fix:** flow/config.mk gives the tree builder clkbuf_8 alone and no dummy loads (CTS_ARGS).
The tree is then five clkbuf_8 (0.066 mW in the same report), the slack rows still hold
(setup 0.138 ns at the slow corner, hold 0.141 ns at the fast one, 5 % derate), and the supply
bench reads 3.3843 mA with edges_off = 0 (9 min 35 s on one core). The margin to the limit
is 16 uA.
