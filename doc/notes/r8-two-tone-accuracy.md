# R8 run: two-tone accuracy and CPU time

The iip3 deck runs a 600 ns transient at a fixed 10 ps step with reltol 1e-5, abstol 1e-13 and vntol 1e-8, and rigtune.iip3 takes the FFT over the last whole 200 ns common period of the 95 and 105 MHz tones. The tone level and the step are deck parameters (pin_dbm, tstep), so each run below is the product's own deck.

Commands: `signoff sim signoff/rigtune.toml iip3 --corner tt --samples 0 --at pin_dbm=P` for P = -31, -22 and -19, `make iip3` for -25, and `--at tstep=5p` for the half step. Schematic, tt.

| tones, each | worse IM3 product | IIP3 | gain |
|---|---|---|---|
| -31 dBm | -81.6 dBc | +9.79 dBm | 14.85 dB |
| -25 dBm | -68.9 dBc | +9.47 dBm | 14.84 dB |
| -22 dBm | -61.2 dBc | +8.58 dBm | 14.83 dB |
| -19 dBm | -51.7 dBc | +6.84 dBm | 14.78 dB |

The IM3 product moves by 3.11 dB per dB from -31 to -25 dBm, 3.59 from -25 to -22 and 4.16 from -22 to -19. Between -25 and -19 dBm it moves 3.88 dB per dB, not the 3 dB per dB that the architecture asks of this range. A fifth-order term takes over above about -25 dBm, as expected where the third order is cancelled (Bae et al., "A CMOS Wideband Highly Linear Low-Noise Amplifier for Digital TV Applications", Section IV, explains its measured P1dB the same way). At -25 dBm the figure is 0.32 dB under the -31 dBm intercept, so the row's level still reads the third-order intercept within 0.4 dB. This part of the accuracy run is not met and stays listed in signoff/pending.

Halving the step to 5 ps moved IIP3 from +9.468 to +9.464 dBm, 0.004 dB against the 0.2 dB allowed.

CPU time of one run at tt (user time of `signoff sim`, with other ngspice runs sharing the 8 cores): 1.46 to 1.74 CPU-minutes at 10 ps, and 2.26 CPU-minutes at 5 ps. The budget of 2 CPU-minutes a run holds at the deck's own step.

## Repeated on the settled deck and the extracted core

The tones now rise under a raised cosine over the first 200 ns, the post takes IIP3 over each of the last two common periods and fails unless they agree within 0.1 dB, and the deck's step is 20 ps. The runs below are on the centred design with the core extracted (C only) and bias_ref and replica_cm as schematic, at tt, with `signoff sim signoff/rigtune.toml iip3 --corner tt --samples 0` and `--at pin_dbm=-31`, `--at tstep=10p`.

| tones, each | step | IM3, 2f1 - f2 | IM3, 2f2 - f1 | IIP3, last period | IIP3, period before |
|---|---|---|---|---|---|
| -31 dBm | 20 ps | -78.49 dBc | -77.55 dBc | +7.772 dBm | +7.774 dBm |
| -25 dBm | 20 ps | -67.43 dBc | -66.00 dBc | +7.998 dBm | +8.001 dBm |
| -31 dBm | 10 ps | | | +7.770 dBm | |
| -25 dBm | 10 ps | | | +7.998 dBm | +8.000 dBm |

The -25 dBm, 10 ps line is the product's half of the cancel bench, which holds the same circuit and tones. From -31 to -25 dBm the worse product moves 2.92 dB per dB and the other 2.84 dB per dB. Halving the step to 10 ps moves IIP3 by 0.0002 dB at -25 dBm and 0.002 dB at -31 dBm, so the deck's step went from 10 to 20 ps. The last two periods agree within 0.003 dB.

One run at 20 ps took 295 s of CPU time (user time of `signoff sim`, with other runs sharing the machine), and 489 s at 10 ps. The extracted core splits every finger into a device of its own (166 MOS in lna_cancel against 6 in its schematic), which is what costs the time, and one run is over the 2 CPU-minute budget of the first circuit.

## The step taken to 80 ps

The model bench adds three transistor transients at every corner (two of 1.4 us), which the CI budget can't carry at 20 ps, so the step was tried longer. Runs of the iip3 deck on the extracted core at tt with `signoff sim signoff/rigtune.toml iip3 --corner tt --samples 0 --at tstep=T` (and `--at pin_dbm=-31`), two or three runs sharing the machine:

| step | IIP3 at -25 dBm | IIP3 at -31 dBm | CPU time of the -25 dBm run |
|---|---|---|---|
| 20 ps | +7.9983 dBm | +7.772 dBm (earlier run) | 272 s |
| 40 ps | +7.9976 dBm | +7.7718 dBm | 119 s |
| 50 ps | | +7.7714 dBm | 105 s (at -31 dBm) |
| 80 ps | +7.9950 dBm | +7.7697 dBm | 67 s |
| 100 ps | | +7.7682 dBm | 67 s (at -31 dBm) |
| 160 ps | fails: IIP3 moves 0.65 dB between the last two periods | | 38 s |

Halving the step from 80 to 40 ps moves IIP3 by 0.0026 dB at -25 dBm and 0.0021 dB at -31 dBm, against the 0.2 dB allowed, so the iip3 and cancel decks and the model bench now run at 80 ps. At 160 ps the integration breaks down and the post's settling test refuses the record, which is what that test is for. The products (-66.0 and -67.4 dBc at -25 dBm) move by under 0.01 dB from 20 to 80 ps.
