# kniva_tgate: a parameter named `ln`

**Seen in:** the first run of benches/ron.sp at tt: ngspice stopped with "Expression err: ln"
and a cascade of "Undefined parameter [swx_nrds]" from the kit's device subcircuits.

**Cause:** the gate's lengths were parameters `ln` and `lp`; `ln` is ngspice's natural
logarithm, so `L={ln}` was read as a function call without an argument.

**Fix:** the parameters are wn, nl, wp, pl (widths and lengths of the nfet and pfet halves).
