# KNIVA: dead-time-free charge integrator channel, SKY130

## 1. Description

KNIVA is one channel of a photodetector readout chip on SKY130, built from 1.8 V devices. It
integrates the anode current of a photomultiplier or SiPM and presents the charge of every
200 ns frame as a held voltage to an ADC, with no dead time between frames. Two ranges cover
0.4 pC (2 V/pC) and 6.4 pC (0.125 V/pC) full scale, close to 87 dB together.

Four identical switched-capacitor integrators (slices) rotate through sample (S), hold (H),
discharge (D) and wait (W), one state a frame, so that one slice always integrates while the
slice sampled in the frame before presents its voltage. A flip-around buffer drives the
presented voltage into the ADC's 2 pF sampling capacitor. The rotator, synthesisable
SystemVerilog on sky130_fd_sc_hd cells, makes every phase from an 80 MHz clock.

```
            +-- slice 0 ---------------------------------------------+
 detector   |  smp0          Cf: unit 0, + units 1-15 when grp0       |
 2 pF, I(t) |   o--/ --+---||-----------------+                       |
 ---> in ---+          |   rst0 --/ --        |        trk0           |
            |   vref --|+\ ota               -+- o0 ----/ ----+-------|-- bus
            |          |-/                                    |       |
            +-- slices 1, 2, 3 alike -------------------------+-------+
                                                              |
                                    C_s (2 units)             |
 vref --[1 us]-- vrefb --+    +---------||--------------------+ bus
                         |    |  az: out--sn     fb: bus--out
                         +--|+\ ota (buffer) ---+----> out ---||--- 2 pF ADC
                        sn--|-/                 |
                            +------- az --------+
 ibias --> bias --> vbp0..vbp3 (a line a slice); the buffer mirrors ibias itself
 clk 80 MHz, rst_n, rng --> rotator --> smp, rst, grp, trk, az, fb, held[1:0], hrng, valid
```

The held output is

    out = vref + Q / Cf + offset

with Cf = 0.5 pF on the high range and 8 pF on the low range, so full scale spans 0.45 V to
1.25 V on either range. Every amplifier input stays at vref (0.45 V): the integrators hold
their summing node there, and the buffer samples the held slice onto C_s in unity feedback
(az) and then flips C_s between its output and its inverting input (fb). The buffer's gain and
offset cancel, and its own reference reaches it through a 1 us filter, so that a slewing
integrator's kick on vref does not reach `out`. Each slice's output switch trk is a T-switch
whose middle node is held at vref while it is open, so that a slewing slice does not reach
the held bus. Each integrator's tail current source takes its slice's bias line through a
filter of its own (time constant 0.6-1.2 us over the corners, in the power-up run of section
3.2 on the extracted slice), so that the line's noise does not move the input pair.

The main figures, worst over the five corners (section 5 gives each row at every corner and
names the run; ff_hot is ff, 1.62 V, 85 C with res and cap low):

| figure | value | limit |
|--------|-------|-------|
| high-range gain, tt | 1.988 V/pC (-0.62 %) | within 2 % of 2 V/pC |
| INL, high range | 0.094 % FS (ff_hot) | 0.1 % FS |
| INL, low range | 0.027 % FS (ff_hot) | 0.1 % FS |
| hold settling, 120 ns into hold | 0.016 % FS (ff_hot) | 0.025 % FS |
| gain spread, range ratio (8 samples) | 0.075 %, 0.157 % | 0.2 %, 0.5 % |
| offset spread (8 samples) | 20.6 mV, on these draws | 30 mV |
| input noise, high range (estimate) | 0.282 fC (ss_hot); 0.292 fC at 85 C, 1.98 V | 0.3 fC |
| supply current, tt | 3.388 mA | 3.4 mA |
| model against transistors | 0.090 % FS (ss_cold); 0.146 % FS at ff_hot, missed | 0.1 % FS |

## 2. Pins

The channel (cells/kniva_channel.spice) has these pins, in its subcircuit's order.

