# R7 run: input capacitance at 860 MHz

The sparam bench prints cx_pf_860mhz, the capacitance of one input at 860 MHz, from the imaginary part of the differential input admittance 1/Z_dd11, with the output open but for the mixer stand-in (C_X = 2 Im(1/Z_dd11)/omega, because one input sees twice the differential admittance).

Command: `make sparam` (`signoff sim signoff/rigtune.toml sparam --corner tt --samples 0`). Schematic, tt.

| figure | value | budget or row |
|---|---|---|
| cx_pf_860mhz | 0.30 pF | 2 pF a side |
| s11_max_db | -24.3 dB | at most -8 dB |
| gain_min_db | 14.4 dB | at least 10 dB |
| k_min | 1.54 at 1.78 GHz | at least 1 |

The neutralising capacitors (0.22 pF from each input to the opposite output) are there to cancel the Miller term of M3 and M5, which the architecture expected to dominate C_X; C_X without them was not run on this design. The first cut, with M4 at 160/1 um and C4 at 3.75 pF, read 0.70 pF, and the wider M4 lowered it to 0.30 pF. Why the follower's size moves the input capacitance this much was not run down.
