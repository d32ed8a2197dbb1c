# Kit-cell rotator over 12 frames at ss_cold, ff_cold and tt

## 1. Run

The synthesised rotator (build/rotator/kniva_rotator.spice from `make rotator`: 210
sky130_fd_sc_hd cells, 53 flops, one clkbuf_16 on every flop's clock) runs alone at
transistor level in benches/rotator_kit.sp: the clock (80 MHz) and rst_n through kit
inverters as in the channel fixture, rst_n rising at 181.25 ns so that frame 0 starts at
200 ns, rng held at the low range so that grp moves too, each phase line on its slice's or
the buffer's switch driver (kniva_drv) and 20 fF of wire, held, hrng and valid on kit
inverters. It runs from reset to the end of frame 11 (2.61 us) with a 1 ns maximum step and
saves the 22 phase lines and the clock, release, tick and frame nets.
`python3 benches/post.py rotator_kit` counts the edges off the phase table (the
architecture's, written out in benches/phases.py; an edge matches when it comes within 3 ns
after its clock edge) and prints the matched edges' delays after the table's clock edge.

The bench is not part of CI. It was run with `signoff sim` through a scratch configuration
that includes signoff/kniva.limits.toml, takes signoff/kniva.toml's [library] and adds one
bench:

    [[bench]]
    name    = "rotator_kit"
    deck    = "benches/rotator_kit.sp"
    post    = "python3 benches/post.py rotator_kit"
    minutes = 60

    signoff sim build/wip/rotator.toml rotator_kit --corner CORNER

The RTL and the netlist generator are those of commit bc2cec8 in every run. "Before" is the
deck with ngspice's default trapezoidal rule; "after" is the deck of commit 4352abc, which
differs only by `.options method=gear`.

## 2. Figures

The table below gives the edge count over reset and frames 0-11 (180 edges on the table),
and the delay of the matched edges after the table's clock edge (the source clock, ahead of
the two kit inverters and the clkbuf_16).

| run    | integration    | corner  | edges off | edges matched | delay after clock edge | run time |
|--------|----------------|---------|-----------|---------------|------------------------|----------|
| before | trapezoidal    | ss_cold | 143       | 107           | 0.867-1.656 ns         | 21.0 min |
| before | trapezoidal    | ff_cold | 0         | 180           | 0.416-0.737 ns         | 27.5 min |
| after  | Gear           | ss_cold | 0         | 180           | 0.786-1.429 ns         | 29.5 min |
| after  | Gear           | ff_cold | 0         | 180           | 0.356-0.671 ns         | 30.8 min |
| after  | Gear           | tt      | 0         | 180           | 0.478-0.878 ns         | 22.7 min |

Two shorter runs of the same deck, cut to 1 us (reset and frames 0-3), at ss_cold: with the
trapezoidal rule and a 0.1 ns maximum step, 0 edges off, 57 matched, 0.854-1.412 ns (18.8
min); with Gear at the 1 ns step, 0 off, 57 matched, 0.833-1.411 ns, every delay within
79 ps of the 0.1 ns run (11.1 min). One more run with Gear at ff_cold took the clkbuf_16
out of the same netlist (every flop's clock pin on the clk port, as in the first cut that
skipped a tick at ff_cold): 0 edges off, 180 matched, 0.353-0.636 ns (26.2 min).

The table below gives the inner nets' edges at mid-supply, from the after runs, against the
clock at the flops (clk_i).

| net   | edge                               | ss_cold                  | ff_cold                  |
|-------|------------------------------------|--------------------------|--------------------------|
| clk_i | after the clk port                 | 0.187 ns                 | 0.078 ns                 |
| rst_n | before the falling edge at 181.6 ns | 0.25 ns                  | 0.13 ns                  |
| rel1  | after its rising edge              | 0.33 ns                  | 0.16 ns                  |
| rel2  | after its falling edge             | 1.19 ns, 5.0 ns before the first free rising edge | 0.62 ns, 5.6 ns before it |
| rel3  | after its rising edge              | 0.74 ns, 5.5 ns before the first free falling edge | 0.39 ns, 5.9 ns before it |
| tick, frame | after frame 0's first edge   | 0.43-0.51 ns             | 0.18-0.23 ns             |

## 3. What it shows

The ss_cold failure of the before run is the one that the first cut's function bench
recorded: at the rising edge that starts frame 2 tick 15 (787.5 ns) the frame counter
stepped a tick early, and every later frame presented the next slice. On the inner nets the
frame flop st_2 took its new D 2.27 ns after clk_i, while the D itself changes only after
tick_0 (0.76 ns after clk_i). Neither the kit's latches nor the logic allow that: the path
has 1.65 ns of hold slack in the kit's slow Liberty, the 0.1 ns and Gear runs keep st_2 still
at that edge, and they give the same edge delays within 79 ps. The failure is the
trapezoidal integration at a 1 ns step, not a race between the clock and the release or the
counter (doc/notes/rotator-trapezoidal-step.md). The release runs half a tick ahead of the
flops that it frees at both corners (5.0 ns or more).

With Gear the kit-cell rotator keeps the phase table over 12 frames at ss_cold, ff_cold
and tt. The edges come 0.36-1.43 ns after the source clock's edges, well inside the 6.25 ns
of the tightest non-overlap. The netlist needed no change, so the channel's RTL and its
tests are as before.

Without the clock buffer the netlist also keeps the table at ff_cold under Gear, so the
first cut's skipped tick there was most likely the same artefact; it was seen in the whole
channel with a 2 ns step, which was not run again. Not run: any corner besides these three;
the flow's routed netlist and its slack rows, which do not exist yet.

## 4. The flow's routed netlist

The same run was repeated at ss_cold and ff_cold on the rotator as the OpenROAD flow builds it:
build/flow/kniva_rotator.spice from `make flow` (flow/flow.tcl, the project's synthesis into
the stock sky130hd flow, 242 kit cells with a clock tree of five clkbuf_8 and the flow's hold
and port buffers; the flow's own figures at the slow and fast corners: setup slack 0.138 ns,
hold slack 0.141 ns, no routing or DRC violation). The netlist carries no wiring
capacitance. The deck was a scratch copy of benches/rotator_kit.sp with that netlist included
in place of the Yosys one and without the inner nets' saves, whose names the flow changes
(the tree's nets replace clk_i). It ran with Gear at the 1 ns step, through the same kind of
scratch configuration, on the tree of commit 970b5d8 with uncommitted changes (the flow's
files among them), two runs side by side on a loaded machine.

The table below gives the figures of these runs, counted as in section 2.

| netlist    | corner  | edges off | edges matched | delay after clock edge | run time |
|------------|---------|-----------|---------------|------------------------|----------|
| flow, routed | ss_cold | 0       | 180           | 0.950-1.592 ns         | 47.2 min |
| flow, routed | ff_cold | 0       | 180           | 0.435-0.706 ns         | 49.5 min |

The routed rotator keeps the phase table over 12 frames at both corners. Its edges come
0.16 ns later than the Yosys netlist's at ss_cold and 0.04-0.08 ns later at ff_cold, most
likely the clock tree's two levels of clkbuf_8 against one clkbuf_16, and stay inside the 3 ns edge window and far inside
the 6.25 ns of the tightest non-overlap. Not run: tt and the hot corners on this netlist, and
any run with the routed wiring's capacitance.