| pin    | direction | domain | function |
|--------|-----------|--------|----------|
| in     | input     | analog | detector node: the detector draws charge from it (2 pF detector capacitance) |
| vref   | input     | analog | 0.45 V reference; decoupled on chip by 8 pF |
| ibias  | input     | analog | 10 uA bias current into the pin, sunk by an nfet diode |
| rng    | input     | vddd   | range of the next samples: 1 low range (6.4 pC), 0 high range (0.4 pC) |
| clk    | input     | vddd   | 80 MHz clock; a frame is 16 ticks |
| rst_n  | input     | vddd   | reset, active low: asynchronous assert, synchronous release; after power-up, low for at least 15 us once vdda, vddd, vref and ibias are at their values (section 3.2) |
| out    | output    | analog | held output into the 2 pF ADC sampling capacitor |
| held1, held0 | output | vddd | index of the slice that `out` presents |
| hrng   | output    | vddd   | range of the presented sample |
| valid  | output    | vddd   | `out` is settled: ticks 10 to 16, from the fifth frame after rst_n's release; it counts frames and does not sense settling (section 3.2) |
| vdda, vssa | supply | analog | 1.8 V analog supply and ground |
| vddd, vssd | supply | digital | 1.8 V supply and ground of the rotator |

## 3. Operation

### 3.1 Phases

Slice k in frame n is in state (n - k) mod 4. Every rotator output comes straight from a
flip-flop and changes on a clock edge, rising or falling, so two phases that must not overlap
are at least half a tick (6.25 ns) apart. The table gives each phase in ticks of its frame.

| signal | high, in ticks | role |
|--------|----------------|------|
| smp[k] | S: 0.5 to 16 | input switch: breaks at the frame edge, makes 6.25 ns later |
| rst[k] | D: 0.5 to 12 | discharges unit 0; opens 50 ns before W |
| lo[k]  | latched from rng at the start of D | range of slice k's next sample |
| grp[k] | lo[k], low in D from 0 to 8.5 | units 1-15 in feedback; low: both plates at vref |
| trk[k] | H: 0.5 to 4 | slice output onto C_s |
| az     | every frame: 0.5 to 3.5 | buffer in unity feedback; opens before trk |
| fb     | every frame: 4.5 to 16 | C_s flipped onto the buffer's output |
| held, hrng | change at tick 0 | index and range of the presented slice |
| valid  | ticks 10 to 16 | `out` settled (from 125 ns) |

The timing diagram below shows the rotator's outputs from reset over frames 0-3 on the low
range, from the supply bench's run of the routed rotator's netlist at transistor level
(the supply bench at tt in the signoff run of section 5).

![rotator outputs](plots/phases.png)

### 3.2 Reset and range

While rst_n is low every slice is in discharge, smp[0] is closed (the detector node stays at
vref), az and fb are closed and every grp is low. After the release slice 0 samples first, and
valid rises in the fifth frame. A change of rng acts on the slice that enters discharge next,
so it takes effect two frames later. The first samples after reset carry the range group's
rejoin and are presented with valid low.

After power-up rst_n must stay low for at least 15 us once vdda, vddd, vref and ibias are at
their values, with clk running. valid counts frames from the release and does not sense
whether the channel has settled: after an earlier release it still rises in the fifth frame,
on samples taken while the buffer's reference filter and the integrators' tail-gate filters
are still charging. The slowest of them settle with time constants of 1.16 us (vrefb) and
1.19 us (the tail gates), both at ss_hot.

The power-up run (doc/runs/startup.md, `make startup` on commit 318420b; the channel from 0 V
with the drawn slice extracted, at all five corners) releases rst_n 15.0 us after the supplies.
Every line then moves by 1.02 uV a frame at most; the first zeros read within 0.1 mV of zeros
3-4 us later, `out` moves by at most 0.13 mV over the valid window, and every valid frame reads
within 0.06 % FS of its charge against the run's own calibration, except the full-scale frames
at ff_hot, 0.17 % FS low at the top of the swing there with either hold. Released at 10 us (the
same run on commit a85324a), the first zeros at ss_hot read 0.23 mV below the later ones
(0.02 mV at 15 us).

## 4. Operating conditions

The rows of section 5 are held over these conditions, and they hold there except where
section 4.1 says they do not.

