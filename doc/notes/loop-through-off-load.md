# Loop-through load on Y with lten low

## Failure

With lna_through in the top level, the gain row missed at fast process with bcs passives, 125 C and the supply at 1.08 V, a crossing of the specification's ranges that the locked corners leave out. The row gain_low_supply_hot now holds the gain there. The sparam bench at ff_hot with the supply at 1.08 V, every cell extracted, lten low, with the extracted lna_through changed in the run's netlist:

| netlist | lowest gain, 50 to 860 MHz |
|---|---|
| top level before the change | 9.61 dB |
| lna_through's inp and inn taken off X (1 Gohm to vss) | 9.60 dB |
| lna_through's yp and yn taken off Y (1 Gohm to vss) | 10.53 dB |
| lna_through taken out of the top level | 10.53 dB |

## Cause

With lten low the footer and headers are off, and ltp, ltn and the follower drains float at whatever level the leakage sets. The M4T gates stay at vbn4 through their rhigh. Where ltp floats low, M4T keeps an inverted channel, which the 100 ohm load holds at AC ground, and Y sees C4T in series with the whole gate capacitance of the 51.6/1 um follower. lna_through alone on the schematic, biased from the whole LNA's operating point at each corner, gave the following capacitance from each Y pin at 860 MHz:

| corner | ltp, floating | Y load a side |
|---|---|---|
| tt | 0.37 V | 0.24 pF |
| ss_cold | 0.62 V | 0.08 pF |
| ss_hot | 1.02 V | 0.05 pF |
| ff_cold | 0.58 V | 0.21 pF |
| ff_hot | 0.46 V | 0.22 pF |

The inputs' load from M3T and M5T is 0.10 to 0.12 pF a side at every corner. It costs no gain, and taken off X it moves S11 at ff_hot and 1.08 V only from -10.91 to -11.35 dB.

## Attempts

Gains are at ff_hot with the supply at 1.08 V. The listed misses are those of signoff/pending that the change could move: S11 with lg high, the common-mode K, IIP3 with lg high and the loop-through rows.

| attempt | change | gain | listed misses | kept |
|---|---|---|---|---|
| 1 | an inverter from ltenb, with its pmos source on vbn4, drives the far end of the M4T rhigh, so the M4T gates sit at vss with lten low | 10.29 dB, lna_through schematic | IIP3 drop with lg high at ff_hot 2.19 to 2.47 dB, schematic | no |
| 2 | two 2/0.13 um pMOS pull-ups, gated by ltenn, hold ltp and ltn at vdd with lten low | 10.32 dB schematic, 10.21 dB extracted | none worse by 0.01 or more; IIP3 drop with lg high at ff_hot 2.19 to 2.07 dB, schematic | yes |

In attempt 1 the follower has no channel, and Y saw 0.054 pF a side at every corner. IIP3 with lg low also fell at ff_hot (11.99 to 11.70 dBm), and with lg high by 0.56 dB. A gate at 0 V sits in depletion, whose capacitance moves with the gate voltage, and these runs do not separate that from the change in the linear load. The attempt was left out because it worsens IIP3 with lg high by more than 0.1 dB.

In attempt 2 the follower's source and drain sit at vdd, above its gate, so its channel is gone while the gate stays at vbn4. Y then sees 0.046 pF a side at every corner in the standalone run above, and the inputs 0.12 to 0.13 pF, because M5T's source follows its drain to vdd and M5T keeps a channel. With lten high the pull-ups are off, and the through bench's loop-through figures are unchanged to the third decimal. The through_iip3 bench was not run on the change.

## Attempt 2 against the tree before it

Both columns are `signoff sim signoff/rigtune.toml` with every cell extracted, before and after the change, with lten low unless a row names lten high.

| figure | corner | before | after |
|---|---|---|---|
| lowest gain | ff_hot at 1.08 V | 9.61 dB | 10.21 dB |
| lowest gain | tt / ss_hot / ff_hot | 12.98 / 11.69 / 10.39 dB | 13.69 / 11.69 / 11.05 dB |
| S11 | tt / ss_hot | -11.23 / -9.74 dB | -14.75 / -9.73 dB |
| S11 with lg high | tt / ss_cold / ss_hot | -7.80 / -7.36 / -7.31 dB | -9.43 / -7.53 / -7.30 dB |
| common-mode K | ss_cold / ff_hot | 0.439 / 0.628 | 0.441 / 0.623 |
| IIP3 drop with lg high | tt / ss_cold / ff_hot | 0.64 / -2.34 / 2.14 dB | -0.17 / -2.88 / 2.02 dB |
| IIP3, lg low, step_iip3 bench | tt / ss_cold / ff_hot | 10.44 / 6.42 / 12.01 dBm | 9.71 / 6.01 / 11.72 dBm |
| main gain change with lten | tt / ff_hot | 0.40 / 0.29 dB (last CI) | 0.31 / 0.36 dB |
| lna_through current, lten low | ff_hot | 732 nA (last CI) | 777 nA |
| loop-through gain, NF, isolation | every corner | | unchanged |

IIP3 with lg low falls at tt and ss_cold because the Y load at 95 and 105 MHz moved the balance of the cancelling stage's IM3, and the iip3 bench gives +9.71 dBm at tt and +6.02 dBm at ss_cold, above the +6 dBm of the stretch row. S11 with lg high stays over -8 dB at ss_cold and ss_hot, where the inputs' load sets it, and stands in signoff/pending.

## Layout

Each pull-up stands in the inverters' n-well beyond them, mirror images about the axis, with its source down to the n-well ring. ltenn crosses to both gates on Metal3, and each drain runs out on Metal3 to its half's output column, which now rises to meet it. The cell's outline is unchanged (142.90 x 142.88 um), and `signoff run signoff/lna_through.toml` passes with zero DRC errors and an LVS match.
