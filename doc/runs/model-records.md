# Long records on the channel model

## 1. Runs

Both records run on kniva_channel_model alone in Icarus 13, with the parameters that the
model bench fitted at tt in `signoff run -j 8 signoff/kniva.toml` on the tree of commit 3113576
(doc/model/params_tt.md holds them), through the make targets of
rtl/model.mk, which read a run's build/signoff/kniva/spec/model/tt/model_params.txt
(MODEL_RUN names the run):

    make model-linearity
    make model-stream

Each took under 10 s. The figures below are the model's, not the transistors'.

## 2. Linearity, 64 levels on each range

Each slice takes the 64 levels 0 to full scale in its own shuffled order (fixed seed), 256
frames on the high range and then 256 on the low range after a range change, and a per-slice
least-squares line is fitted to its held outputs. The model is linear, so what is left is the
scatter that the handed-over share and the previous presentation leave with a shuffled order.

| range | worst slice INL | unit |
|---|---|---|
| high (0.4 pC FS) | 0.0273 | % FS |
| low (6.4 pC FS) | 0.0043 | % FS |

On the high range the handed-over share (mu_hi = -0.063 %) stands nearly alone beside the
previous presentation's share of +0.013 %; on the low range mu_lo is -0.006 % and az_prev
+0.013 %. On the parameters of commit 19b27e0 (mu_hi
-0.064 %, az_prev +0.047 %) the same record read 0.0097 and 0.0238 % FS. With every memory
term at zero both figures fall below 1e-7 % FS (ideal parameters, on commit 19b27e0).

## 3. Fluorescence-like stream, 10 us

202 exponential pulses (1 ns rise, 25 ns decay) with Poisson arrivals at 20 per us and
exponentially distributed charges with a mean of 15 fC (fixed seed), on the high range, from
frame 4 for 10 us (54 frames, none over full scale). Each held output is read back to charge
with the model's own gain, offsets and previous-presentation term and set against the charge
that the detector delivered in its frame.

| figure | value |
|---|---|
| charge in, frames 4-57 | 2.95096 pC |
| charge read back | 2.95096 pC |
| balance | -1.4e-8 % |
| worst frame, read back against delivered | 0.030 % FS |
| rms over frames | 0.012 % FS |

The charge is conserved: what a frame leaves on the detector, and what arrives in the gap,
appears in the next frame. The worst frame's 0.030 % FS is the part of a pulse that crosses a
frame edge in the 0.05 ns between the edge and the input switch's break, plus the handed-over
share; with ideal parameters it is 0.031 % FS, all of it the edge (on commit 19b27e0).
