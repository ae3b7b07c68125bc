# Gain step shunt: tracking and linearity

## Failure

A fixed shunt cannot give a step of 5 to 7 dB at every corner, and the shunt that does track costs IIP3 with lg high at ff_hot.

The output node's conductance at 100 MHz, taken from the step of a known shunt, is set by the follower's gm4 and so by temperature far more than by process:

| corner | G_out + G_L, mS a side |
|---|---|
| tt | 23.3 |
| ss_cold | 28.4 |
| ss_hot | 16.7 |
| ff_cold | 29.3 |
| ff_hot | 14.7 |

A shunt that matches it must fall by about 1.9 times from -40 to 125 C. The shunt's conductance at 860 MHz also moves against the main mode's gain shape. The main mode's gain rises by 0.3 dB towards 600 MHz at the cold corners and falls by 1.7 dB at ff_hot, while with lg high the node is damped. The step at 860 MHz therefore sits up to 1.1 dB above the step at 100 MHz at the cold corners and up to 0.5 dB below it at the hot ones, which leaves about 0.5 dB for the spread of the 100 MHz step.

## Cause

rppd moves by about 10% with process and little with temperature, and an nMOS switch driven to vdd has its on-resistance set by the supply and the threshold (9.1 ohm at ss_cold, 2.8 ohm at ff_cold for 400/0.13 um). Neither follows gm4.

A switch at M4's length whose gate is driven to vbn4 sees exactly V_GS4 with its source and drain at V_CM, so its triode conductance follows gm4 at every corner. It runs at an overdrive of 0.23 to 0.30 V, and the body effect gives it a cubic term of the same order as the cancelled IM3 of the stage. With an ideal linear switch of the same resistance (112 ohm at ff_hot), IIP3 with lg high is +11.84 dBm against +11.49 dBm with lg low. With the MOS switch it is +7.35 dBm.

## Attempts

Schematic runs, step bench at the five corners and the two-state two-tone bench (95 and 105 MHz, -25 dBm a tone).

| attempt | shunt a side | step at 100 MHz | step at 860 MHz | IIP3 drop at ff_hot |
|---|---|---|---|---|
| 1 | rppd 10/1.4 um, switch 400/0.13 um gate at vdd | 4.53 to 8.45 dB | not run | not run |
| 2 | rppd 20/0.8 um, switch 168/1 um gate at vbn4 | 5.45 to 5.98 dB | 5.42 to 6.64 dB | 4.09 dB (tt 0.88, ss_cold -1.36) |
| 3 | rppd 6.7/0.8 um, switch 365/1 um gate at vbn4 | 4.22 to 6.33 dB | 5.02 to 5.71 dB | 1.37 dB |
| 4 | rsil 4/19 um, switch 250/0.5 um gate at vbn4 | 5.17 to 6.43 dB | 4.80 to 6.91 dB | not run |
| 5 | rppd 20/0.8 um, switch 105/0.5 um gate at vbn4 | 5.25 to 6.24 dB | 5.62 to 6.49 dB | 2.42 dB (tt -0.19, ss_cold -3.45) |

The switch's own IM3 depends on its length at equal on-resistance (112 ohm at ff_hot). IIP3 with lg high falls by 7.86 dB at 0.3 um, 4.03 dB at 0.4 um, 2.55 dB at 0.5 um, 2.59 dB at 0.7 um and 4.09 dB at 1 um. The short devices lose overdrive to their higher threshold, and at 0.5 to 0.7 um the compression of the short channel partly offsets the body effect. At 0.5 um the on-resistance also moves between ss_cold and ff_hot in the ratio of the node's conductance (0.525 against 0.52), which is why attempt 5 tracks as well as attempt 2.

The 860 MHz excess at the cold corners is the main mode's own gain shape. With an ideal linear switch of the same resistance it is +1.07 dB at ff_cold and +1.17 dB at ss_cold, against +1.05 and +1.12 dB with the MOS switch.

Attempt 3 halves the switch's share of the shunt (10/1 rppd 230/1 um gave 2.67 dB at ff_hot) and with it the tracking. Attempt 4 takes the tracking from rsil's +3100 ppm/K instead, but rsil's best case at ff_hot lowers the shunt where the node is already lowest, and the 860 MHz step then spans 2.1 dB.

A series rsil with a smaller switch share was also fitted on paper to the node conductances above. Every corner's step stays inside its window only with a switch share of at least 0.45 at ff_hot, and then with under 0.1 dB to spare, so it was not built.

## Fix

Attempt 5 is kept, with the switch widened to 120 um after the extracted runs. The drawn shunt's straps and the output extension took 0.6 dB off the 860 MHz step at the hot corners (5.03 dB at ss_hot with 108 um), and 120 um puts it back at 5.39 dB. Every step, S11, K, NF and mode-change row holds at every corner, and the IIP3 row holds at tt and ss_cold. The IIP3 row at ff_hot stays on the pending list with its best figure. A shunt that tracks gm4 and stays linear needs either a higher overdrive that still follows V_GS4, which does not fit under 1.08 V, or a cancelling structure of four triode devices, and neither was built.

S11 with lg high is the tightest of the step's other rows. The neutralising capacitors are sized for the main mode's gain, so with the gain halved they cancel less of the Miller capacitance, and the extracted S11 at ss_hot is -8.42 dB against -11.86 dB with lg low.
