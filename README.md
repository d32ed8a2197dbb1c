# KNIVA: dead-time-free charge integrator channel (SKY130)

KNIVA is one channel of a photodetector readout chip on SKY130, 1.8 V devices only. It turns
the anode current of a photomultiplier or SiPM into a held voltage once per 200 ns frame,
with no dead time, on two ranges: 0.4 pC full scale (high range, 2 V/pC) and 6.4 pC full
scale (low range, 0.125 V/pC). Four identical switched-capacitor integrators rotate through
sample, hold, discharge and wait, one phase a frame (the charge successive integrator
technique), so that one always integrates while another presents its held voltage to the
ADC through a flip-around buffer into a 2 pF sampling capacitor. A SystemVerilog rotator
makes the non-overlapping phases from an 80 MHz clock.

The whole channel is hand-written SPICE on the kit's devices (cells/), the rotator is
synthesisable SystemVerilog (rtl/) mapped by Yosys to sky130_fd_sc_hd, and the benches are
plain ngspice decks (benches/).

## Block diagram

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

## Results
RESULTS_TABLE

## Set-up

Two commands on a fresh machine, from the project's root:

    make         # builds the rotator, runs the channel at typical (function bench), plots out
    make test    # pytest, then `signoff run` whole on each configuration in signoff/

`make` writes docs/plots/function_tt.png: out over the frames, with the injected charges.
`.ci/run` installs the Python packages the project imports (numpy, pytest, matplotlib),
checks that each tool it calls is there, runs `make test`, and prints its wall time.

Tools the project needs (on PATH): ngspice (with XSPICE d_cosim and Icarus's ivlng), Icarus
Verilog, Yosys, GNU make, Python 3 and `signoff`, the project's sign-off tool. `signoff`
runs every bench at the locked corners (tt; ss_hot; ss_cold; ff_cold) and holds each figure
to the specification's rows (signoff/kniva.limits.toml, locked) and the project's own rows
(signoff/kniva.toml). Its last line is the verdict: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which `make test` prints.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file: kniva_ota, kniva_tgate, kniva_capbank, kniva_bias, kniva_drv (leaf cells); kniva_nov, kniva_slice, kniva_buffer, kniva_channel (levels above, included by the decks) |
| rtl/ | kniva_rotator.sv and its make rules |
| tools/ | synthesis script, the generator of the rotator's kit-cell netlist, the d_cosim top, the plot |
| benches/ | ngspice decks, the bench fixture, the frame schedules (frames.py), the measurements (post.py) |
| signoff/ | kniva.limits.toml (locked), kniva.toml (cells, benches, own rows), pending |
| tests/ | pytest: measurements, schedules, rotator |
| docs/ | review.md (design review R1-R14 and where each stands), notes/ (design failures, cause and fix), plots/ |
