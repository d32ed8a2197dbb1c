# Power-up with rst_n held, then released

## 1. Run

The channel starts from 0 V: vdda and vddd (each through 0.5 ohm), vref (through 50 ohm) and
the 10 uA into ibias rise from 0 in 10 ns, from an operating point with every source at 0 V
and no initial condition on any node. The clock runs from t = 0. rst_n, through two kit
inverters on vddd, is low from t = 0 until 15 018.75 ns, 15.009 us after the ramp's end and
18.75 ns before a tick 0, as after the first reset in the channel benches. The detector is the
plain 2 pF capacitor. After the release the high range takes 25 frames r0-r24: zeros r0-r7,
0.75 FS triangles r8-r11 (the calibration), full-scale triangles r12-r15 and zeros r16-r24.
Every analog block is transistors, the integrator slice is the drawn one extracted with
capacitance only, and the rotator runs as its RTL in d_cosim. Its bridges drive the phase
lines at their reset levels from t = 0, before vddd is up; the slices' own drivers, on vdda,
pass them on as vdda rises.

The deck is doc/runs/limits/startup.sp and its detector doc/runs/limits/det_startup.inc. The
figures come from `python3 doc/runs/limits/limits.py startup`, which reads the frames as the
limit runs do (doc/runs/limits.md, section 1): each slice's offset from r4-r7 and its gain
from r8-r11, and a frame's charge as (held - offset) / gain. One command runs it at the
specification's five corners, two at a time:

    make startup     (signoff sim doc/runs/limits/limits.toml startup --corner tt,ss_hot,...)

The figures below are those of `make startup` on commit 318420b, outside CI, at a 2 ns maximum
step and the default reltol. The five corners took 502 s together (20.0 us simulated each).
The same deck with rst_n released 10 us after the ramp (commit a85324a, 10.009 us, frames from
10 037.5 ns) is the comparison in section 4.

## 2. The lines while rst_n is low

For each line the table gives the time after the ramp's end from which it stays within 1 mV of
its level just before the release (2 ns before), and its move over the last frame before the
release.

| line | what it is | tt | ss_hot | ss_cold | ff_cold | ff_hot | last frame, worst |
|------|------------|----|--------|---------|---------|--------|-------------------|
| vref | the pin, 8 pF on chip | 0.34 us | 0.34 us | 0.36 us | 0.33 us | 0.32 us | 0.000 uV |
| ibias | the bias pin (nfet diode) | 0.14 us | 0.14 us | 0.15 us | 0.14 us | 0.14 us | 0.000 uV |
| vbpb, vbpl | the buffer's bias lines | 0.28 us | 0.28 us | 0.31 us | 0.28 us | 0.26 us | -0.008 uV |
| vbp0 | slice 0's bias line | 3.00 us | 4.11 us | 2.38 us | 2.26 us | 3.56 us | -0.022 uV |
| o0 | slice 0's output in discharge | 1.97 us | 3.15 us | 1.77 us | 1.54 us | 6.55 us | -0.063 uV |
| vbpt0-3 | each slice's tail gate, after its filter | 5.96 us | 8.81 us | 4.43 us | 4.22 us | 7.53 us | -1.02 uV |
| vcp0 | slice 0's cascode gate | 5.98 us | 8.79 us | 4.44 us | 4.25 us | 7.53 us | 1.00 uV |
| vrefb | the buffer's reference, after its filter | 5.47 us | 7.02 us | 6.65 us | 4.15 us | 4.38 us | 0.19 uV |
| out | held output, in reset | 5.47 us | 7.03 us | 6.65 us | 4.16 us | 4.41 us | 0.19 uV |

The worst moves are at ss_hot, o0's at ff_hot. Two filters set the time. vrefb follows vref
through 250 kohm and 4 pF, and each tail gate follows its slice's bias line through the lvt
nfet of kniva_ota. Their time constants (vbpt0_tau_us and vrefb_tau_us, from each line's
moves over 4-5 us and 5-6 us) are these:

