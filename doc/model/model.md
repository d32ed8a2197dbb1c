# KNIVA channel model

## 1. Equations

kniva_channel_model (rtl/kniva_channel_model.sv) has the channel's pins, with the detector
current `iin` (A, positive out of `in`) and the held output `out` (V) as real ports. Its phases
come from the rotator itself (instance u_rotator), so held, hrng and valid are the rotator's.

The charge Q(n) of frame n is the integral of `iin` from one input break to the next, so the
charge of the 6.25 ns gap, which waits on the detector, goes to the slice that samples next.
Slice k, sampling frame n on range r, holds

    v(n) = vref + offset_k(r) + gain_k(r) x [(1 - mu(r)) Q(n) + mu(r') Q(n-1)]

where r' is the range of frame n-1's sample and mu is the share of a frame's charge still on the
detector at the break (design review R15). From the flip at tick 4.5 the output settles with the
time constant settle_tau toward

    out(n) = v(n) + buf_offset + az_prev x (out(n-1) - vref)

in which az_prev is the share of the previous presentation that the auto-zero leaves on sn
(design review R5), and during az it returns to vref.

## 2. Parameters

The parameter file (+kniva_model=FILE) holds one parameter a line, `name value`, in SI units;
`#` starts a comment. A suffix _s0 to _s3 sets one slice. Without the file the model takes its
typical defaults.

| name | meaning | unit |
|---|---|---|
| vref | reference | V |
| gain_hi, gain_lo | gain of each range | V/C |
| offset_hi, offset_lo | slice offset at the held output, zero charge | V |
| mu_hi, mu_lo | share handed over to the next slice | fraction |
| buf_offset | step of the flip-around buffer | V |
| settle_tau | settling of out into the 2 pF load | s |
| az_prev | share of the previous presentation | fraction |

## 3. Parameters of each corner

The model bench (benches/model/, signoff bench `model`) simulates slice 0 and slice 1 of the
drawn slice, extracted, with the buffer and bias lines from their schematics, under the
rotator's phase table as ideal sources. A least-squares fit of section 1's equations to their
held outputs gives the parameters. Both slices are one netlist at a corner without mismatch, so
the four slices take the same values, and the model keeps a value for each slice for a
measured or trimmed channel. The same bench then runs the channel on transistors, the rotator
in d_cosim, and the model in Icarus on one detector current, and prints the worst difference of
the held outputs at the end of valid as err_pct.

The tables params_tt.md, params_ss_hot.md, params_ss_cold.md, params_ff_cold.md and params_ff_hot.md are written
by that bench in its own run and copied here by `make model-params`.
