# Gain-step shunt in the drawn lna_cancel

The gain step's shunt (RSP, MSW, RSN) and its two inverters are drawn in lna_cancel by `step_driver()` and `shunt()` in layout/core.py. They sit on the cell's axis above the n-well ring of M5, in the band between the C5 capacitors that was empty before. The output columns only have to be extended upwards to reach it, so the shunt needs no cross-over of its own. The cell grows from 266.82 x 171.36 um to 266.82 x 176.46 um (47,083 um2, against the 70,000 um2 of its area row).

## Floorplan

From the M5 ring upwards the gain step holds the inverters, a ptap strip, the shunt band and the guard ring's top side.

In the shunt band RSP and RSN are turned by 90 degrees, so the signal runs across the band from outp through RSP, MSW and RSN to outn. RSP is on the outp side and RSN its mirror image on the outn side. Every resistor contact is strapped up to Metal3 over its whole length and carries a Metal3 spine beside it. The outer spine takes a Metal3 strap at the band's centre out to the output column, which is extended upwards on Metal4 from the M5 straps to meet it. The two output connections are mirror images on the same layers and have the same length.

MSW is drawn as rows of two units, one on each side of the axis, each unit the mirror image of the other. A unit has an even number of fingers, so the left unit has shp on both of its end stripes and the right unit has shn on both. Each net then has the same number of stripes (7 of each for the present sizes), and the switch looks the same from either resistor. shp is strapped on Metal3 over the upper part of every row and shn over the lower part. These straps, and the inner spines that gather them, map onto each other under a half turn about the centre of the switch. The gate is contacted by poly lines below and above every row, which lgd ties together on Metal2 on the axis between the two units.

| device | place | body |
|---|---|---|
| RSP, RSN | shunt band, left and right of the switch | substrate, under the guard ring and the ptap strip |
| MSW | shunt band, on the axis | ptap strip below, guard ring above |
| MIP, MDP | just above the M5 ring, in an n-well joined to the ring's | ring's ntap (vdd) |
| MIN, MDN | under the ptap strip, on the same gate lines as the pMOS | ptap strip (vss) |

Each inverter is a pMOS under an nMOS on one vertical gate line, with its gate contact between the two wells. The driver (MDP, MDN) has its drain stripe on the axis, so lgd rises straight on Metal2 to the switch's gate lines. lgb crosses to the driver's gate on Metal1, and lg comes in on Metal2 to a Metal4 pad that carries its label. MIP's source drops onto the M5 ring, and the nMOS sources rise onto the ptap strip. The strip is fed with vss from the guard ring above by one Metal2 riser on each side, outside the resistors.

Note that vbn4 exists in the cell only at the join of the M4 bias pair, between the M4 rows. It reaches MDP's source on Metal4 along the axis (about 65 um, between the win and winb lines, which are mirror images about it). The line carries only the switch's gate charge at a mode change, and because it lies on the axis it couples to both halves alike.

## Sizes

All sizes come from SIZES, so that a change is one line.

| entry | value | meaning |
|---|---|---|
| rs | (20, 0.8) | RSP and RSN, w and l in um |
| sw | (120, 0.5, 12, 6) | MSW: w and l in um, fingers, fingers a unit |
| ip, in | (1, 0.13), (0.5, 0.13) | the lg inverter, one finger each |
| dp, dn | (4, 0.13), (2, 0.13) | the driver, one finger each |

The switch has one row for every pair of units. The band is as tall as the longer of the resistors and the switch. Each row holds two straps, so the finger width must be at least twice the strap width plus 1.4 um, and the script stops with a message where it is not. Fingers that are too short are cured by units of fewer fingers, which adds rows and narrows each row's strap.

DRC and LVS were rerun clean, with the switch then at (168, 1.0, 20, 10), with each of these changes on its own: rs (10, 0.8), (40, 0.8) and (20, 1.6); sw (336, 1.0, 20, 10), (168, 2.0, 20, 10), (168, 1.0, 40, 10), (84, 1.0, 20, 5) and (168, 0.5, 10, 5). The largest was rs at 40 um, with 266.82 x 196.46 um (52,419 um2). An rppd shorter than 0.5 um cannot be drawn, because the kit's PCell draws it at 0.5 um, and LVS then fails on l.

## Current density

The shunt carries no DC. Its metal is sized for a peak signal current of 4.5 mA (SHUNT_PEAK), which is 0.4 V of differential swing across the shunt's 90 ohm (22 mS a side). That swing is the main mode's at the two-tone bench's level, and the gain step halves it. The limits are those in r30-core-layout.md.

| path | width | peak current | limit |
|---|---|---|---|
| shp and shn straps, Metal3 | 2.4 um | 4.5 mA | 4.8 mA |
| spines and output straps, Metal3 | 2.4 um | 4.5 mA | 4.8 mA |
| switch stripe, Metal1 and Metal2 of 0.21 um | | 0.64 mA | 0.96 mA |
| Via2 under a strap, 6 a stripe | | 0.64 mA | 2.4 mA |
| Via2 along a resistor contact, 48 | | 4.5 mA | 19 mA |

## Results

| check | result |
|---|---|
| DRC, LVS | clean |
| output_balance (stretch) | 0.0029% |
| gate_balance (stretch) | 0.18% |
| signoff/lna_cancel.toml | SIGNOFF PASS, with the crossed-output fault caught by LVS |

The step bench at tt with the switch at 168/1 um, with lna_match and lna_cancel extracted and bias_ref and replica_cm as schematics (`signoff sim signoff/rigtune.toml step --corner tt --samples 0`):

| figure | value |
|---|---|
| step_db_50mhz | 5.56 dB |
| step_db_100mhz | 5.59 dB |
| step_db_860mhz | 5.77 dB |
| gain_low_min_db, gain_high_min_db | 14.01 dB, 8.24 dB |
| s11_high_max_db | -11.35 dB |
| k_high_min | 3.13 (at 1995 MHz) |
| nf_high_max_db | 2.49 dB |
| condition_error_high | 0.043 |

## Fault

tests/faults/step_switch_polarity.patch gives the driver's gates lg in place of lgb, in the schematic and in the layout alike. The shunt is then switched in while lg is low, in the main mode, and out while lg is high. LVS passes on the patched copy, and the extracted netlist has MDP and MDN with their gates on lg.
