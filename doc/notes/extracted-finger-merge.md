# bias_ref simulated with merged fingers

Magic extracts every finger as a transistor of its own. The drawn bias_ref has 56 devices in its schematic and 250 MOS fingers in its extraction, and every transient of the whole LNA became about 65% dearer when it was drawn, which took CI past its time target.

bias_ref is therefore simulated from Magic's extraction with the parallel fingers of each device merged (rigtune/fingers.py, run by `make merged`). Fingers with the same model, length, finger width, gate, bulk and pair of diffusion nets become one device with ng fingers, and their junction areas and perimeters are summed on the side that sits on the same net. Every capacitor and resistor of the extraction is kept. The configuration's `extracted` key points at the merged netlist, and signoff matches it against the schematic before any bench uses it. bias_ref's own configuration still simulates Magic's netlist as written.

## Why only bias_ref

The kit's PSP card does not treat ng fingers exactly as ng separate devices. DC current and gm agree to every printed digit, but the gate overlap capacitance of a merged device is smaller (10.95 fF for three 10 um fingers at l = 0.13 um against 3 x 4.98 fF), which is a fixed term per device in the card. Merging the core as well moved the iip3 bench at tt from +9.47 to +9.02 dBm and the gain from 15.22 to 15.61 dB. The core's extraction is therefore simulated as Magic writes it.

bias_ref carries DC and filtered lines, so the same change does not reach the signal path.

| iip3 bench at tt, one thread | IIP3 | gain | time |
|---|---|---|---|
| every drawn cell as Magic writes it | +9.4651 dBm | 15.219 dB | 131 s |
| bias_ref merged, 250 fingers into 59 devices | +9.4651 dBm | 15.219 dB | 70 s |
| bias_ref, lna_match and lna_cancel merged | +9.016 dBm | 15.614 dB | 37 s |

These runs were made with `signoff sim ... iip3 --corner tt --samples 0` on the layouts of commit 3aa6c72.

## Mismatch

A merged device takes one mismatch draw for its whole area, where the fingers took one each. The kit scales the spread with the inverse root of the area, so a device's sigma is the same, and the mismatch samples of the bias cells are different draws of the same distribution.

## replica_cm is not merged

replica_cm carries the replica loop, whose phase margin is a row. Merged, its 63 fingers become 38 devices, and the loop bench gives 61.23 and 50.10 degrees at tt and ff_hot against 60.91 and 49.81 degrees from Magic's netlist as written, with every operating-point figure equal. The smaller overlap capacitance of the merged devices is the likely cause. The gain in time is small for so few fingers, so replica_cm is simulated as Magic writes it.
