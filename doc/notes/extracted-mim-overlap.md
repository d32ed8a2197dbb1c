# Extracted slice: MIM overlap counted twice, and 2,100 fingers

**Seen in:** the first channel run on the drawn slice (`signoff sim signoff/kniva.toml function
--corner tt`, kniva_slice listed with its layout): the high-range gain read 1.900-1.912 V/pC,
gain_err_pct 4.99 % against the schematic's 0.05 %, and the run passed 10 minutes where the
schematic's takes under one.

**Cause, gain:** Magic's sky130A extraction counts metal4 over metal3 at 84.03 aF/um2 inside
every MIM, under its top plate. The kit generator's own 15.66 um unit, extracted alone, carries
22.34 fF between its terminals beside the device (20.61 fF of it that area term). The top plate
lies between the two metals at metal4's potential, and the kit's MIM model already holds the
plates' area and perimeter terms, so the overlap is counted twice: 20.6 fF on unit 0 is 4.1 %
of Cf.

**Cause, time:** Magic writes each finger as its own device: 528 MOSFETs a slice against the
schematic's 45 instances, and the kit's MOSFETs are subcircuits whose set-up in ngspice grows
faster than their count.

**Fix:** `make extract` runs `signoff extract` and then tools/extracted_slice.py, which merges
parallel fingers back into one device each (528 to 70 a slice) and takes the area term out of
the parasitic between each MIM's terminals (564.6 fF of 4067 fF). signoff/kniva.toml names that
netlist as the slice's `extracted`; the fringe beyond the plates stays in it. function at tt
then read 1.12 % in 70 s (52-56 s with KLU in the deck).
