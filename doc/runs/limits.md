# Limit runs of the channel: edges, overload, clock stop, reset

## 1. Runs

Design review R9 asks what the channel does at the edges of its normal use: a constant current
across frame edges, a fast pulse on a frame edge, an overloaded frame, a stopped clock and a
reset in mid-run. Each case is one plain ngspice deck under doc/runs/limits/, run once at tt
(1.8 V, 27 C) outside CI. Every analog block is transistors, the integrator slice is the drawn
one extracted with capacitance only (build/extracted/kniva_slice.bench.spice), and the rotator
runs as its RTL in d_cosim, as in the channel benches. The buffer takes vref through its own
filter of 250 kohm and 4 pF (1 us). Every figure below is therefore from the extracted slice,
with the buffer, bias and wiring from their schematics. One command reruns all five, two at a
time, and leaves each run's figures in build/limits/RUN.log and its table of frames in
build/limits/RUN/spec/RUN/tt/frames.txt:

    make limits      (signoff sim doc/runs/limits/limits.toml RUN --corner tt --out build/limits/RUN)

The figures are those of `make limits` on commit 1c3dd49 (every file the decks use as in that
commit), at tt, with the extracted slice, except those of section 2: the DC stream runs at a
0.25 ns maximum step with reltol 1e-4 (the other runs at 2 ns and the default 1e-3), and its
figures are from one run of that deck on commit 5e7de9a with the bench changes that followed
it (the detector a plain 2 pF capacitor, design review R25), the slice extracted from that
commit's layout. The runs and their wall time (one core each, two at a time, with other
simulations sharing the machine: 0.24-0.33 minutes per simulated microsecond in the run at
1c3dd49, 0.35 for the stream's own run at 0.25 ns) are these:

| run       | deck                        | simulated | run time | what it feeds                              |
|-----------|-----------------------------|-----------|----------|--------------------------------------------|
| stream    | doc/runs/limits/stream.sp   | 11.0 us   | 232 s    | 0.5 FS a frame as a constant current, both ranges; 0.25 ns step |
| edge      | doc/runs/limits/edge.sp     | 7.8 us    | 152 s    | five triangles centred on frame edges, low range |
| overload  | doc/runs/limits/overload.sp | 11.0 us   | 196 s    | 2 FS and 10 FS in one frame, both ranges, then zeros |
| clockstop | doc/runs/limits/clockstop.sp| 7.8 us    | 112 s    | clk held low for 2 us, 0.05 FS a frame    |
| reset     | doc/runs/limits/reset.sp    | 5.8 us    | 88 s     | rst_n low for two frames, 0.5 FS a frame  |

The clock stop and the reset need sources of their own, so every deck includes
doc/runs/limits/limits_fixture.spice, the channel fixture with a gated clock and a reset that
can fall again, in place of benches/channel_fixture.spice. The detector currents are generated
by doc/runs/limits/limits.py (`python3 doc/runs/limits/limits.py inc` writes
doc/runs/limits/det_RUN.inc), and the same script reads each run's waveform.

Each run starts from reset with twelve frames that calibrate every slice on its range: four
warm-up zeros, four zeros that give each slice's offset and four 0.75 FS triangles in the
middle of the frame that give its gain. A frame's charge read is its held value (on `out`,
0.25 ns before the end of the frame that presents it) less the slice's offset, over its gain.
The charge in is the detector current integrated from the frame's tick 0 to the next tick 0,
since the 6.25 ns gap after each edge belongs to the slice that samples next. The
specification's INL limit, 0.1 % FS (0.8 mV at `out`), is the bar for a frame that reads
right.

## 2. DC stream across frame edges

A constant current of 0.5 FS a frame (1 uA on the high range, 16 uA on the low range) runs for
12 frames on each range, after the calibration. The table gives the charge read against the
charge in.

