# The model-moving circuit fault

tests/faults/small_m3_coupling.patch draws the M3 gate coupling capacitors C3P and C3N at 7 by 7 um where the design then had 70 by 70 um (now 4.5 against 45 um, two a side), in both the schematic and layout/core.py, as a dropped digit in the sizes would. The drawn cell stays LVS-clean; only the figures move. The fault in signoff/rigtune.toml is aimed at the gain row, whose sparam bench is the shortest at every corner.

Runs on a patched copy of the project (make sch gds, then `signoff sim` of the model bench and of the sparam bench), core extracted (C only), bias_ref and replica_cm schematic:

| figure (model bench, tt) | design | fault |
|---|---|---|
| a1 (open-circuit, 100 MHz) | -6.948 | -2.840 |
| loaded gain at 100 MHz | 16.01 dB | 8.58 dB |
| a3 | -6.94 | +1.95 |
| in_noise | 9.96 pA/rtHz | 28.6 pA/rtHz |
| NF at 100 MHz | 2.11 dB | 7.86 dB |
| model IIP3 error | 0.11 dB | 0.11 dB |

The fault moves a1 by 59% (7.8 dB): with 0.15 pF in place of 14.7 pF the coupling divides the input against M3's gate capacitance, M3 drives the output with a fraction of its design share, and the noise cancellation goes with it. The model follows the circuit (its IIP3 error stays 0.11 dB), so the model row itself does not catch the slip; the gain row does. The sparam bench at ss_cold gives gain_min_db 5.63 dB against the row's 10 dB (and S11 -7.55 dB against -8 dB).
