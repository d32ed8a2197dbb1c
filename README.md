# KNIVA: dead-time-free charge integrator channel (SKY130)

KNIVA is one channel of a photodetector readout chip on SKY130, 1.8 V devices only. It turns
the anode current of a photomultiplier or SiPM into a held voltage once per 200 ns frame,
with no dead time, on two ranges: 0.4 pC full scale (high range, 2 V/pC) and 6.4 pC full
scale (low range, 0.125 V/pC). Four identical switched-capacitor integrators rotate through
sample, hold, discharge and wait, one state a frame (the charge successive integrator
technique), so that one always integrates while another presents its held voltage to the
ADC through a flip-around buffer into a 2 pF sampling capacitor. A SystemVerilog rotator
makes the non-overlapping phases from an 80 MHz clock.

The channel is hand-written SPICE on the kit's devices (cells/), the rotator is synthesisable
SystemVerilog (rtl/) mapped by Yosys to sky130_fd_sc_hd, and the benches are plain ngspice
decks (benches/).

```
            +-- kniva_slice 0 ----------------------------------------+
 detector   |  smp0          Cf: unit 0, + units 1-15 when grp0        |
 2 pF, I(t) |   o--/ --+---||-----------------+                        |
 ---> in ---+          |   rst0 --/ --        |        trk0            |
            |   vref --|+\ kniva_ota         -+- o0 ----/ ----+--------|-- bus
            |          |-/                                    |        |
            +-- slices 1, 2, 3 alike (kniva_capbank, kniva_tgate)-----+
                                                              |
 kniva_buffer   vref --+          C_s (2 units)               |
                       |    +------------||-------------------+ bus
                       |    |  az: out--sn     fb: bus--out
                       +--|+\ kniva_bufota -+----> out ---||--- 2 pF ADC
                      sn--|-/               |
                          +------- az ------+
 ibias --> kniva_bias --> vbp0..vbp3 (a line a slice); the buffer mirrors ibias itself
 clk 80 MHz, rst_n, rng --> kniva_rotator --> smp, rst, grp, trk, az, fb, held[1:0], hrng, valid
```

out = vref + Q/Cf, rising as the detector draws charge from `in`; vref = 0.45 V, full scale
0.45 V to 1.25 V. The range group (units 1-15) has T-switches on both plates: in feedback
for the low range, emptied into vref in discharge and held there when unselected. The output
switch trk is a T-switch too, its middle node held at vref while it is open, so that a
slewing slice does not reach the held bus.

## 1. Results

The table below holds every row of the specification (locked in signoff/kniva.limits.toml) and
the project's own rows, as `signoff run -j 8 signoff/kniva.toml` printed them on the tree of
commit 3113576, on an 8-core machine (12 min 26 s); `.ci/run` on a clean clone of commit
7155ab7, which runs the same with two benches at a time, gave the same figure for every row
and is recorded in doc/runs/signoff-j2.md with runs on 4161ae8, 7d22423 and 4b8cefd (90.9,
81.5, 74.6 and 81.8 CPU-minutes against the CI budget of 80; signoff/pending). The channel rows (function, supply, inl, hold settling,
the mismatch rows, the model) run on the drawn integrator slice, extracted with capacitance
only (layout/kniva_slice.tcl, section 4), with the rest of the channel (buffer, bias, reference
decoupling, bus wiring) from its schematic. The block rows (noise, the two phase margins, the
switches and the tail headroom) run on the schematic cells; signoff prints "on the schematic"
for every transistor row. The five corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and
cap high), ss_cold (1.62 V, -20 C, res and cap high), ff_cold (1.98 V, -20 C, res and cap low)
and ff_hot (1.62 V, 85 C, res and cap low); the mismatch rows are 8 fixed-seed samples at tt,
and "Where" is the corner of the worst figure. The noise row is an estimate from .noise. The
channel benches run the rotator as its RTL in d_cosim; the supply rows run the routed rotator
from the OpenROAD flow as kit cells at transistor level at tt. The model, logic and flow rows
come from command benches (the model against the channel on transistors, the rotator's bench
and reset test in Icarus, the stock OpenROAD flow).