| figure                                          | high range  | low range   |
|-------------------------------------------------|-------------|-------------|
| charge in, 12 frames and the two after          | 2.4000 pC   | 38.400 pC   |
| charge read over the same frames                | 2.4021 pC   | 38.407 pC   |
| total, read against in                          | +0.088 %    | +0.019 %    |
| frames 2-12 of the stream, worst error          | +0.052 % FS | +0.025 % FS |
| frames 2-12 of the stream, mean error           | +0.042 % FS | +0.005 % FS |
| frames 2-11, held value frame to frame          | within 0.06 mV | within 0.01 mV |
| first frame of the stream                       | -1.18 % FS  | -0.22 % FS  |
| first frame after the stream                    | +1.24 % FS  | +0.28 % FS  |
| lowest `in` during the stream                   | 0.444 V     | 0.392 V     |

Charge in equals charge out across the frame edges. Every frame inside the stream reads its
charge within 0.052 % FS on the high range and 0.025 % FS on the low range, and the sum over
the stream reads 0.088 % high on the high range, the small gain difference between a constant
current and the calibration's triangle: the high range's frames read a steady 0.042 % FS high
on average, and what is left of the spread is each slice's own calibration (one zero and one
triangle), since the held value moves by at most 0.06 mV from frame to frame. The same deck at
the benches' 2 ns step and reltol 1e-3 reads 0.078 % FS at worst on the high range, because the
held values of the stream's second and third frames move by 0.49 and 0.25 mV: the
frame-to-frame scatter at that step is mostly numerical (design review R29). The first frame of
a stream reads 4.7 fC short (high range) and the frame after the stream's end reads the same
5.0 fC extra. That charge is the integrator's tracking error while its output ramps (`in` sits
2.4 mV below its level in a zero frame, 4.8 fC on the detector's 2 pF), which the detector
carries into the next frame. It is handed over, never lost. In the run at 1c3dd49, over the
6.25 ns gap `in` fell by
4.5 mV on the high range and by 49 mV on the low range, well above the -0.3 V where junctions
open; the lowest `in` of the 0.25 ns run is the same to 1 mV.

## 3. Fast pulse on a frame edge

Five triangles on the low range are centred on the tick 0 of frames 14, 19, 24, 29 and 34
(design review S1). Half of each lands before the edge and belongs to frame n-1, half after it
and belongs to frame n. The table gives the charge read in the two frames, the charge that
shows in frame n+1 (a zero frame, sampled by the slice that waits during the gap), the lowest
`in`, and how far `out` moved in the last 15 ns of the frame before the edge.

| pulse            | frame n-1 | frame n  | pair, against in | frame n+1 | all three | lowest `in` | `out`, end of frame |
|------------------|-----------|----------|------------------|-----------|-----------|-------------|---------------------|
| 1 pC in 20 ns    | 0.421 pC  | 0.579 pC | +0.015 %         | 0.0003 pC | +0.05 %   | +0.203 V    | +0.002 mV           |
| 2.5 pC in 20 ns  | 0.934 pC  | 1.566 pC | +0.002 %         | 0.0007 pC | +0.03 %   | -0.221 V    | -0.015 mV           |
| 5 pC in 20 ns    | 1.891 pC  | 2.701 pC | -8.17 %          | 0.207 pC  | -4.02 %   | -0.613 V    | -0.004 mV           |
| 6.4 pC in 5 ns   | 2.515 pC  | 2.550 pC | -20.9 %          | 0.561 pC  | -12.1 %   | -0.814 V    | -0.30 mV            |
| 5 pC in 20 ns    | 1.891 pC  | 2.700 pC | -8.19 %          | 0.207 pC  | -4.04 %   | -0.613 V    | -0.004 mV           |

