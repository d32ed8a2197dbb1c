# The function bench's run time: kit cells at transistor level

## Seen
The first function bench (rotator as 210 synthesised sky130_fd_sc_hd cells at transistor
level, channel on transistors) took 7 min 16 s for the first 0.5 us at tt; the whole 2.8 us
would have taken about 40 min, against 5 min a run.

## Cause
Two costs, measured with `rusage all` on the deck that signoff wrote:
- Set-up: ngspice spent 140 s in "Subckt and Param expansion" and 42 s parsing. Every kit
  MOSFET is a subcircuit that carries its 48 model bins (5330 lines for nfet_01v8), copied
  for each instance, and the cost grows faster than the instance count: 50, 100 and 200
  dfrtp_1 cells alone took 24 s, 112 s and 439 s; 2500 bare nfet_01v8 instances took 94 s,
  while the whole analog channel without the rotator (about 500 devices) took 1.3 s.
- Transient: the default maximum step equals the print step (0.1 ns), so ngspice took
  1109 points for 100 ns (55 s).

## Fix
- Every channel deck gives tran an explicit maximum step of 2 ns (`tran 0.1n T 0 2n`); the
  step still shrinks at every clock edge, and the waveform is linearised at 0.1 ns for the
  measurements. 100 ns then took 303 points and 18.6 s.
- The set-up cost is the kit's and is paid once a run; it falls with fewer rotator cells.
