# R40, R41, R48: the cancellation condition at every corner

## Design

M4 no longer carries the difference of two mirrored currents. Its current is set directly, and the replica loop sets the M5 gates instead of the M4 gates.

- bias_ref hands replica_cm a current ibn4 in place of ibp5. It flows into M4D, a diode of M4's type and finger in the replica, whose source sits on the replica output. M4D and the follower M4R together are the 1:10 replica of M4, so I4 is 20 ibn4 wherever the outputs sit at V_CM.
- The OTA now drives vbp5, the M5 gate line, and its inputs are swapped because M5 inverts. I5 becomes the difference I3 - I4 that the loop needs, so a ratio error between mirrors moves I5 and the common mode rather than the condition.
- M4R's gate takes vbn4 through a 109 kohm, 1.35 pF filter, so that it follows M4D at DC and acts as a follower at the loop's crossover.
- ibn4 is a weighted sum of the threshold loop's current (MNS1, 2.4 times) and the beta multiplier's (MNS2, 0.27 times), summed into the wide diode MPD4 and mirrored 2:1 by MP4N. The PTAT part raises the share at fast process and at 125 C, where the sweet-spot runs of R26 want it higher. The 400 um MP4N runs in weak inversion, because vbn4 sits only 0.13 V below vdd at ss_cold.
- The threshold loop is a two-stage loop: MNA senses V_GS across RVT, MNB (4/2 um) pulls the diode MPY, and MPR feeds RVT from vdd. The stack is then V_GS of a single device plus one saturation voltage, where the follower of the first cut needed two V_GS. CM (1.35 pF) across MNA is its compensation.

A servo on a stepped replica was the other way that the architecture gives. It needs a second replica of the output stack and a second loop on the same node, and the share law held the condition within 10% on the schematic, so it was not built.

## Runs

Schematic, `signoff sim` of the null, noise, iip3 and loop benches on the committed design. "Before" is the design of the last release run (CI of 8ee2d99, extracted core) from the issue's own table.

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| I3 mA, before / after | 5.53 / 5.37 | 5.94 / 6.58 | 4.09 / 3.80 | 6.71 / 6.60 | 3.06 / 2.62 |
| I4/I3, before / after | 0.374 / 0.375 | 0.457 / 0.348 | 0.397 / 0.405 | 0.327 / 0.361 | 0.273 / 0.492 |
| condition error, before / after | +4.9% / +3.1% | -23.7% / -9.1% | +3.3% / +0.1% | +13.7% / +4.6% | +54.2% / -3.3% |
| null at 100 MHz dB, after | -23.5 | -21.0 | -22.4 | -24.3 | -23.4 |
| NF dB, before / after | 2.26 / 2.26 | 1.69 / 1.58 | 3.11 / 3.14 | 1.84 / 1.80 | 4.24 / 3.90 |
| IIP3 dBm, before / after | +9.37 / +9.13 | +8.15 / +5.64 | +4.14 / +4.36 | +7.63 / +8.72 | +9.45 / +11.44 |

The currents and I4/I3 come from the replica (scaled 10 times), which the null bench prints with gm3, gm5, gm4, gmb4 and the gate shares k3, k5 and k4. The loop bench prints V_DS - V_DSAT of the five loop devices. The least is 0.23 V at ss_cold and 0.10 V at ff_hot (MNA), against 37 mV across MPX at ss_cold before.

## Attempts

Each attempt is the null bench at the five corners, and the iip3 and noise benches where named, on the schematic.

| attempt | change | condition error, tt / ss_cold / ss_hot / ff_cold / ff_hot | worst IIP3 | NF at ff_hot |
|---|---|---|---|---|
| 1 | ibn4 from plain pMOS legs at vty and vbp, MPINJ 1.5 um | +9.8 / +12.5 / +17.3 / +10.3 / -1.4% | | |
| 2 | wide weak-inversion mirror MPD4, MP4N, MPINJ 1.5 um | +5.2 / -5.5 / +2.1 / +6.8 / -5.2% | +3.53 dBm at ss_hot | 3.72 dB |
| 3 | MPINJ 2.5 um, MNS2 8 um | +8.9 / -6.7 / +7.6 / +9.7 / +0.2% | +4.89 dBm at ss_cold | 4.50 dB |
| 4 | MPINJ 2.0 um, MNS2 16 um, MPU 1/3 um | +4.2 / -8.8 / +2.1 / +5.4 / +6.6% | +3.77 dBm at ss_hot | 3.72 dB |
| 5, kept | MPINJ 2.25 um, MPU 0.5/3 um | +3.1 / -9.1 / +0.1 / +4.6 / -3.3% | +4.36 dBm at ss_hot | 3.90 dB |

Attempt 1 missed because its legs were in triode (design note on the ibn4 source). The PTAT share again trades IIP3 at ss_hot against NF at ff_hot, as in R26, but with the condition held the noise at ff_hot is cancelled and the trade now leaves room for both aims on the schematic.

## On the extracted core

CI run of commit 5f8cf54 in a fresh clone (lna_match and lna_cancel extracted, bias_ref and replica_cm schematic):

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| I3 mA | 5.37 | 6.58 | 3.80 | 6.60 | 2.62 |
| I4/I3 | 0.375 | 0.348 | 0.405 | 0.361 | 0.492 |
| condition error | +4.3% | -8.0% | +1.1% | +6.0% | -2.3% |
| null at 100 MHz dB | -23.3 | -21.4 | -22.3 | -23.9 | -23.4 |
| NF dB | 2.28 | 1.59 | 3.17 | 1.81 | 3.94 |
| IIP3 dBm | +9.59 | +5.94 | +4.68 | +8.84 | +11.69 |
| gain dB, lowest in band | 14.19 | 14.62 | 12.26 | 15.05 | 11.63 |

The condition holds within 15% at every corner and the row cancel_condition_corners gates CI. NF is at most 3.94 dB and IIP3 at least +4.68 dBm, both inside the aims. The gain at ff_hot fell from 12.58 to 11.63 dB, because the PTAT share lowers M3's current there.
