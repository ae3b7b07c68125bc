# R2 run: the noise-cancelling null at the output

The null bench drives a differential AC current into Y, as the drain current of M1 and M2 would, with the source at zero. That current flows back from Y to X through R_F, so it moves both nodes in the same phase, and the cancelling stage should subtract the two paths at O. A second run drives the same current into X, where it stands for the signal. The bench prints the ratio of the two outputs (the null) and the ratio v_Y/v_X of the first run, which the cancellation condition (R_F + R_S)/R_S sets at about 7.

Command: `make null` (`signoff sim signoff/rigtune.toml null --corner tt --samples 0`). Schematic, tt.

| frequency | output for the Y current over output for the X current |
|---|---|
| 50 MHz | -12.4 dB |
| 100 MHz | -12.5 dB |
| 200 MHz | -12.6 dB |
| 400 MHz | -12.8 dB |
| 600 MHz | -13.0 dB |
| 860 MHz | -13.1 dB |

v_Y/v_X for the Y current is 7.07 at 100 MHz, so R_F (303 ohm) sets the ratio as planned.

With M4 at 160/1 um the same bench gave -29 dB at 100 MHz with C4 at 3.75 pF and -21 dB with C4 at 7.35 pF; the wider follower chosen for IIP3 (design note on the IIP3 improvement) moved M4's effective transconductance past the null. A 20 dB null needs the M4 that gives 3.5 dB less IIP3. The noise figure shows what the shallower null costs: M1 and M2 together take 12% of the added output noise and NF went from 2.22 to 2.28 dB. Every coupling capacitor is at least 3 times the capacitance its gate presents, as the fix asks (for M4, 10.8 pF against a gate capacitance of 2.63 pF from the operating point), and what sets the depth of the null now is the choice of M4.
