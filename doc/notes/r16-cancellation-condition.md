# R16: centring the cancelling stage on its condition

## Condition and how it is read

The matching stage's drain current enters Y and returns to X through R_F, so it moves X by R_S i and Y by (R_F + R_S) i in the same phase. The cancelling stage subtracts the two at O when (k3 gm3 + k5 gm5) R_S = k4 gm4 (R_F + R_S), which is Bae's condition (7) with each gate's share k of its drive. The null bench reads the effective ratio without device names, so that it also runs on the extracted core. It drives a differential current into Y and then into X, writes the output of each run as gx v_X + gy v_Y, and prints -gx/gy as cancel_ratio beside v_Y/v_X of the first run (rf_rs_ratio) at 100 MHz. condition_error, their relative difference, is held within 15% at tt by a row of the project's own.

The first circuit read cancel_ratio 4.31 against rf_rs_ratio 7.08, and a null of -12.5 dB at 100 MHz. The review's 3.45 counts gm alone. The bench's figure also holds gmb4 and the follower's drive k4 = 0.78, taken against v_Y - v_O.

## Kernel analysis

Bae's output kernel (eq. 15, Section III-B) has six terms. At the condition the first two cancel the matching stage's IM3 with its noise. The third is small because A2 is B2 divided by 1 + Z_F/Z_S (eq. 16). That leaves the third-order terms of M3 and M5, which cancel where g''m3 + g''m5 = 0, and the fourth and sixth terms of M4, which the paper neglects because its M4 sits at a high V_GS. The plan therefore sets the current split first (I4 = I3 - I5 sets gm4 against gm3 + gm5) and then the inversion levels of M3 and M5.

## Attempts

All figures below are from the schematic at tt, on scratch netlists with the sizes named, with the tones ramped as in the product's iip3 deck. The M5 mirror diode was set in each case by bisection to meet the condition (cancel_ratio 7.0).

Attempt 1, current split at three follower widths (M3 200 um, M5 300 um). The null deepens to -30 dB at the condition at every width, and IIP3 peaks with the follower near 160 um:

| M4 | M5 diode | I4 | vov4 | null | IIP3 |
|---|---|---|---|---|---|
| 120 um | 16.8 um | 2.16 mA | 323 mV | -31.4 dB | +6.10 dBm |
| 160 um | 15.3 um | 1.85 mA | 255 mV | -30.5 dB | +7.70 dBm |
| 240 um | 13.8 um | 1.52 mA | 183 mV | -29.3 dB | +4.29 dBm |

Attempt 2, the M5 inversion level at the condition (M4 160 um, M5 from 200 to 600 um, vov5 224 to 102 mV) moved IIP3 only between +7.49 and +7.75 dBm.

Attempt 3, the M3 inversion level at the condition (M4 160 um). IIP3 peaks at vov3 = 134 mV, which puts the sweet spot of M3 and M5 there:

| M3 | vov3 | IIP3 |
|---|---|---|
| 133 um | 230 mV | +6.84 dBm |
| 200 um | 179 mV | +7.70 dBm |
| 300 um | 134 mV | +8.76 dBm |
| 400 um | 104 mV | +8.29 dBm |
| 500 um | 83 mV | +7.55 dBm |

Attempt 4, the follower's width against two limits, with M3 at 300 um. A wider M4 sits at a lower V_GS and leaves the OTA more room under vdd at ss_hot, but its own nonlinearity then takes over, and the product loses its lead over the copy with the M5 gates AC-grounded (+4.40 to +4.59 dBm at every width that was run; the 168 um figure uses the 172 um copy). The OTA margin is the highest regulated OTA output less the vbn4 that the operating point needs (loop bench, ss_hot).

| M4 | IIP3 | over the grounded copy | vdd - vbn4 at ss_hot | OTA margin, first OTA | OTA margin, long first stage |
|---|---|---|---|---|---|
| 160 um | +8.76 dBm | 4.36 dB | 76 to 89 mV | under 0 | 37 mV |
| 168 um | +8.15 dBm | about 3.7 dB | 93 mV | | 52 mV |
| 172 um | +7.77 dBm | 3.30 dB | 101 mV | | 62 mV |
| 176 um | +7.62 dBm | 3.18 dB | 107 to 110 mV | 5 mV | 66 mV |
| 200 um | +6.38 dBm | 1.97 dB | 150 mV | 46 mV | |
| 224 um | +5.01 dBm | 0.33 dB (225 um, `make cancel`) | 162 mV | 58 mV | |

The first fix took M4 to 225 um for the OTA's sake and failed the iip3_cancel row (0.33 dB, `make cancel`). The OTA's output stage cannot come closer to vdd than about three thermal voltages while it keeps its gain, about 100 mV at 125 C. Longer devices in its first stage (input pair 36/3 um, mirror load 16/8 um) raise the gain near the rail, so the loop regulates to within 40 mV of vdd at ss_hot. The Miller capacitor grows to 3.8 pF to hold the phase margin near 60 degrees.

## Result

M3 is 300/0.13 um, M4 172/1 um in 20 fingers, M5 300/0.13 um, with the M5 diode at 17.2 um and the M3 diode at 13.8 um. The neutralising capacitors grow to 14 um sides with M3 (differential K 1.50, 1.58 and 1.58 for 13, 14 and 15 um at tt, 0.97 at 16 um). The remaining trade is between the follower's linearity and the OTA's reach: 4 um either way costs about 0.4 dB of the iip3_cancel margin or 5 to 10 mV of the OTA margin.
