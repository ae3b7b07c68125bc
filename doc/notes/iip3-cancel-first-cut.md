# IIP3 over the AC-grounded M5 missed on the first cut

## What failed

With the real bias cells, the first cut (M4 160/1 um with C4 3.75 pF, M5 300/0.13 um) gave an IIP3 of +5.47 dBm against +3.35 dBm for the same circuit with the M5 gates AC-grounded, an improvement of 2.12 dB against the iip3_cancel row's 3 dB (`make cancel`, schematic, tt). The same run also showed the vbn4 headroom at ss_hot down to 36 mV, under the architecture's 50 mV.

## Attempts

Each attempt was one `signoff sim signoff/rigtune.toml cancel --corner tt` on a scratch copy of the project whose netlists were edited by hand, together with the loop bench at ss_hot and ss_cold and the sparam, noise and null benches at tt. The scratch copies were not kept; the sizes that were chosen went into the schematics.

Attempt 1 took out the input damping and then the neutralising capacitors, one at a time. Neither moved the improvement by more than 0.15 dB, so neither caused the miss.

Attempt 2 swept the M4 width with C4 at 3.75 pF and M4R scaled 1:10. IIP3 rose with the width (+6.44, +6.79 and +7.10 dBm at 240, 280 and 320 um), and so did the headroom at ss_hot (186 mV at 320 um). A replica with 16 um fingers against the main device's 8 um fingers put the output common mode 15 to 20 mV low at the slow corners. Equal finger widths brought it back under 0.4 mV. At 320 um the improvement was 4.11 dB, but C4 was then only 1.7 times the M4 gate capacitance (2.2 pF from the operating point), under the architecture's factor of 3.

Attempt 3 held C4 at 7.35 pF and then 10.8 pF (at least 3 times the gate) and moved the current split and the widths:

| M4 | C4 | other change | IIP3 | grounded | improvement | null at 100 MHz |
|---|---|---|---|---|---|---|
| 160 um | 7.35 pF | none | +6.02 dBm | +3.47 dBm | 2.55 dB | -21.0 dB |
| 240 um | 7.35 pF | none | +7.62 dBm | +3.83 dBm | 3.79 dB | -16.8 dB |
| 320 um | 7.35 pF | none | +8.67 dBm | +4.06 dBm | 4.61 dB | -15.2 dB |
| 400 um | 7.35 pF | none | +9.31 dBm | +4.23 dBm | 5.08 dB | -14.3 dB |
| 480 um | 7.35 pF | none | +9.64 dBm | +4.37 dBm | 5.27 dB | -13.8 dB |
| 160 um | 7.35 pF | M5 400 um | +6.21 dBm | +3.23 dBm | 2.98 dB | -20.9 dB |
| 240 um | 7.35 pF | M5 400 um | +4.31 dBm | +3.59 dBm | 0.72 dB | -25.9 dB |
| 160 um | 7.35 pF | M5 diode 15 um (more M5 current) | +7.47 dBm | +3.24 dBm | 4.23 dB | -28.0 dB |
| 160 um | 7.35 pF | M3 diode 11 um (less M3 current) | +7.55 dBm | +3.80 dBm | 3.75 dB | -29.9 dB |
| 400 um | 7.35 pF | M3 diode 11 um | +4.33 dBm | +4.48 dBm | -0.15 dB | -20.2 dB |
| 400 um | 7.35 pF | M5 diode 15 um | +5.09 dBm | +4.06 dBm | 1.03 dB | -21.9 dB |
| 400 um | 10.8 pF | none | +9.47 dBm | +4.29 dBm | 5.18 dB | -12.5 dB |

## Fix

M4 is now 400/1 um in 50 fingers, C4 two 60 x 60 um cap_cmim (10.8 pF, 4.1 times the gate), and M4R 40/1 um in 5 fingers. `make cancel` gives +9.47 dBm against +4.29 dBm, an improvement of 5.18 dB (schematic, tt). The headroom at ss_hot rose to 199 mV.

## What it costs, and what is left

Which mechanism gives the wider follower its IIP3 was not isolated by a run. The wide follower also puts M4's effective transconductance above (g_m3 + g_m5)/7, so the noise null of the matching stage is only 12.5 dB deep at 100 MHz where the 160 um device gave 21 dB. NF at tt went from 2.22 to 2.28 dB, far inside both noise rows.

The IIP3 depends strongly on the split of the M3 current between M5 and M4: narrowing the M5 diode or widening the M3 diode by about 20% took 4 to 5 dB off the product at 400 um. That makes the iip3 and iip3_mismatch rows at the corners the first thing to check in the corner work.
