# Hold settling: the buffer's cascode gate and bias line

**Seen in:** `signoff sim signoff/kniva.toml settle` (schematic) after the buffer got its own
bias branch (three 25 uA units, 75 uA): hold_settling 0.0216 % FS at ff_cold, worse than
the 0.0194 % of the shared line, with buf_bias_move_uv 93 uV. A scratch copy of the settle
deck saving the buffer OTA's inner nodes (vc, vcp, o1, x, tail, vbpb, sn) showed, after the
flip at 56 ns of a full-scale frame:

- vc, the stage-2 cascode gate, kicked by about 45 mV through the twenty cascodes' Cgd and
  Cgs, then recovering over more than 100 ns (its branch was 3 uA into a 1/4 lvt diode with
  0.8 pF of decoupling); x, o1 and with them the OTA's offset followed it, and sn with the
  held output drifted 110 uV from 120 to 200 ns;
- vbpb kicked by about 4 mV and recovering with tau near 18 ns at ss_hot; the tail follows
  vbpb, and the pair's Cgs (about 0.2 pF against C_s of 1 pF) hands the tail's drift to the
  floating sn node.

**Fix:** the buffer's OTA instance takes a whole 25 uA unit for its vc branch (kniva_ota's
new parameter wvb=96, diode wvc=7): ff_cold 0.0088 %, az residual 465 -> 71 uV. Then the
bias branch went from three to four units (100 uA): hold_settling at ss_hot 0.016 % ->
0.0067 % (five units gave 0.0026 %, six 0.0014 %, at 25 uA more each).

Settle bench after both changes (schematic, integrators unchanged from bc2cec8):

| corner  | settle_pct | az_residual_uv | buf_bias_move_uv |
|---------|-----------:|---------------:|-----------------:|
| tt      |     0.0038 |            115 |               54 |
| ss_hot  |     0.0067 |            264 |               72 |
| ss_cold |     0.0023 |             59 |               24 |
| ff_cold |     0.0027 |             52 |               30 |

The integrator OTA has the same 3 uA vc branch; its own kick is a matter of the
integrator's hold and memory, not of this row.