| parameter | min | typ | max | unit |
|-----------|-----|-----|-----|------|
| vdda, vddd | 1.62 | 1.8 | 1.98 | V |
| temperature | -20 | 27 | 85 | C |
| vref | | 0.45 | | V |
| vref source resistance (bench) | | 50 | | ohm |
| ibias | | 10 | | uA |
| clk | | 80 | | MHz |
| detector capacitance (the sensor's; the benches use a plain capacitor) | | 2 | | pF |
| load on out | | 2 | | pF |
| charge per frame, high range | 0 | | 0.4 | pC |
| charge per frame, low range | 0 | | 6.4 | pC |

The benches drive the detector with a current triangle of 100 ns base centred in its frame;
the settle bench also ends three full-scale frames with a 20 ns pulse at 160-180 ns. Section 8
gives what happens beyond these conditions.

### 4.1 Where the rows do not hold

Every exception below is listed in signoff/pending, and `.ci/run` ends SIGNOFF OPEN on them
(doc/runs/signoff-j2.md).

| condition | rows missed | figure |
|-----------|-------------|--------|
| ff, 1.62 V, 85 C, res and cap low (the corner ff_hot) | model_agreement | 0.146 % FS |

The offset spread depends on the draw as much as on the design: about 7 % of channels are
estimated to exceed 30 mV at the present input-offset sigma (design review R28), so the row is
not guaranteed on other samples; these draws read 20.6 mV. The stretch row inl_high_stretch
(0.05 % FS) is missed at ss_hot (0.051 %) and ff_hot (0.094 %).

## 5. Electrical characteristics

The rows below are the specification's (locked) and the project's own, as
`signoff run -j 8 signoff/kniva.toml` measured them on the tree of commit 3113576 (signoff's
spec/values.csv; `.ci/run` runs the same, doc/runs/signoff-j2.md). The channel rows run on the drawn
integrator slice, extracted with capacitance only, with the buffer, bias and wiring from their
schematics and the rotator as its RTL in d_cosim; the supply rows run the routed rotator as kit
cells at transistor level; the block rows (noise, phase margins, switches, tail) run on the
schematic cells. signoff prints "on the schematic" for every transistor row, the drawn slice's
rows included. The mismatch rows are the worst of 8 fixed-seed samples at tt, and input_noise
is an estimate from .noise. input_noise_hot runs the noise bench at 85 C and at 1.62 and 1.98 V
on the corners' transistors and passives; its cell is the worse of the two supplies. A blank
cell is a corner that the row does not hold.
tools/datasheet_rows.py wrote the table from that run.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit | simulated |
|---|---|---|---|---|---|---|---|---|
| function_typ | ≤ 2 | 0.6183 |  |  |  |  | % | extracted slice |
| function_all | ≤ 15 | 0.6183 | 11.83 | 11.86 | 12.94 | 13 | % | extracted slice |
| supply_current | ≤ 3.4 | 3.388 |  |  |  |  | mA | extracted slice, kit-cell rotator |
| inl_high | ≤ 0.1 | 0.02825 | 0.0513 | 0.03296 | 0.02712 | 0.09409 | % FS | extracted slice |
| inl_low | ≤ 0.1 | 0.005833 | 0.02185 | 0.009499 | 0.005015 | 0.02745 | % FS | extracted slice |
| inl_high_stretch (stretch) | ≤ 0.05 | 0.02825 | 0.0513 | 0.03296 | 0.02712 | 0.09409 | % FS | extracted slice |
| inl_low_stretch (stretch) | ≤ 0.05 | 0.005833 | 0.02185 | 0.009499 | 0.005015 | 0.02745 | % FS | extracted slice |
| hold_settling | ≤ 0.025 | 0.003794 | 0.003522 | 0.008356 | 0.005379 | 0.01643 | % FS | extracted slice |
| gain_mismatch | ≤ 0.2 | 0.07501 |  |  |  |  | % | extracted slice, worst of 8 mismatch samples |
| range_ratio | ≤ 0.5 | 0.1574 |  |  |  |  | % | extracted slice, worst of 8 mismatch samples |
| offset_spread | ≤ 30 | 20.55 |  |  |  |  | mV | extracted slice, worst of 8 mismatch samples |
| input_noise | ≤ 0.3 | 0.2444 | 0.2821 | 0.2351 | 0.2138 | 0.2611 | fC | schematic |
| model_agreement | ≤ 0.1 | 0.02742 | 0.03355 | 0.08993 | 0.06107 | 0.1455 | % FS | model against extracted slice |
| integrator_stability | ≥ 60 | 68.27 | 72.41 | 73.79 | 64.46 | 73.31 | deg | schematic |
| buffer_stability | ≥ 60 | 70.93 | 72.44 | 71.97 | 68.16 | 67.34 | deg | schematic |
| logic_bench | ≤ 0 | 0 |  |  |  |  | count | RTL and model (Icarus) |
| logic_reset | ≤ 0 | 0 |  |  |  |  | count | RTL and model (Icarus) |
| flow_routed | ≤ 0 | 0 |  |  |  |  | count | routed rotator (OpenROAD) |
| flow_setup | ≥ 0 | 0.138 |  |  |  |  | ns | routed rotator (OpenROAD) |
| flow_hold | ≥ 0 | 0.1411 |  |  |  |  | ns | routed rotator (OpenROAD) |
| supply_edges | ≤ 0 | 0 |  |  |  |  | count | extracted slice, kit-cell rotator |
| ron_input | ≤ 500 |  |  | 358.9 |  |  | ohm | schematic |
| ron_reset | ≤ 5000 |  |  | 3739 |  |  | ohm | schematic |
| ron_mux | ≤ 1000 |  |  | 849.1 |  |  | ohm | schematic |
| ron_flip | ≤ 1000 |  |  | 849.4 |  |  | ohm | schematic |
| ron_shunt | ≤ 1000 |  |  | 358.9 |  |  | ohm | schematic |
| ron_series | ≤ 200 |  |  | 193.7 |  |  | ohm | schematic |
| input_noise_hot | ≤ 0.3 | 0.2697 | 0.2924 |  |  | 0.2647 | fC | schematic |
| model_agreement_typ | ≤ 0.1 | 0.02742 |  |  |  |  | % FS | model against extracted slice |
| tail_headroom | ≥ 0.15 |  |  | 0.4984 |  |  | V | schematic |

Every row is met except model_agreement at ff_hot (section 4.1). With that row in
signoff/pending, `.ci/run` ends SIGNOFF OPEN (doc/runs/signoff-j2.md), and only SIGNOFF PASS is
signed off, so this design is not.

The noise row sums five terms in quadrature. The table gives them from the same run
(high range, 2 pF detector, fC rms, estimate). Each term's case has its own bias line, as
every slice has in the channel.

| term | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|------|----|--------|---------|---------|--------|
| sample-phase amplifier | 0.149 | 0.178 | 0.153 | 0.129 | 0.162 |
| handed over on the detector | 0.105 | 0.116 | 0.100 | 0.095 | 0.110 |
| frozen at reset | 0.011 | 0.013 | 0.008 | 0.009 | 0.037 |
| hold (slice amplifier into C_s) | 0.125 | 0.134 | 0.099 | 0.113 | 0.134 |
| buffer | 0.102 | 0.128 | 0.110 | 0.085 | 0.103 |
| total | 0.244 | 0.282 | 0.235 | 0.214 | 0.261 |
| Cf that the bench measures (pF) | 0.500 | 0.564 | 0.564 | 0.440 | 0.440 |

The sample, hold and buffer terms are voltages at the slice or buffer output, referred to the
input through the Cf of the last line: the charge gain that the deck measures in its sample
case, an AC current into the detector node against the slice output at 100 kHz. The same terms
at 85 C (input_noise_hot, same run):

| term | tt, 1.62 V | tt, 1.98 V | ss, 1.62 V | ss, 1.98 V | ff, 1.62 V | ff, 1.98 V |
|------|------------|------------|------------|------------|------------|------------|
| sample-phase amplifier | 0.162 | 0.163 | 0.178 | 0.179 | 0.162 | 0.163 |
| handed over on the detector | 0.112 | 0.114 | 0.116 | 0.120 | 0.110 | 0.112 |
| frozen at reset | 0.018 | 0.019 | 0.013 | 0.013 | 0.037 | 0.039 |
| hold (slice amplifier into C_s) | 0.133 | 0.140 | 0.134 | 0.149 | 0.134 | 0.137 |
| buffer | 0.113 | 0.114 | 0.128 | 0.129 | 0.103 | 0.103 |
| total | 0.264 | 0.270 | 0.282 | 0.292 | 0.261 | 0.265 |

With the bench's 20 points a decade doubled (a copy of the deck, `signoff sim`), the ss, 1.98 V
total reads 0.2926 fC against 0.2924 fC.

The supply current splits by block as follows at tt, from a scratch copy of the supply bench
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

The limit holds at tt only. Over the corners the same bench reads 3.388 mA (tt, the run above),
3.352 mA (ss_hot), 3.283 mA (ss_cold), 3.432 mA (ff_cold) and 3.349 mA (ff_hot), from
`signoff sim` of the supply bench at each other corner on the circuits of commit 3113576 with
the integrators' mirror at W=40, which sets no current.

## 6. Typical characteristics

The transfer and its INL on both ranges, from the inl_high and inl_low benches at tt in the
run of section 5 (drawn slice extracted, each slice's residual from its own least-squares line):

![transfer and INL](plots/transfer_inl.png)

The held output on the 2 pF load at ff_hot, the worst corner, with the other slices switching,
from the settle bench in the same run: full scale and zero in turn, frames 4-11 on the high
range and 12-17 on the low range, frames 10, 12 and 14 ending their full scale in a 20 ns
pulse at 160-180 ns. The slowest frames are the high-range full scales presented after a zero,
which settle along the buffer's flip loop.

![hold settling](plots/settle.png)

The noise terms of section 5 at each corner:

![noise terms](plots/noise_terms.png)

The supply current over the corners, from the supply bench at each corner:

![supply current](plots/supply_corners.png)

## 7. Model and logic

### 7.1 Real-number model

rtl/kniva_channel_model.sv models the channel for chip-level simulation in Icarus, with the
detector current as a real input and the held output as a real output. For slice k sampling
frame n on range r it holds

    v(n) = vref + offset_k(r) + gain_k(r) x [(1 - mu(r)) Q(n) + mu(r') Q(n-1)]

and its output settles with settle_tau from the flip toward v(n) + buf_offset +
az_prev x (out(n-1) - vref); the phases, held, hrng and valid come from the rotator's own RTL.
The model bench fits these parameters at each corner to block simulations of the drawn slice,
extracted, with the buffer and bias, then runs one frame schedule on the channel and on the
model. The parameters below come from its runs in section 5's signoff run; doc/model/ holds
the full tables.

| parameter | tt | ss_hot | ss_cold | ff_cold | ff_hot | unit |
|-----------|----|--------|---------|---------|--------|------|
| high-range gain | 1.986 | 1.761 | 1.762 | 2.256 | 2.254 | V/pC |
| low-range gain | 0.1241 | 0.1101 | 0.1102 | 0.1410 | 0.1409 | V/pC |
| slice offset, high range | 24.47 | 18.10 | 26.11 | 30.93 | 5.04 | mV |
| slice offset, low range | 2.862 | 1.156 | 9.064 | 3.676 | -16.119 | mV |
| share handed over, high range | -0.0627 | -0.1104 | -0.0661 | -0.0439 | -0.0500 | % |
| share handed over, low range | -0.00552 | -0.00663 | -0.00572 | -0.00526 | -0.00769 | % |
| buffer offset | 2.860 | 2.038 | 1.953 | 3.799 | 2.097 | mV |
| settling time constant | 2.604 | 4.172 | 3.206 | 1.002 | 3.021 | ns |
| share of the previous presentation | 0.0133 | 0.0426 | 0.0180 | 0.0058 | 0.0231 | % |

Held outputs of the model and the transistors differ by at most 0.090 % FS at the end of
valid at four corners and by 0.146 % FS at ff_hot, where the presentations of one slice (frames
9 and 13 of the model bench) part from the model's one set of parameters for the four slices
(model_agreement, section 5). The model alone, with the tt parameters of section 5's run, gives
an INL of 0.027 % FS (high) and 0.0043 % FS (low) over 64 levels on each range, and a 10 us
fluorescence-like stream of 202 pulses keeps its charge to 1.4e-8 % (doc/runs/model-records.md,
`make model-linearity`, `make model-stream`).

### 7.2 Rotator

The rotator (rtl/kniva_rotator.sv) is checked in Icarus by a self-checking bench around the
model: every rule of the phase table at every clock edge (1041 checks a run), a range change
and rst_n asserted mid-run, and 236 held outputs against the injected charge. A reset test
fails on any unknown output. Both read 0 failures in section 5's run.

The stock OpenROAD flow takes the project's synthesis of the rotator to a routed block on
sky130hd (242 cells besides taps and fill, 53 of them flip-flops, a clock tree of five clkbuf_8), with slow
(ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 % derate on an
80 MHz clock. Its figures in the same run are these.

| figure | value | unit |
|--------|-------|------|
| routing, DRC, antenna and open-net violations | 0 | count |
| worst setup slack, slow corner | 0.138 | ns |
| worst hold slack, fast corner | 0.141 | ns |

The supply bench simulates that routed netlist at transistor level. Over 12 frames the routed
rotator alone put no edge off the phase table at ss_cold or ff_cold
(doc/runs/rotator-kit-12frames.md, section 4).

## 8. Limits of use

The channel was run outside CI at the edges of its use, at tt on the drawn slice extracted
(doc/runs/limits.md, `make limits` on commit 1c3dd49, the DC stream again at a finer step
before the output T-switch). They were not run again on the present slice and buffer. The
table sums up what they showed.

| case | result |
|------|--------|
| constant current across frame edges, both ranges | charge kept: the total reads +0.088 % (high) and +0.019 % (low); each frame within 0.052 % FS (high) and 0.025 % FS (low), held values within 0.06 mV frame to frame (0.25 ns step, reltol 1e-4) |
| 1 pC and 2.5 pC in 20 ns on a frame edge, low range | kept within 0.03 % over the frames |
| 5 pC in 20 ns on a frame edge, low range | -8.2 % over the two frames, 4 % lost; `in` falls to -0.61 V |
| 2x and 10x full scale in one frame | the frame reads about 1.5 FS with valid high; the next frame reads +46 mV up to saturation; the high range is back within 0.1 % FS after 4-5 frames |
| 2 us clock stop | no error: every frame reads right from the restart |
| rst_n asserted mid-run | reset state at once; valid returns in the fifth frame, every valid frame right |

Charge that arrives in the 6.25 ns gap at a frame edge waits on the detector's 2 pF. Past
about 2.5 pC in the gap the detector node falls below -0.3 V, junctions and off gates
conduct, and charge leaks into other slices. The channel has no over-range flag. Both wait for
the range comparator's rework, beyond this specification.

The runs of the specification's crossings (doc/runs/crossings.md, schematic, the circuits of
commit 3113576) meet every row that they run: input_noise reads 0.290 fC at the most (ff,
85 C, 1.62 V, passives high; 0.295 fC there at 1.98 V), inl_high 0.079 % FS and hold settling
0.0133 % FS. The integrator keeps 63.0 deg and the buffer 62.3 deg at ss, -20 C, 1.62 V with
the passives low. Every open item is listed in signoff/pending.

## 9. Layout

One integrator slice is drawn in Magic by layout/kniva_slice.tcl from the kit's device
generators: the sixteen 0.5 pF feedback units as a 4x4 common centroid inside a ring of
dummies, the OTA's input pair as a common centroid, and the switches and drivers beside the
array. It measures 161.63 um x 449.28 um (72 617 um2). `signoff run signoff/slice.toml` holds it to zero DRC
errors, an LVS match and the range ratio of the extracted slice alone (+0.017 % to +0.076 %
against 16 over the five corners in `signoff run -j 2 signoff/slice.toml` on the tree of
section 5, SIGNOFF PASS). The integrator's tail-gate filter (a 16 um long lvt nfet) sits in
the tail's row and its cascode-gate MIM (66 x 7.5 um) in the cascode's row. The output T-switch sits leftmost in the switch row, so that the bus
track shares no channel with `o`, `sum` or `in`; the extracted C(o, bus) across the open
switch is 0.053 fF. The buffer, bias and the channel's wiring are not drawn.

![the drawn slice](plots/slice_layout.png)