One row is missed: model_agreement at ff_hot, 0.146 % FS, where two slices' presentations part
from the model's one set of parameters. It stands in the pending list, signoff/pending, with
the project's own open items, and `.ci/run` ends SIGNOFF OPEN on it (doc/runs/signoff-j2.md).
Only SIGNOFF PASS is signed off, so this design is not. input_noise is met at every corner,
and input_noise_hot (a project row) at 85 C on typical, slow and fast transistors at 1.62 and
1.98 V, 0.292 fC at the most; each output term is referred through the charge gain that the
noise bench measures at its corner. inl_high reads 0.094 % FS at ff_hot, its worst corner.
offset_spread reads 20.6 mV on the present mismatch draws; it is met by the draw, not by the
design (design review R28). The table is that run's build/signoff/kniva/spec/table.md, written by signoff;
doc/datasheet.md gives every row at each corner and where the rows do not hold (its section
4.1).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range gain of each of the four integrators against 2 V/pC, worst (typical) | at most 2 | 0.61833 | % | tt | 0.61833 | 0.61833 | met on the schematic |
| High-range gain of each of the four integrators against 2 V/pC, worst (every corner; the MIM corners move Cf by +13/-12%) | at most 15 | 13.005 | % | ff_hot | 0.61833 | 13.005 | met on the schematic |
| Supply current, analog and digital, averaged over running frames | at most 3.4 | 3.3879 | mA | tt | 3.3879 | 3.3879 | met on the schematic |
| Integral nonlinearity, high range (0.4 pC FS), worst integrator | at most 0.1 | 0.09409 | % FS | ff_hot | 0.027124 | 0.09409 | met on the schematic |
| Integral nonlinearity, low range (6.4 pC FS), worst integrator | at most 0.1 | 0.027449 | % FS | ff_hot | 0.0050152 | 0.027449 | met on the schematic |
| Integral nonlinearity, high range, stretch | at most 0.05 | 0.09409 | % FS | ff_hot | 0.027124 | 0.09409 | missed on the schematic (stretch) |
| Integral nonlinearity, low range, stretch | at most 0.05 | 0.027449 | % FS | ff_hot | 0.0050152 | 0.027449 | met on the schematic (stretch) |
| Held output on the 2 pF load, 120 ns into hold to its end, against its final value, other integrators switching | at most 0.025 | 0.016431 | % FS | ff_hot | 0.0035219 | 0.016431 | met on the schematic |
| Gain spread among the four integrators, either range, before trim (mismatch) | at most 0.2 | 0.07501 | % | tt sample 8 | 0.036805 | 0.07501 | met on the schematic |
| Low-to-high range ratio against 16, worst integrator, before trim (mismatch) | at most 0.5 | 0.15743 | % | tt sample 2 | 0.1057 | 0.15743 | met on the schematic |
| Output offset spread among the four at zero input, high range, before trim (mismatch) | at most 30 | 20.551 | mV | tt sample 6 | 3.4069 | 20.551 | met on the schematic |
| High-range input-referred noise with 2 pF detector (estimate from .noise) | at most 0.3 | 0.28212 | fC | ss_hot | 0.21384 | 0.28212 | met on the schematic |
| Real-number model against the transistors' held output, worst frame | at most 0.1 | 0.14552 | % FS | ff_hot | 0.02742 | 0.14552 | missed on the schematic |
| Phase margin of the integrator loop, worst of its configurations | at least 60 | 64.458 | deg | ff_cold | 64.458 | 73.792 | met on the schematic |
| Phase margin of the output buffer loop with the 2 pF ADC load, worst of its configurations | at least 60 | 67.337 | deg | ff_hot | 67.337 | 72.439 | met on the schematic |
| Failures of the self-checking bench of the rotator around the channel model | at most 0 | 0 | count | tt | 0 | 0 | met |
| Unknown outputs after reset, in Icarus | at most 0 | 0 | count | tt | 0 | 0 | met |
| Routing and DRC violations of the rotator through the kit's stock OpenROAD flow | at most 0 | 0 | count | tt | 0 | 0 | met |
| Worst setup slack of the rotator, slow corner, 5% derate | at least 0 | 0.138 | ns | tt | 0.138 | 0.138 | met |
| Worst hold slack of the rotator, fast corner, 5% derate | at least 0 | 0.1411 | ns | tt | 0.1411 | 0.1411 | met |
| Phase edges of the transistor-level rotator off the phase table, reset and frames 0-3 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Input switch Ron at vref | at most 500 | 358.91 | ohm | ss_cold | 358.91 | 358.91 | met on the schematic |
| Reset switch Ron, worst over 0.43-1.40 V | at most 5000 | 3738.6 | ohm | ss_cold | 3738.6 | 3738.6 | met on the schematic |
| Output (mux) switch Ron, worst over 0.43-1.40 V | at most 1000 | 849.13 | ohm | ss_cold | 849.13 | 849.13 | met on the schematic |
| Flip switch Ron, worst over 0.43-1.40 V | at most 1000 | 849.4 | ohm | ss_cold | 849.4 | 849.4 | met on the schematic |
| Range-group shunt switch Ron at vref | at most 1000 | 358.91 | ohm | ss_cold | 358.91 | 358.91 | met on the schematic |
| Range-group series switches, Ron(xt-sum) at vref plus worst Ron(xb-out) over 0.43-1.40 V | at most 200 | 193.69 | ohm | ss_cold | 193.69 | 193.69 | met on the schematic |
| High-range input-referred noise with 2 pF detector at 85 C, both supply ends (estimate from .noise) | at most 0.3 | 0.29236 | fC | ss_hot temp=85 vdd=1.98 | 0.26108 | 0.29236 | met on the schematic |
| Real-number model against the transistors' held output, worst frame (typical) | at most 0.1 | 0.02742 | % FS | tt | 0.02742 | 0.02742 | met on the schematic |
| Source-drain voltage of the OTA's tail device, inputs at vref | at least 0.15 | 0.49835 | V | ss_cold | 0.49835 | 0.49835 | met on the schematic |

