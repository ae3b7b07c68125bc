# Readiness after enable

The ready bench raises enable at 100 ns with the supply already up and a 100 MHz tone at -40 dBm on the inputs, and prints ready_us, the time after enable at which the output common mode is within 5 mV of its final value and the tone's gain within 0.5 dB of its own, both for good. The final values are the means over the last 0.5 us of a 4 us run, and a run that has not settled prints its length. It also prints idle_ua, the mean supply current from 50 to 95 ns, while en is still low. The row readiness holds ready_us at most 2 us at every corner, and idle_current holds idle_ua at most 10 uA at tt.

## Design

With en low, the M2, M3 and M5 gate lines sit at the rails that turn them off (vbp2 and vbp5 at vdd, vbn3 at vss), and the M4 gates and vbn4 are parked near their operating value by RK1 and RK2, a 1 Mohm rhigh divider at 0.78 vdd. Every node has a DC path, and the bench's operating point with en low converges without ngspice's transient fallback.

At enable, RW (870 kohm) and CWD (1.35 pF) in replica_cm delay en, and a NAND of en with the inverted delayed en makes a window of about 0.8 us at tt and 1.1 us at ss_cold. Transmission gates close across the rhigh of the M2, M3 and M5 gates in the core and across the replica's filters for M2 and M3, so each diode refills its gates directly. vbn4 and the M4 gates are left out of the window. The M2 switches hold M2 as a current source while the pins' dc rises through the application's 330 pF coupling, which was what held readiness back at ss_cold.

## Runs

Schematic, `signoff sim ... ready --schematic`, in the order the changes were made.

| attempt | change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| before | threshold-referenced bias, no window (R26) | 2.78 us | 3.90 us | 2.81 us | 2.45 us | 1.66 us |
| 1 | M4 share and loop on M5, parking, window 272 kohm, 4/8 um switches | 1.89 us | 3.36 us | | | 1.10 us |
| 2 | as 1 with window 435 kohm, the OTA's Miller capacitor 3.8 pF and the loop's pull-up 1/3 um | 1.19 us | 3.07 us | 0.87 us | 0.97 us | 0.79 us |
| 3 | window 870 kohm | 1.07 us | 1.64 us | 1.37 us | 1.29 us | 0.85 us |
| 4, kept | switch sizes for S11 (design note on window switch capacitance), loop pull-up 0.5/3 um | 0.92 us | 1.75 us | 1.04 us | 0.83 us | 0.82 us |

In attempt 1 the OTA slewed vbp5 from vdd at 2.7 V/us with its 7.4 pF Miller capacitor, and the threshold loop took 0.5 us to leave its zero state at ss_cold. In attempt 2 the window ended at ss_cold while the pins were still 70 mV short of their dc, and as they went on rising they pushed the M2 gates back through C2, so the matching stage settled over 3 us. The supply current with en low is 1.06 uA at tt (0.62 to 1.48 uA at the other corners, and 11.7 uA at ff_hot, where leakage dominates).

The figures on the extracted core are in the README and the datasheet.
