# Channel benches at a quarter of their step: what the simulator's error is worth

## 1. Runs

Design review R29 asks whether the channel figures are larger than the simulator's error, and
R32 that it be decided bench by bench. Each channel bench ran once at its worst corner at its
own setting (maximum step 2 ns, ngspice's default reltol 1e-3) and once at a quarter of that
step with reltol 1e-4 (0.5 ns), on the same tree. The setting's run is `signoff sim
signoff/kniva.toml BENCH --corner C`; the fine run is a copy of the deck that signoff wrote for
it, with only its `tran` line and `.options klu reltol=1e-4` changed, run by plain ngspice with
signoff's own .spiceinit and read by the bench's own post-processing. The model bench's fine
run is benches/model/model.tcl with the same two changes in both of its decks (block.sp and
channel.sp). A bench whose figure moves by more than a tenth of its margin to the limit must
run at the finer setting in CI.

Tree: commit 5e7de9a with these uncommitted changes, and no others: the settle bench's late
aggressors (design review R23: benches/frames.py, benches/det_settle.inc, benches/post.py,
benches/settle.sp), the plain 2 pF detector in every bench (R25: benches/channel_fixture.spice,
benches/model/block.sp, the headers of the channel decks), the noise bench's own bias lines
(R27: benches/noise.sp, not run here), and the fifth corner ff_hot in
signoff/kniva.limits.toml and signoff/slice.toml. The slice is the drawn one extracted with
capacitance only (the single output gate of 5e7de9a, not R23's T-switch), whose device
counts signoff matched against
5e7de9a's schematic; the buffer, bias and wiring are their schematics. The rotator runs as its
RTL in d_cosim. One core a run, two runs at a time, on a machine shared with other
simulations; the times are ngspice's wall time alone (signoff adds about 12 s a run of netlist
checks), for the model bench the sum of its two decks.

## 2. Figures

| bench    | corner         | figure (row, limit)            | at its setting | fine      | difference | margin   | > margin/10 | time, setting | time, fine |
|----------|----------------|--------------------------------|----------------|-----------|------------|----------|-------------|---------------|------------|
| function | ff_cold        | gain_err_pct (function_all, 15 %) | 12.785 %    | 12.782 %  | -0.003     | 2.215    | no          | 27 s          | 47 s       |
| inl_high | ss_hot         | inl_pct (inl_high, 0.1 % FS)   | 0.02812        | 0.02832   | +0.00019   | 0.0719   | no          | 76 s          | 116 s      |
| inl_low  | ss_hot         | inl_pct (inl_low, 0.1 % FS)    | 0.04810        | 0.04766   | -0.00044   | 0.0519   | no          | 85 s          | 150 s      |
| inl_low  | ss_hot         | inl_pct (inl_low_stretch, 0.05 % FS) | 0.04810  | 0.04766   | -0.00044   | 0.0019   | yes         |               |            |
| settle   | ss_cold        | settle_pct (hold_settling, 0.025 % FS) | 0.03030 | 0.03060  | +0.00030   | -0.0053 (missed) | no   | 48 s          | 75 s       |
| mismatch | tt, sample 1   | gain_spread_pct (gain_mismatch, 0.2 %) | 0.1124 | 0.1083   | -0.0041    | 0.0876   | no          | 110 s         | 152 s      |
| mismatch | tt, sample 1   | offset_spread_mv (offset_spread, 30 mV) | 25.805 | 25.802  | -0.003     | 4.195    | no          |               |            |
| mismatch | tt, sample 2   | ratio_err_pct (range_ratio, 0.5 %) | 0.0896     | 0.0883    | -0.0013    | 0.410    | no          | 91 s          | 158 s      |
| model    | ff_cold        | err_pct (model_agreement, 0.1 % FS) | 0.0473    | 0.0612    | +0.0139    | 0.0527   | yes         | 39 s          | 73 s       |

Margins are taken from the figure at the bench's setting. Sample 1 is the worse of the two
mismatch draws for gain spread and offset spread, sample 2 for the range ratio. The settle
figure is set at ss_cold by frame 16 (a centred low-range full scale beside a held low-range
zero) at both settings; the late aggressors read 0.0288 and 0.0293 % FS. The row is missed at
both; the move is under a tenth of the 0.0053 % FS by which it misses, and under a tenth of the
margin that R23's T-switch would leave (about 0.0078 % FS read on copies of the netlist). The
memory figures, which have no row, move by as little: inl_high 0.0504 to 0.0518 %, inl_low
0.0836 to 0.0840 %, the model's memory_hi_pct -0.042 to -0.045 %.

The model bench moves by a quarter of its margin. Its two halves add: with the block
simulation fine and the channel at 2 ns it reads 0.0525 % FS, with the block at 2 ns and the
channel fine 0.0560 % FS, so both decks need the finer setting.

## 3. What CI runs

The model bench runs at 0.5 ns and reltol 1e-4 in both decks (benches/model/block.sp and
benches/model/channel.sp): 73 s against 39 s a corner here, about 1.9 times. The inl_low
stretch goal (0.05 % FS) lies within the simulator's error at ss_hot, 0.0481 against 0.0477,
and is not decided by either setting. Every other bench of section 2 moved by less than a
tenth of its margin on that tree.

## 4. Settle on the present design

The output T-switch (design review R23) and the buffer's own OTA cell with split bias lines
(kniva_bufota, doc/notes/buffer-flip-bias-kick.md) moved the settle bench's worst corner to
ff_hot, 0.0021 % FS inside its limit, so the settle bench was run again there at both
settings. The setting's run is `signoff sim signoff/kniva.toml settle --corner ff_hot` on the
working tree of this record (commit 5e7de9a with the T-switch slice drawn and extracted, the
new buffer, the benches above); the fine run is a copy of its deck with the two changes of
section 1.

| bench  | corner | figure (row, limit)                    | at 2 ns   | at 0.5 ns, reltol 1e-4 | difference | margin  | > margin/10 | time, fine |
|--------|--------|----------------------------------------|-----------|------------------------|------------|---------|-------------|------------|
| settle | ff_hot | settle_pct (hold_settling, 0.025 % FS) | 0.02295   | 0.02251                | -0.00044   | 0.00205 | yes         | 97 s       |

The frame that sets it is frame 5 at both settings (a centred high-range full scale presented
after a zero); the late aggressors read 0.0026 and 0.0025 % FS, the az residual 728 and
729 uV. The move is a fifth of the margin, so the settle bench runs at 0.5 ns and reltol
1e-4 in CI too (benches/settle.sp), about 1.6 times its time at 2 ns.

## 5. Figures near their limits on commit 3113576

The figures of commit 3113576 that sit within a tenth of their limit were run again at a finer
setting on the same tree: each a copy of the project with only the bench's step changed, run by
`signoff sim` at the figure's corner.

| bench    | corner                 | figure (row, limit)                      | at its setting | finer  | finer setting |
|----------|------------------------|------------------------------------------|----------------|--------|---------------|
| inl_high | ff_hot                 | inl_pct (inl_high, 0.1 % FS)             | 0.0941         | 0.0940 | 0.5 ns maximum step (from 2 ns) |
| model    | ss_cold                | err_pct (model_agreement, 0.1 % FS)      | 0.0899         | 0.0897 | 0.25 ns in both decks (from 0.5 ns) |
| model    | ff_hot                 | err_pct (model_agreement, 0.1 % FS), missed | 0.1455      | 0.1445 | 0.25 ns in both decks |
| noise    | ss_hot, 85 C, 1.98 V   | qn_fc (input_noise_hot, 0.3 fC)          | 0.2924         | 0.2926 | 40 points a decade (from 20) |

None moves by a tenth of its margin.
