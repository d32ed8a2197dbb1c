# Input noise at 85 C: the bias line through the tail, the cascode-gate references, Rz

**Seen in:** `signoff sim signoff/kniva.toml noise --corner tt,ss_hot,ff_hot --at vdd=1.62,1.98
--at temp=85` on the circuits of commit 1252d13 (schematic cells). With every output term
referred through the charge gain that the deck measures (cf_ff: 0.500 pF at tt, 0.564 at ss,
0.440 at ff), qn_fc reads 0.311/0.320 fC (tt, 1.62/1.98 V), 0.327/0.340 (ss) and 0.372/0.388
(ff) against 0.3 fC, and 0.327 and 0.372 fC at the locked ss_hot and ff_hot. Before, the bench
referred those terms by the nominal 0.5 pF and the locked corners reach 85 C only at 1.62 V,
so the runs showed ff_hot alone.

**Cause.** A copy of the noise deck with ngspice's per-device summary (`noise ... 1`) at
ff, 85 C, 1.98 V splits the sample term (0.306 fC at out x 0.5 pF) as follows:

| source                                   | sample term | hold term |
|------------------------------------------|-------------|-----------|
| bench-current diode XMN0 (kniva_bias)    | 0.193 fC    | 0.131 fC  |
| its 25 uA copy XMN1                      | 0.125 fC    | 0.092 fC  |
| the line's pfet diode XMP1               | 0.078 fC    | 0.059 fC  |
| mirror output XM4                        | 0.110 fC    | 0.073 fC  |
| pair, mirror diode, driver, load, each   | 0.03-0.064 fC | under 0.05 fC |

- The line's noise reaches the output through the tail. With the tail's gate alone on an RC
  filter (1 Mohm, ideal) every bias term left the sample term (0.265 -> 0.186 fC); with the
  stage-2 load's gate filtered instead, none did.
- At ff, 85 C the pair's diode side sits at the triode edge (tail 0.76 V, d1 0.67 V: M1 has
  0.09 V) and the output cascode has 0.09 V, so the pair's systematic offset follows the tail
  current: a DC sweep of the bench current moves sum by 5.3 mV per uA (0.72 V per volt of
  vbp). The same path is weaker, not absent, at tt and ss, 85 C (0.10 of 0.20 fC at tt).
- The cascode-gate reference (XMS, XMSD, XMBS, 3 uA into the XMX diode) moves vcp, so p2 and
  M2's current: 0.035, 0.031 and 0.02 fC in each OTA's terms at ss, 85 C.
- Half the sample term and most of the buffer term lie above 100 MHz (cumulative spectrum):
  there the nulling resistor lets the output node rise above 1/gm of stage 2, and the
  second stages' and mirrors' noise shows at out.

**Fix.**
- kniva_ota: the tail's gates on a net of their own (vbpt), fed from vbp through an lvt nfet
  with its gate at vdda (W=1, L=16: 0.30-0.40 Mohm over the corners), with the tail's gate
  capacitance as the filter; a 1 pF MIM from vcp to the tail (66 x 7.5 um, in the cascode
  row); Rz 0.5/5 (was 0.5/6); the mirror W=45 (was 40), so that M1 leaves its triode edge at
  ff, 85 C.
- kniva_bufota: the cascode-gate reference at 6 uA (XMBS W=24, XMS and XMSD W=8, XMX W=6), no
  capacitor; Rz 0.5/6 (was 0.5/7). +3 uA of supply.
- The slice is redrawn for the filter device, the MIM and the net vbpt (layout/kniva_slice.tcl):
  161.6 x 449.3 um, 72 617 um2 (71 870 before).

Attempts, noise bench at the six 85 C crossings (worst of six, schematic):