Up to 2.5 pC in 20 ns the charge is kept. The slice that samples before the edge cannot follow
the pulse's steep rise, so part of the first half (0.08-0.32 pC) is still on the detector's
2 pF when the input switch opens and goes to the next frame. The pair then reads the whole
charge within 0.02 %, and `in` stays above -0.3 V. The 5 pC pulse of design review S1 reads
4.59 pC over its two frames, 8.2 % short, and its gap takes `in` to -0.61 V. Of the 0.41 pC
that the pair misses, 0.21 pC is read in frame n+1, whose slice waits during the gap. Its input
switch, gate at 0 V with `in` at -0.6 V, conducts from its sum node into `in`, so the charge is
counted in the wrong frame. The other 0.20 pC (4.0 % of the pulse) is lost, into the junctions
of every device on `in` and into the slice in discharge, whose reset switch closes its loop. A
6.4 pC pulse in 5 ns loses 12 % and puts 0.56 pC into frame n+1. The repeat on other slices
(frames 33 and 34) agrees with the first 5 pC pulse within 0.03 %, so the loss does not depend
on the slice.

The held output no longer drops on a fast pulse, as it did in the first record of these runs
(the note "Fast pulse on a frame edge: charge lost and vref pulled"). The sampling slice's input
pair kicks vref on the pulse's steep rise before the edge, but the buffer takes vref through its
own filter (the note "Hold settling on the low range: the sampling slice's slew reaches `out`",
Fix), so the kick no longer reaches `out`. Over the last 15 ns before the edge `out` moves by
0.015 mV or less for the 20 ns pulses, and by -0.30 mV (0.04 % FS, within the INL limit) for
6.4 pC in 5 ns. What carries those 0.30 mV was not run apart (the deck does not save vref). The held
values of frames 17, 22, 27 and 32 in the frame table, read at the start of the next pulse,
agree: -0.0001, -0.00001, -0.0024 and +0.00002 pC. The same note holds the cause and the mend of
the charge lost at the edge.

## 4. 2x and 10x full scale, then zeros

One mid-frame triangle of 2 FS and one of 10 FS on each range (0.8 and 4 pC high, 12.8 and
64 pC low) are each followed by zero frames. The table gives the overloaded frame's held value,
the first zero frame after it (the next slice), the overloaded slice's own next zero, the
number of frames after the overload until every later zero reads within 0.1 % FS and within
30 mV of its slice's zero before the overload, and the lowest `in`.

| case       | overloaded frame | next frame  | own next zero | frames to 0.1 % FS | to 30 mV | lowest `in` |
|------------|------------------|-------------|---------------|--------------------|----------|-------------|
| high, 2x   | 1.677 V          | +167 mV     | +1.01 mV      | 4                  | 1        | 0.405 V     |
| high, 10x  | 1.675 V          | +1200 mV    | +0.90 mV      | 5                  | 2        | -0.245 V    |
| low, 2x    | 1.679 V          | +46 mV      | +0.08 mV      | 1                  | 1        | -0.118 V    |
| low, 10x   | 1.678 V          | +1207 mV    | +0.10 mV      | 2                  | 1        | -0.779 V    |

An overloaded frame reads 1.675-1.679 V on either range whatever its charge, 150-153 % of the
span, and `valid` stays high, so the ADC cannot tell 2x from 10x or from 1.5x. Once the
integrator's output reaches its rail near 1.69 V, its sum node no longer holds `in` at vref,
and the rest of the pulse's charge stays on the detector's 2 pF and passes to the next slice
at the frame edge. After 2 FS on the high range the next frame, a zero, reads +167 mV (83 fC,
21 % FS). After 10 FS the next frame is overloaded in turn and the one after reads +906 mV
(frame 18). On the low range 2 FS spills +46 mV (0.37 pC) into the next frame, and 10 FS
overloads it and leaves +5.2 mV in the one after. The overloaded high-range slice's own next
zero reads 0.90-1.01 mV high (0.11-0.13 % FS), and the zeros of the other slices within
1.7 mV, so on the high range the zeros read within the INL limit only from the fifth frame
after 2 FS and the sixth after 10 FS. The low range is within it from the second and third.
The note "Overload: a saturated frame reads 1.5 FS and spills into the next" holds the cause
and what a mend would be.

