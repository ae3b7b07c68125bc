# R32: what the noise figure rests on

## Channel noise of one M3

One M3 (300/0.13 um, 30 fingers) was biased alone at its tt operating point (V_GS 0.561 V, V_DS 0.42 V, 5.5 mA) and its drain noise current read from .noise at 100 MHz through a 1 ohm noiseless sense resistor (scratch deck outside the product, schematic models, tt, 27 C).

| figure | value |
|---|---|
| gm | 60.9 mS |
| drain noise from .noise | 30.3 pA/rtHz |
| 4kT gamma gm at gamma = 2/3 | 26.0 pA/rtHz |
| gamma implied by the kit | 0.90 |

At this bias the kit's channel noise is larger than gamma = 2/3, not smaller, so the larger of the two is the kit's own and the NF from the noise bench (2.33 dB at tt on the schematic) is the re-estimate. The report of a low channel-noise factor in the kit's tracker does not show for this device at this bias. Devices in deep weak inversion were not checked.

## Balun imbalance

The iip3 bench at tt (schematic, threshold-referenced bias) was run once with the negative half of the source 1 dB low and 10 degrees late, through an ideal delay line on the bench. IIP3 referred to the balanced source's available power read +9.58 and +9.46 dBm over the last two periods, against +8.96 dBm balanced, so the post's settling test refused the record by 0.02 dB. The imbalance moves the main figure by about half a decibel, upward, and leaves it far inside the row. The noise figure with an imbalanced source was not run.