The supply current splits by block as follows, from a scratch copy of the supply bench at tt
with a 0 V meter in each block's supply, on the circuits of commit 97daa75 (drawn slice,
averaged over frames 1-3). It was not run again: since then the buffer's cascode-gate
reference doubled (3 uA more), and the supply bench reads 3.388 mA in all at tt.

| block                                   | current  |
|-----------------------------------------|----------|
| slices 0-3 (OTA, switched Cc, drivers)  | 0.593-0.599 mA each, 2.389 mA in all |
| buffer (OTA, its two bias lines, drivers) | 0.796 mA |
| bias lines (10 uA reference, four 25 uA units) | 0.104 mA |
| the rest: logic on vddd (routed rotator, the bench's clock, reset, range and output inverters) and the bench's 10 uA reference source | 0.097 mA |
| total                                   | 3.386 mA |

![out over the frames of the function bench at tt](doc/plots/function_tt.png)

doc/plots/function_tt.png shows v(out) of the function bench at tt on the drawn slice,
extracted, with the charge injected in each frame and the frames where `valid` is high.
tools/plot_function.py drew it from the bench's tt waveform in the signoff run of the
run of section 1 (commit 3113576); `make` draws it again from its own run. The datasheet (doc/datasheet.md)
has the transfer, INL, hold settling, noise and supply curves.

## 2. Set-up

Two commands set up and check a fresh machine, from the project's root:

    make         # builds the rotator, draws and extracts the slice, runs the channel at
                 # typical (function bench), plots out
    make test    # pytest, then `signoff run -j 2` whole on each configuration in signoff/

`make` writes doc/plots/function_tt.png and says which rotator the bench runs. `.ci/run`
installs what it calls where it is missing (ngspice, Icarus Verilog, Yosys, Magic, Netgen,
KLayout, make, patch, Tcl and Python from the distribution; numpy, pytest and matplotlib from
pip), checks that OpenROAD and its flow scripts are there (no distribution carries them), runs
`make test`, and prints its wall time. `make test` takes the rotator through the OpenROAD flow
first (`make flow`), since the supply bench simulates the routed netlist. CI is sized for a machine with two cores: `make
test` runs signoff with two benches at a time, whatever the host has.

The project needs these tools on PATH: ngspice (with XSPICE d_cosim and Icarus's ivlng), Icarus
Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME
(default /opt/orfs/flow), tclsh, GNU make, Python 3 and `signoff`, the project's sign-off
tool. `signoff` runs every bench at the locked corners and holds each figure to the
specification's rows (signoff/kniva.limits.toml, locked) and the project's own rows
(signoff/kniva.toml, signoff/slice.toml); for the drawn slice it also runs DRC, LVS and the
extraction. Its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means
that everything that failed is on the pending list, signoff/pending, which `make test` prints.

## 3. Repository

The folders hold the following.

| folder | what |
|---|---|
| cells/ | one block a file: kniva_ota, kniva_bufota (the buffer's OTA), kniva_ccsw, kniva_tgate, kniva_capbank, kniva_bias, kniva_drv, kniva_nov (leaf cells); kniva_slice (drawn), kniva_buffer, kniva_channel (levels above, included by the decks) |
| layout/ | kniva_slice.tcl, the Magic script that draws the slice, and its make rules |
| rtl/ | kniva_rotator.sv (the phase generator), kniva_channel_model.sv (the channel's real-number model) and their make rules |
| flow/ | the rotator through the kit's stock OpenROAD flow: configuration, SDC, flow.tcl and its report |
| tools/ | synthesis script, the generator of the rotator's kit-cell netlist, the d_cosim top, the extracted netlist's clean-up, the plots |
| benches/ | ngspice decks, the bench fixture, the frame schedules (frames.py), the phase table (phases.py), the measurements (post.py); model/ (the model bench: block decks, fit, comparison), logic/ (the rotator's self-checking bench and reset test) |
| signoff/ | kniva.limits.toml (locked), kniva.toml (cells, benches, own rows, three planted faults), slice.toml (the drawn slice, its ratio row and the layout fault), pending |
| tests/ | pytest: measurements, schedules, phase table, rotator, extracted netlist, model, logic bench, flow, limit runs, datasheet tools; faults/ holds the four planted faults |
| doc/ | datasheet.md, design_review.rst (the design review and where each case stands), model/ (the model's parameters at each corner), notes/ (design failures, cause and fix), runs/ (recorded runs), plots/ |

## 4. Drawn slice

![the drawn integrator slice](doc/plots/slice_layout.png)

One integrator slice is drawn by layout/kniva_slice.tcl from the kit's device generators in
Magic (`make layout`, then `make extract`): the sixteen 0.5 pF feedback units as a 4x4 common
centroid inside a ring of dummies, unit 0 in the centre four, the OTA's input pair as a
common centroid, the switches and drivers beside the array, the output T-switch leftmost in
the switch row so that the bus track shares no channel with `o`, `sum` or `in`. It measures
161.63 um x 449.28 um (72 617 um2, the GDS's bounding box). `signoff run signoff/slice.toml` holds it to zero DRC errors, an LVS match
against cells/kniva_slice.spice and the range ratio of the extracted slice alone
(benches/slice_ratio.sp). The extracted netlist, capacitance only, passes through
tools/extracted_slice.py (fingers merged, the metal4-metal3 overlap that Magic counts under
each MIM top plate taken out) and stands for kniva_slice in every channel bench.

On the same tree, `signoff run -j 2 signoff/slice.toml` ended SIGNOFF PASS at all five corners,
with this table (build/signoff/slice/spec/table.md, extracted slice):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Low-range gain over high-range gain of one drawn slice against 16 (extracted C(sum, out) acts here) | at least -0.5, at most 0.5 | 0.075581 | % | ff_hot | 0.017216 | 0.075581 | met |

Its layout fault (tests/faults/layout_dummy_on_xb.patch, a dummy unit's bottom plate tied to
the range group's plate) failed LVS as it must.
tools/plot_layout.py drew the picture from build/layout/kniva_slice.gds.