## 5. 2 us clock stop and restart

A constant 0.1 uA (0.05 FS a frame) runs on the high range while clk is held low from
3557.75 ns, 1.5 ns after the falling edge of tick 12.5 of frame 16, for 2 us (160 ticks), and
then runs again in phase. The table gives what the channel does.

| figure                                              | value        |
|-----------------------------------------------------|--------------|
| stopped frame: charge in (its 200 ns and the 2 us)  | 0.2200 pC    |
| stopped frame: charge read                          | 0.2198 pC (-0.08 %) |
| held output during the stop                         | 0.5164 V, moves +21 uV in 2 us |
| `valid` during the stop                             | high         |
| `in` during the stop                                | 0.45045-0.45047 V |
| frames after the restart, worst error               | +0.031 % FS  |
| frames after the restart until right               | 0            |

With the clock stopped every phase stands where the last edge left it. The sampling slice keeps
its input switch closed and integrates the whole 2 us, so `in` stays at vref and the stretched
frame reads its 11 frames' charge within 0.08 %. The held slice and the buffer hold frame 15's
value on `out` within 21 uV (0.003 % FS), and `valid`, high from tick 10, stays high through
the stop, which is right for the value it marks. What moves `out` by those 21 uV was not run
apart. Every frame after the restart reads right. A stop longer than the charge that the
sampling slice can hold (about 4 us at this current, 0.46 pC to 1.40 V) would overload that
frame as in section 4.

## 6. rst_n asserted mid-run

rst_n falls at tick 7.3 of frame 16, during a constant current of 0.5 FS a frame on the high
range, and rises two frames later at 3781.25 ns, 18.75 ns before a tick 0, as it does after the
first reset. The frames after the release are r0, r1, and so on. The table gives what the
channel does.

| figure                                                   | value        |
|----------------------------------------------------------|--------------|
| phases off their reset level, mid-reset (18 phases, held, valid) | 0    |
| `valid` during reset                                     | low          |
| `out` during reset                                       | 0.461 V      |
| lowest `in`, reset and the two frames after              | 0.444 V      |
| first frame whose presentation has `valid` high          | r4           |
| frame r0                                                 | -0.45 % FS (0.1982 pC of 0.2000) |
| frames r1-r8, worst error                                | +0.046 % FS  |

The reset state is reached at once: smp0, rst0-3, az and fb high, every other phase, held and
valid low. The detector current flows through slice 0's closed input and reset switches, so
the charge of frames 15 and 16 is dropped and `in` stays at vref. After the release slice 0
samples first, as after power-up, and `valid` rises with the fifth frame after the release
(r4, which presents r3's sample). Frame r0 reads 1.8 fC short, the start of a stream as in
section 2, and is presented with `valid` low. Frames r1-r8 read as the frames inside the
stream of section 2 do, so every frame presented with `valid` high reads right.

## 7. What the runs show

The channel keeps charge across its frame edges for a constant current on both ranges and for
pulses of up to 2.5 pC in 20 ns, holds `out` within 0.30 mV through a fast pulse on a frame
edge, stops and restarts its clock without error, and comes out of a mid-run reset in the
rotator's five frames. Two cases fail, each with its note:

| case                                    | figure                                     | note |
|-----------------------------------------|--------------------------------------------|------|
| 5 pC in 20 ns on a frame edge, low range | 8.2 % short over the two frames, 4.0 % lost, 0.21 pC in the next frame; `in` -0.61 V | Fast pulse on a frame edge: charge lost and vref pulled |
| 2x and 10x full scale                   | 1.675-1.679 V whatever the charge, `valid` high; the next frame reads +46 mV to saturation; high range within 0.1 % FS only after 4-5 frames | Overload: a saturated frame reads 1.5 FS and spills into the next |

None of the runs was repeated at another corner.
