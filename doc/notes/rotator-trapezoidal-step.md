# Kit-cell rotator at ss_cold: the wrong slice came from the integration, not a race

**Seen in:** benches/rotator_kit.sp (the synthesised rotator alone, 210 kit cells, reset and
frames 0-11) at ss_cold with the trapezoidal rule and a 1 ns maximum step: 143 edges off
the phase table. Up to frame 2 every edge was on the table; at the rising edge that starts
frame 2 tick 15 (787.5 ns) the frame counter stepped to 3 a tick early, so from then on
every phase belonged to the next slice (smp3 made at tick 15.5, trk3 in place of trk2,
held 3 in frame 3). This is the failure that the first cut's function bench showed at
ss_cold ("frame 3 presents held index 3"), there with a 2 ns maximum step.

**Cause:** the simulator's time step. On the inner nets the clock at the flops (clk_i)
crossed mid-supply at 787.84 ns, tick_0 at 788.60 ns, and the frame flop st_2 (a dfstp_1)
took its new D at 790.11 ns, 2.27 ns after its clock edge, in a ramp drawn between two
time points about 1 ns apart. The frame counter's D changes only after tick_0 does, so the
flop captured a value that arrived about 1.2 ns after the clock edge, which no latch in the
kit does at any corner: with the kit's Liberty at ss, -40 C, 1.60 V that path has a hold
slack of 1.65 ns (0.56 ns at ff, -40 C, 1.95 V; OpenSTA, ideal clock). The same deck
cut to 1 us gave 0 edges off over frames 0-3 with a 0.1 ns maximum step (trapezoidal), and
with Gear at the 1 ns step; there tick_0 moved 0.67 ns and st_2 0.69 ns after clk_i, and
Gear's 57 edge delays were within 79 ps of the 0.1 ns run's. The likely mechanism is the
trapezoidal rule's ringing on a latch's weakly held node when the step grows after an edge;
at ss_cold the edges are slowest and the step grew inside the master latch's closing.

Neither the clock buffer nor the release is racing. In the 0.1 ns run at ss_cold, clk_i
follows the clk port by 0.18-0.19 ns. rst_n rises 0.26 ns before the falling edge that
clocks rel2, whose D (rel1) is still 0 then. rel2 (run_r) rises 1.09 ns after its falling
edge and 5.1 ns before the first free rising edge; rel3 (run_f) rises 0.71 ns after its
rising edge and 5.6 ns before the falling-edge flops' first edge. With the kit's Liberty at
the slow corner (ideal clock), recovery slack is 4.1 ns, removal slack 6.2 ns, the worst
setup slack 2.8 ns (rel2 into the range flops' enable, half a tick) and the worst hold slack
between flops 0.89 ns (0.27 ns at the fast corner). rel2 drives 30 reset and set pins,
rel3's D and four gates from a dfrtn_1, so its transition is 1.69 ns at the slow Liberty
corner, past the cells' 1.5 ns limit: that is for the flow to repair (its timing rows judge
the routed netlist), and is not what failed here.

**Fix:** the bench integrates with Gear (`.options method=gear`) and keeps the 1 ns maximum
step; the RTL and the netlist generator are unchanged. The 12-frame runs at ss_cold,
ff_cold and tt are in doc/runs/rotator-kit-12frames.md.

**Then:** the supply bench (benches/supply.sp, in CI at tt) runs the same kit cells with the
trapezoidal rule and a 2 ns maximum step. It reads edges_off = 0 at tt (idd 2.786 mA,
`signoff sim signoff/kniva.toml supply --corner tt` at commit a34125a), but the hazard is
the same, and a bench that runs the kit-cell rotator at another corner should use Gear or a
finer step. Without the clock buffer, the same netlist under Gear at ff_cold also kept all
180 edges (0.353-0.636 ns), so the first cut's skipped tick there was most likely the same
artefact; the whole channel with a 2 ns step was not run again.
