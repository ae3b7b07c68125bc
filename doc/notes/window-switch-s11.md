# Window switch capacitance and S11

## Failure

Transmission gates of 4/0.13 um nMOS and 8/0.13 um pMOS across every gate rhigh moved S11's worst point from -20.08 to -19.95 dB at tt and from -23.28 to -23.13 dB at ff_hot, against the 0.05 dB allowed with the switches open. NF moved by 0.003 dB.

## Cause

A switch's drain and overlap capacitance sits on the gate node, behind a coupling capacitor about five times that gate. It lowers the gate's share of v_X, which moves the input conductance of the matching stage (M2) and the Miller load of the cancelling pair (M3, M5).

## Runs

Schematic, sparam and ready benches, window of 870 kohm and 1.35 pF. The S11 shift is the worst point against the same circuit without the core's switches.

| M2 switches | M3 and M5 switches | S11 shift, tt / ff_hot | readiness at ss_cold |
|---|---|---|---|
| 4/8 um | 4/8 um | 0.14 / 0.15 dB | 1.64 us |
| 1/2 um | 1/2 um | 0.041 / 0.045 dB | 2.79 us |
| 4/8 um | 1/2 um | 0.083 dB at tt | 1.90 us |
| 1/2 um | 4/8 um | 0.095 dB at tt | 2.75 us |
| 2/4 um, two fingers | 1/2 um | 0.050 / 0.053 dB | 1.77 us |
| 2/4 um, two fingers | 1/2 um, two fingers | 0.044 / 0.046 dB | 1.77 us |

## Fix

The M2 gate switches set readiness at ss_cold, because they hold M2 as a current source while the pins' dc charges, and the M3 and M5 switches set most of the S11 shift. Every core switch has two fingers with the gate node on the shared middle drain, which halves the junction on that node. The last row is kept: 0.010 to 0.046 dB of S11 and at most 0.002 dB of NF at the five corners.
