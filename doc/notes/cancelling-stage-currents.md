# Cancelling-stage currents off their budget

The Rigtune architecture (section Budgets) gives 4.5 mA for M3 in each half, shared by M5 (3.2 mA) and M4 (1.3 mA). An operating-point print added to a scratch copy of the noise bench (not kept) gives, at tt on the schematic, M3 5.38 mA, M5 2.85 mA and M4 2.53 mA, and the whole circuit draws 14.3 mA (17.4 mW).

## Cause

The mirror diodes in replica_cm sit at V_DS = V_GS, about 0.6 V for the M3 diode and 0.56 V for the M5 diode, while M3 works at 0.42 V and M5 at 0.78 V. Channel-length modulation and DIBL at 0.13 um move each copy's current from its width ratio: with 226 uA and 162 uA from bias_ref in the same run, M3 carries 9.5% more than 200/9.2 times its diode current and M5 14% more than 300/19.4 times. The M3 diode was narrowed by 8% and the M5 diode widened (1:15.5) to allow for this, but the result overshoots M3 and undershoots M5, and M4 takes the difference.

## Why it stays for now

Every binding row that has a bench is met at all five corners with these currents, and power is 17.4 mW against the 24 mW limit. The IIP3 depends strongly on this split, so the corner work should set the diode widths from a run rather than from the width ratio, with the mismatch of the mirrors in view.
