# R29: coupling capacitors sized to their gates

Each gate's capacitance with its Miller term was read at tt from the share of its drive that reaches it in an .ac run at 100 MHz on the schematic, C_gate = C (1/k - 1), with the former capacitors in place.

| gate | former coupling | share k | gate with Miller term | new coupling | ratio | rhigh | corner at tt |
|---|---|---|---|---|---|---|---|
| M2 | 7.35 pF, 70 um | 0.926 | 0.59 pF | 3.0 pF, one 45 um | 5.2 | 48 kohm, 16 um | 0.87 MHz |
| M3 | 14.7 pF, two 70 um | 0.922 | 1.24 pF | 6.1 pF, two 45 um | 4.9 | 31 kohm, 10 um | 0.64 MHz |
| M5 | 22 pF, three 70 um | 0.954 | 1.07 pF | 6.1 pF, two 45 um | 5.7 | 31 kohm, 10 um | 0.66 MHz |
| M4 | 10.8 pF, two 60 um | 1.03 | Cgs 1.13 pF | 6.1 pF, two 45 um | 5.4 | 31 kohm, 10 um | 0.73 MHz |

M4 is a follower, so its gate's share exceeds 1 and the formula gives a negative capacitance; it is sized against its own Cgs. The corner is where the share from drive to gate falls 3 dB below its value at 100 MHz, from an .ac sweep of the whole circuit, so the replica's filters are included. The shares at 100 MHz fall to 0.84, 0.83, 0.85 and 1.04, which lowers the gain by 0.9 dB (15.06 dB at tt on the schematic) and moves the cancellation ratio by 4% at tt. The couplings' MIM plates now take 24,300 um2 against 63,400 um2 before.
