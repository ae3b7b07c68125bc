# Readiness after enable

The ready bench raises enable at 100 ns with the supply already up and a 100 MHz tone at -40 dBm on the inputs, and prints ready_us, the time after enable at which the output common mode is within 5 mV of its final value and the tone's gain within 0.5 dB of its own, both for good. The final values are the means over the last 0.5 us of a 4 us run. A run that has not settled prints its length. The row readiness holds it at most 2 us at every corner, and it is not met.

## Runs

Schematic, `signoff sim signoff/rigtune.toml ready --corner NAME --samples 0 --schematic`.

| change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| first run: replica filters 150 kohm, 10 nF input coupling | 3.90 us, gain 6.5 dB at the end | | | | |
| replica filters 18 kohm (XR2, XR3, XR5 at 5 um) | 3.00 us | | | | |
| input coupling 1 nF on the bench | 3.10 us | | | | |
| input coupling 330 pF on the bench | 2.80 us | | | | |
| threshold-referenced bias (design note on R26) | 2.78 us | 3.90 us | 2.81 us | 2.45 us | 1.66 us |

## Cause

The first run was held back by the replica's own filters. Each 150 kohm rhigh charged its 2 pF capacitor and both gates' coupling capacitors behind their 31 kohm, about 14 pF, so vbn3 and vbp5 settled with a 2 us time constant. At 18 kohm they follow their diodes within 0.3 us, and the diodes' noise at 100 MHz is still filtered 140 times by the gates' own RC.

What remains is the input. With enable low the pins sit near 12 mV, and at enable their dc rises to V_GS1 (0.51 V) by charging the application's input coupling through about 100 ohm. The matching stage cannot drive that quickly, because M2's gate is pushed back towards vdd through C2 as X rises and settles only as the pin does. X then takes 2 us to reach its final value with 330 pF, and the cancelling gates and the output common mode follow it. A smaller coupling shortens this but loads the band's low edge, and holding the pins near V_GS1 while disabled would need a branch that stays on with enable low. Neither was taken, and the row stands in signoff/pending.

The benches' source (benches/source.spice) now couples through 330 pF, which stands for an application's coupling and costs 0.02 dB at 50 MHz.