| corner | tail gate | vrefb |
|--------|-----------|-------|
| tt | 0.81 us | 0.90 us |
| ss_hot | 1.19 us | 1.16 us |
| ss_cold | 0.59 us | 1.10 us |
| ff_cold | 0.57 us | 0.68 us |
| ff_hot | 1.04 us | 0.72 us |

The tail gate is slowest at 85 C; vrefb follows the resistor and capacitor corners. The slice's output in discharge at ff_hot follows its tail
gate, since at 85 C the tail current moves the input pair's offset.

## 3. The frames after the release

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|--------|----|--------|---------|---------|--------|
| first frame whose presentation has `valid` high | r3 | r3 | r3 | r3 | r3 |
| its held value (a zero) | 0.47725 V | 0.47008 V | 0.47794 V | 0.48459 V | 0.45702 V |
| r0, presented with `valid` low | +2.65 fC | +2.10 fC | +2.04 fC | +3.22 fC | +1.85 fC |
| every valid frame, worst error | -0.033 % FS | -0.058 % FS | -0.020 % FS | +0.028 % FS | -0.171 % FS |
| full-scale frames r12-r15, worst error | -0.013 % | -0.050 % | -0.016 % | -0.010 % | -0.171 % |
| zeros r3-r7 against each slice's zero in r20-r23 | -0.034 mV | -0.018 mV | -0.032 mV | -0.055 mV | -0.095 mV |
| `out` from 120 ns into a valid frame to its read point, worst | -0.012 mV | -0.010 mV | -0.005 mV | -0.020 mV | -0.127 mV |
| `valid` while rst_n is low | low | low | low | low | low |

`valid` rises with the fifth frame after the release, which presents r3. The first valid frame
and those after it read as a settled channel does. The zeros that follow the full-scale frames
carry some of them (r17-r19 read up to 0.11 fC high, and at ff_hot slice 0's zero r20 still
reads 0.07 mV above r21-r23), so the drift figure's worst is the channel's memory of the sample
before, which the INL benches measure. `out`'s move over the valid window at ff_hot, 0.127 mV,
is the hold settling of a settled channel at that corner (the hold_settling row, 0.016 % FS).
At ff_hot the full-scale frames read 0.17 % low against the calibration at 0.75 FS, at this
hold and at 10 us alike: that is the top of the swing at 1.62 V and 85 C, not the start-up.
The INL row, against a best-fit line over the whole range, reads 0.094 % FS there.

## 4. Released at 10 us

The same deck with rst_n released 10.009 us after the ramp, at the same five corners:

| figure | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|--------|----|--------|---------|---------|--------|
| vbpt0, last frame before the release | -1.88 uV | -67.4 uV | -0.03 uV | -0.02 uV | -19.5 uV |
| vrefb, last frame before the release | 1.61 uV | 14.3 uV | 9.35 uV | 0.07 uV | 0.12 uV |
| zeros r3-r7 against each slice's zero in r20-r23 | -0.036 mV | -0.232 mV | -0.031 mV | -0.055 mV | -0.194 mV |
| `out` over the valid window, worst | -0.012 mV | -0.010 mV | +0.006 mV | -0.020 mV | -0.127 mV |
| every valid frame, worst error | -0.032 % FS | -0.047 % FS | -0.020 % FS | +0.028 % FS | -0.168 % FS |

At the cold corners and tt the two holds agree within 0.002 mV, so what is left there is the
settled channel. At 85 C the tail gates were still moving at 10 us, and the first zeros read
0.23 mV (ss_hot) and 0.19 mV (ff_hot) below the later ones, about the hold-settling limit
(0.2 mV); at 15 us that falls to 0.018 and 0.095 mV, of which ff_hot's is the memory of
section 3. The datasheet (section 3.2) takes 15 us. No hold between 10 and 15 us was run.