| step                                                     | worst qn_fc | note |
|----------------------------------------------------------|-------------|------|
| 1252d13                                                  | 0.388 (ff, 1.98 V) | |
| 10 pF on the bench-current node                          | - | XMN0's sample term 0.193 -> 0.118 fC, XMN1's unchanged: not kept |
| tail filter, 1 Mohm ideal                                | 0.321 (ss, 1.98 V) | ff falls to 0.278 |
| + 2 pF ideal from vcp to the tail in both OTAs           | 0.2994 | |
| + Rz 0.5/5 and the buffer's Rz 0.5/4                     | 0.278 | pm_int 65.0 deg at ff_cold |
| Rz 0.5/4 in place of 0.5/5                               | 0.270 | pm_int 62.0 deg: not kept |
| integrator mirror W=30                                   | - | ff_hot operating point leaves 0.40-1.40 V: not kept |
| buffer pair W=60 or 80                                   | 0.2987, 0.2992 | the flip's beta falls: not kept |
| integrator Cc 2.6 pF                                     | 0.292 | slower loops for 0.007 fC: not kept |
| the filter as an lvt nfet, the vcp capacitor as a MIM    | 0.280 | |
| buffer's vcp capacitor removed                           | 0.2949 | with it, hold_settling 0.027 % at ff_hot, schematic (0.0125 at 1252d13) |
| buffer's reference at 12 uA, no capacitor                | 0.2804 | hold_settling 0.0113 %; +9 uA |
| buffer's reference at 6 uA, no capacitor                 | 0.2844 | hold_settling 0.0111 %; +3 uA |
| the slice drawn; signoff run on the extracted slice      | 0.2844 | model_agreement 0.113 % FS at ss_cold (0.065 at 1252d13): not kept |
| buffer's Rz 0.5/7, the rest as drawn                     | 0.2956 | model 0.083 % FS at ss_cold, 0.095 at ff_hot |
| buffer's Rz 0.5/5                                        | 0.2871 | model 0.097 % FS at ss_cold: too near |
| buffer's Rz 0.5/6 (kept)                                 | 0.2909 | model 0.089 % FS at ss_cold, 0.097 at ff_hot |
| buffer's Rz 0.5/6, reference at 12 uA                    | 0.2870 | +9 uA for 0.004 fC: not kept |
| integrator's Rz back to 0.5/6, buffer's 0.5/7            | 0.3051 | model at ss_cold 0.085: the integrator's Rz is not what moved it |

**The filter's memory.** The crossing run then read inl_high 0.151 % FS at ff, 85 C, 1.62 V
with the passives high (0.081 % before), memory_pct 0.24 %. Each output step kicks vbp
through the stage-2 load's Cgd; on the line the kick is gone within the frame, but the filter
passes its area on to the tail as a shift that lasts its 2-3 us time constant, and at ff,
85 C the tail current moves the pair's offset. Runs of that crossing (inl_high, schematic):

| variant                                   | inl_pct | memory_pct |
|-------------------------------------------|---------|------------|
| 1252d13                                   | 0.081   | 0.085      |
| as drawn above, mirror W=40               | 0.151   | 0.237      |
| no tail filter                            | 0.093   | 0.102      |
| no vcp capacitor                          | 0.160   | 0.243      |
| filter nfet L=4 (about 90 kohm)           | 0.165   | 0.255      |
| 10 or 20 pF more on vbpt                  | 0.164, 0.166 | 0.264, 0.270 |
| mirror W=60                               | 0.012   | 0.010      |
| mirror W=50                               | 0.011   | 0.013      |
| mirror W=45 (kept)                        | 0.036   | 0.054      |

A larger capacitor does not help: the shift is smaller but lasts longer. A wider mirror takes
the cause away. On the extracted slice at ff_hot (signoff runs of inl_high and model):

| mirror | inl_high | model_agreement | qn_fc at ss, 85 C, 1.98 V |
|--------|----------|-----------------|---------------------------|
| W=40   | 0.135 % FS | 0.097 % FS    | 0.291 fC |
| W=45   | 0.094 % FS | 0.146 % FS    | 0.292 fC |
| W=50   | 0.106 % FS | 0.179 % FS    | 0.294 fC |

W=45 is kept: it meets inl_high at every locked corner and at the crossings, and leaves
model_agreement missed at ff_hot alone, as it was at 1252d13 (0.126 % FS), where two slices'
presentations part from the model's one set of parameters (frames 9 and 13 of the model
bench).

The figures of the kept design at every corner and crossing are in the datasheet (sections 4
and 5) and doc/runs/crossings.md.
