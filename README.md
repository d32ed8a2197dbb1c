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
                       +--|+\ kniva_ota ----+----> out ---||--- 2 pF ADC
                      sn--|-/               |
                          +------- az ------+
 ibias --> kniva_bias --> vbp (all five OTAs)
 clk 80 MHz, rst_n, rng --> kniva_rotator --> smp, rst, grp, trk, az, fb, held[1:0], hrng, valid
```

out = vref + Q/Cf, rising as the detector draws charge from `in`; vref = 0.45 V, full scale
0.45 V to 1.25 V. The range group (units 1-15) has T-switches on both plates: in feedback
for the low range, emptied into vref in discharge and held there when unselected.

## 1. Results

The table below holds every row of the specification (locked in signoff/kniva.limits.toml) and
the project's own rows, as `signoff run signoff/kniva.toml` printed them in a run of `.ci/run`
on a clean clone of commit 3182948 with an empty HOME, on an 8-core machine (signoff with two
benches at a time, 32 min; CI wall time 32 min 27 s; doc/runs/signoff-j2.md). Every figure is
from the schematic: nothing is drawn yet, so no row is held on an extracted layout. The corners
are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold (1.62 V, -20 C, res and
cap high) and ff_cold (1.98 V, -20 C, res and cap low); the mismatch rows are 8 fixed-seed
samples at tt, and "Where" is the corner of the worst figure. The noise row is an estimate from
.noise. The channel benches run the rotator as its RTL in d_cosim; the supply row comes from
the supply bench, which runs the rotator as its synthesised kit cells at transistor level at
tt.

That run ended SIGNOFF OPEN: every row that failed or was not measured is on the pending list,
signoff/pending, with its reason. Missed are inl_high at ss_hot (1.27 % FS) and at ff_cold
(0.100 %), and input_noise at ss_hot (0.318 fC); not measured are the rows of the parts not
built yet (the model, the rotator's logic bench and its flow). Only SIGNOFF PASS is signed off,
so this first cut is not. The table is that run's build/signoff/kniva/spec/table.md, written by
signoff.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-range gain of each of the four integrators against 2 V/pC, worst (typical) | at most 2 | 0.36875 | % | tt | 0.36875 | 0.36875 | met on the schematic |
| High-range gain of each of the four integrators against 2 V/pC, worst (every corner; the MIM corners move Cf by +13/-12%) | at most 15 | 14.736 | % | ss_hot | 0.36875 | 14.736 | met on the schematic |
| Supply current, analog and digital, averaged over running frames | at most 3.4 | 2.7859 | mA | tt | 2.7859 | 2.7859 | met on the schematic |
| Integral nonlinearity, high range (0.4 pC FS), worst integrator | at most 0.1 | 1.2653 | % FS | ss_hot | 0.040696 | 1.2653 | missed on the schematic |
| Integral nonlinearity, low range (6.4 pC FS), worst integrator | at most 0.1 | 0.035264 | % FS | ff_cold | 0.010574 | 0.035264 | met on the schematic |
| Integral nonlinearity, high range, stretch | at most 0.05 | 1.2653 | % FS | ss_hot | 0.040696 | 1.2653 | missed on the schematic (stretch) |
| Integral nonlinearity, low range, stretch | at most 0.05 | 0.035264 | % FS | ff_cold | 0.010574 | 0.035264 | met on the schematic (stretch) |
| Held output on the 2 pF load, 120 ns into hold to its end, against its final value, other integrators switching | at most 0.025 | 0.019393 | % FS | ff_cold | 0.011368 | 0.019393 | met on the schematic |
| Gain spread among the four integrators, either range, before trim (mismatch) | at most 0.2 | 0.19519 | % | tt sample 1 | 0.11201 | 0.19519 | met on the schematic |
| Low-to-high range ratio against 16, worst integrator, before trim (mismatch) | at most 0.5 | 0.3886 | % | tt sample 8 | 0.31587 | 0.3886 | met on the schematic |
| Output offset spread among the four at zero input, high range, before trim (mismatch) | at most 30 | 22.626 | mV | tt sample 1 | 9.9242 | 22.626 | met on the schematic |
| High-range input-referred noise with 2 pF detector (estimate from .noise) | at most 0.3 | 0.31805 | fC | ss_hot | 0.24799 | 0.31805 | missed on the schematic |
| Real-number model against the transistors' held output, worst frame | at most 0.1 |  | % FS |  |  |  | not measured |
| Phase margin of the integrator loop, worst of its configurations | at least 60 | 62.811 | deg | ff_cold | 62.811 | 83.099 | met on the schematic |
| Phase margin of the output buffer loop with the 2 pF ADC load, worst of its configurations | at least 60 | 62.024 | deg | ff_cold | 62.024 | 67.489 | met on the schematic |
| Failures of the self-checking bench of the rotator around the channel model | at most 0 |  | count |  |  |  | not measured |
| Unknown outputs after reset, in Icarus | at most 0 |  | count |  |  |  | not measured |
| Routing and DRC violations of the rotator through the kit's stock OpenROAD flow | at most 0 |  | count |  |  |  | not measured |
| Worst setup slack of the rotator, slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the rotator, fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Phase edges of the transistor-level rotator off the phase table, reset and frames 0-3 | at most 0 | 0 | count | tt | 0 | 0 | met on the schematic |
| Input switch Ron at vref | at most 500 | 358.91 | ohm | ss_cold | 358.91 | 358.91 | met on the schematic |
| Reset switch Ron, worst over 0.43-1.40 V | at most 5000 | 3738.6 | ohm | ss_cold | 3738.6 | 3738.6 | met on the schematic |
| Output (mux) switch Ron, worst over 0.43-1.40 V | at most 1000 | 849.4 | ohm | ss_cold | 849.4 | 849.4 | met on the schematic |
| Flip switch Ron, worst over 0.43-1.40 V | at most 1000 | 849.4 | ohm | ss_cold | 849.4 | 849.4 | met on the schematic |
| Range-group shunt switch Ron at vref | at most 1000 | 358.91 | ohm | ss_cold | 358.91 | 358.91 | met on the schematic |
| Range-group series switches, Ron(xt-sum) at vref plus worst Ron(xb-out) over 0.43-1.40 V | at most 200 | 193.69 | ohm | ss_cold | 193.69 | 193.69 | met on the schematic |
| Source-drain voltage of the OTA's tail device, inputs at vref | at least 0.15 | 0.48734 | V | ss_cold | 0.48734 | 0.48734 | met on the schematic |

![out over the frames of the function bench at tt](doc/plots/function_tt.png)

doc/plots/function_tt.png shows v(out) of the function bench at tt (schematic), with the
charge injected in each frame and the frames where `valid` is high. tools/plot_function.py
drew it from the bench's tt waveform in a run of `make` on the tree of commit 3182948; `make`
draws it again from its own run.

## 2. Set-up

Two commands set up and check a fresh machine, from the project's root:

    make         # builds the rotator, runs the channel at typical (function bench), plots out
    make test    # pytest, then `signoff run -j 2` whole on each configuration in signoff/

`make` writes doc/plots/function_tt.png and says which rotator the bench runs. `.ci/run`
installs what it calls where it is missing (ngspice, Icarus Verilog, Yosys, make and Python
from the distribution; numpy, pytest and matplotlib from pip), runs `make test`, and prints
its wall time. CI is sized for a machine with two cores: `make test` runs signoff with two
benches at a time, whatever the host has.

The project needs these tools on PATH: ngspice (with XSPICE d_cosim and Icarus's ivlng), Icarus
Verilog, Yosys, GNU make, Python 3 and `signoff`, the project's sign-off tool. `signoff`
runs every bench at the locked corners and holds each figure to the specification's rows
(signoff/kniva.limits.toml, locked) and the project's own rows (signoff/kniva.toml). Its last
line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which `make test` prints.

## 3. Repository

The folders hold the following.

| folder | what |
|---|---|
| cells/ | one block a file: kniva_ota, kniva_tgate, kniva_capbank, kniva_bias, kniva_drv (leaf cells); kniva_nov, kniva_slice, kniva_buffer, kniva_channel (levels above, included by the decks) |
| rtl/ | kniva_rotator.sv and its make rules |
| tools/ | synthesis script, the generator of the rotator's kit-cell netlist, the d_cosim top, the plot |
| benches/ | ngspice decks, the bench fixture, the frame schedules (frames.py), the phase table (phases.py), the measurements (post.py) |
| signoff/ | kniva.limits.toml (locked), kniva.toml (cells, benches, own rows), pending |
| tests/ | pytest: measurements, schedules, phase table, rotator |
| doc/ | design_review.rst (the design review and where each case stands), notes/ (design failures, cause and fix), runs/ (recorded runs), plots/ |
