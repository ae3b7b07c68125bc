# R3 run: noise contributors at 100 MHz

The noise bench runs a one-point .noise at 100 MHz with a summary for every device, then the sweep from 100 to 860 MHz for NF. The source resistors are noiseless, so each share below is a share of the output noise that the circuit adds. rigtune.noise sums each device's own sources and prints the six largest, and share_bias_resistors sums the rhigh resistors behind the coupling capacitors (R2, R3, R4, R5, both halves).

Command: `make noise` (`signoff sim signoff/rigtune.toml noise --corner tt --samples 0`). Schematic, tt.

| device | share of added output noise |
|---|---|
| R_F, each half | 19.0% |
| M5, each half | 10.3% |
| M3, each half | 10.2% |
| M4, each half | 3.7% |
| M2, each half | 3.6% |
| M1, each half | 2.4% |
| mixer stand-in resistor | 0.8% |
| bias resistors R2 to R5, all eight | 0.8% |

The eight lines above the mixer come from the six largest of the bench's own print (R_F, M5, M3) and from the same summary read in full with rigtune.noise.device_noise. NF is 2.28 dB at its highest (860 MHz) and 2.28 dB at 100 MHz.

The bias resistors take 0.8% of the added noise, because every coupling capacitor with its rhigh has its corner at or below 0.45 MHz. M1 and M2 are small because the cancelling stage removes most of their drain noise; R_F's noise is not cancelled in this topology and leads. The corners have not been run yet for this breakdown; at 125 C rhigh's noise grows as finding R3 of the design review expects.
