# Loop-through driver layout

lna_through is drawn by layout/through.py on the sizes of its netlisted schematic, in the way that lna_cancel is drawn. The cell is a mirror image about a vertical axis, with half a (inp, yp, ltp) on the left and half b on the right. The rows, straps, columns and cap groups that both scripts use are in layout/pairs.py, which took them from layout/core.py without changing lna_match or lna_cancel (an XOR of every layer and label is empty). Every size is in the table SIZES at the top of the script, so that a change of M4T or of a switch is one line.

## Floorplan

The transistors sit in a strip on the axis. From the bottom, a ptap ring holds the footer MFT, the M3T block and the M4T block, and an ntap ring above it holds the headers and the M5T block. The two inverters stand above the ntap ring, each a pMOS in an extension of the ring's well under its nMOS, with a ptap strip over them. The two output pull-ups stand in the same well beyond the inverters, mirror images, with their sources down to the ring.

Each side has three Metal4 columns outside the rings. The innermost carries foot from MFT to the M3T rails, head4 from the M4T rails to the headers and head5 from the headers to the M5T rails, at heights that do not overlap. The output column (ltp or ltn) spans the drain straps of all three devices and rises above the ring to its pull-up's drain, which runs out to it on Metal3, and the gate column carries g3t, g4t and g5t at their own heights and reaches each top plate on TopMetal1. The coupling caps are stacked outside the columns, C3T level with M3T, C4T with M4T and C5T with M5T. Each Metal5 bottom plate, the far plate, is on the pin side (inp for C3T and C5T, yp for C4T). Because C3T and C5T share inp, their plates are joined by a Metal5 bar outside the caps, clear of C4T.

MFT is one 10-finger device centred on the axis. Its vss strap runs out to the ptap ring and its foot strap to the supply columns. MH5 is centred on the axis in the header row with a 2-finger unit of MH4 mirrored at each end. That row holds three straps, head4 at the bottom, vdd in the middle, out to the ntap ring, and head5 at the top. ltenb runs down the axis on Metal4 from the inverters to the header gates, and ltenn on Metal5 past every row to the footer gate. Both lines cross the straps of both halves alike. Above the inverters ltenn also crosses the axis on Metal3 to both pull-up gates.

| port | place |
|---|---|
| inp, inn, yp, yn | Metal5 bottom plates of C3T and C4T |
| ltp, ltn | Metal4 output columns |
| vbn3, vbn4, vbp5 | Metal1 joins of the bias pairs on the axis |
| lten | Metal4 pad left of the inverters |
| vss | Metal3 source strap of MFT |
| vdd | Metal3 source strap of the header row |

## Matching

Each matched device is one block of two rows with a one-finger dummy at each row end, tied to the row's rail.

| device | fingers a half | fingers a unit | rows |
|---|---|---|---|
| M3T, M5T | 12 | 3 | ABBA over BAAB |
| M4T | 6 | 1 | ABBAAB over BAABBA |
| MFT | 10 (both halves) | 10 | one device on the axis |
| MH5 | 18 (both halves) | 18 | one device on the axis |
| MH4 | 4 (both halves) | 2 | two units mirrored about the axis |

The upper row of a block is the lower one upside down with the halves exchanged, and each half's strap and bus run from its own column to the far end of the row, as in lna_cancel. M4T's six fingers a half cannot form four equal units, so its units are single fingers.

A pair of the 25 um bias resistors across the axis would be three to four times as wide as the rows, so they do not lie between the rows as lna_cancel's do. Each stands upright beyond its half's row end, with its foot under the lower rail, where a Metal1 line under the rail joins it to the other half's across the axis and carries the port label. Its head rises on Metal2 to its half's bus in the upper row. The rows of a block part far enough for the resistor to fit between their rails (0.8 um, and 0.88 um for M4T's 8.6 um fingers). The n-well of the M5T block is open 0.5 um round each resistor, so that the rhigh lies on the substrate that its body terminal (vss) requires.

## Straps

The straps are sized for the copy's worst-corner currents (ff_cold), 2.8 mA a half in M3T and 1.8 mA in M5T, with M4T carrying the difference. The footer carries both halves of M3T and each header both halves of its device. An operating point at ff_cold with the trim at mid code gives 2.0, 1.16 and 0.85 mA. The limits are those of the kit's SG13G2 Process Specification (Rev. 1.2, section 2.15), as listed in the R30 core layout note, section Strap sizing.

| strap | current | width | inner stripe | along the stripe | Via2 a stripe |
|---|---|---|---|---|---|
| M3T drain, each row and half | 1.4 mA | 1.0 um | 0.47 mA | 0.47 mA | 2 |
| M5T drain, each row and half | 0.9 mA | 1.0 um | 0.30 mA | 0.30 mA | 2 |
| M4T drain, each row and half | 0.5 mA | 1.0 um | 0.17 mA | 0.17 mA | 2 |
| MFT foot and vss | 5.6 mA | 2.8 um | 1.12 mA | 0.43 and 0.75 mA | 7 |
| header head4 | 2.0 mA | 1.2 um | 1.00 mA | 0.83 mA | 3 |
| header vdd | 5.6 mA | 2.8 um | 0.50 mA | 0.25 mA | 7 |
| header head5 | 3.6 mA | 1.8 um | 0.40 mA | 0.22 mA | 4 |

A switch's straps are Metal3 bands across its active, so a stripe carries only the current of the finger length beyond its band. The script stops with a message where a stripe would carry more than the 0.96 mA of its Metal1 and Metal2 or more than its Via2 hold. The supply and output columns are 1.4 um wide for 2.8 mA, which is one side's share of foot and the whole of ltp or ltn. The rails are 2 um of Metal2 and Metal3 for at most 2.8 mA.

## Area

| cell | bounding box | area |
|---|---|---|
| lna_through | 142.90 x 142.88 um | 20,418 um2 |

The area row of the cell's configuration holds it at most 22,500 um2. The caps set the width, and their stack is about as tall as the transistor strip.

## Results

`signoff run signoff/lna_through.toml -j 2` ends in SIGNOFF PASS, with zero DRC errors and an LVS match. Magic extracts 112 transistors (100 fingers of the schematic and 12 dummies), 6 rhigh and 6 cap_cmim. The gain row simulates the drawn cell with the rest of the LNA as schematics.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| through_gain, lowest loop-through gain | 4.34 dB | 5.21 dB | 0.39 dB | at least 0 dB |
| same, lna_through as its schematic | 4.44 dB | 5.29 dB | 0.51 dB | |

The extracted capacitance (C only) of each net to every other net:

| pair | a | b |
|---|---|---|
| ltp, ltn | 117.45 fF | 117.24 fF |
| g3tp, g3tn | 24.52 fF | 24.41 fF |
| g4tp, g4tn | 33.26 fF | 33.26 fF |
| g5tp, g5tn | 24.75 fF | 24.63 fF |
| inp, inn | 45.38 fF | 45.38 fF |
| yp, yn | 20.48 fF | 20.48 fF |

In the whole LNA the cell is now simulated from its extraction, like lna_match and lna_cancel. `signoff sim signoff/rigtune.toml through -j 1 --corner tt --samples 0` with lna_through as its schematic and then drawn:

| figure | schematic | drawn |
|---|---|---|
| lt_gain_min_db | 4.158 | 3.955 |
| lt_gain_max_db | 4.534 | 4.397 |
| lt_nf_max_db | 5.157 | 5.205 |
| isolation_min_db | 26.025 | 26.323 |
| lt_condition_error | -0.027 | -0.017 |
| main_gain_min_db | 13.470 | 13.386 |
| main_s11_max_db | -13.202 | -12.655 |
| main_nf_max_db | 2.287 | 2.287 |
| run time, one thread | 122 s | 197 s |

The noise bench at tt gives 2.2833 dB on the schematic and 2.2835 dB drawn. The loop-through is off there, and the noise post reads the extracted cell without naming its devices by their nets.

At the other corners the drawn cell lowers the loop-through gain by about 0.2 dB as well.

| corner | lt_gain_min_db | lt_nf_max_db | isolation_min_db |
|---|---|---|---|
| ss_cold | 5.250, drawn 5.046 | 3.643, drawn 3.674 | 23.265, drawn 23.579 |
| ss_hot | 1.078, drawn 0.888 | 7.393, drawn 7.453 | 26.485, drawn 26.761 |
| ff_cold | 5.991, drawn 5.785 | 4.008, drawn 4.048 | 26.445, drawn 26.760 |
| ff_hot | 0.097, drawn -0.110 | 8.877, drawn 8.956 | 29.438, drawn 29.686 |

through_noise (at most 6 dB) fails at ss_hot and ff_hot and through_isolation (at least 25 dB) at ss_cold on the schematic as well, so the layout does not decide them. through_gain_min fails at ff_hot only with the cell drawn, and stands in signoff/pending.

## Fault

tests/faults/through_c4_from_x.patch takes C4TP and C4TN from inp and inn instead of yp and yn, in the schematic and in the layout script alike. The followers then carry the input itself, against M3T and M5T, and the matching stage's noise is no longer cancelled. On a copy of the tree the patched cell passes DRC and LVS, and the through bench at tt gives:

| figure | clean | fault |
|---|---|---|
| lt_gain_min_db | 3.955 | -1.132 |
| lt_nf_max_db | 5.205 | 9.731 |
| isolation_min_db | 26.323 | 25.444 |

through_gain_min and through_noise both go from met to missed at tt. The fault is aimed at through_gain_min. Because that row fails at ff_hot without the fault too, the whole LNA's faults check cannot count the catch until the row passes, and the fault stands in signoff/pending.

## Failures on the way

| failure | cause | fix |
|---|---|---|
| the crossed-output fault patch of lna_cancel no longer applied | mos_row had moved to layout/pairs.py | the patch changes mos_row there, and now shorts ltp to ltn in lna_through as well |
| LVS of the fault copy: "the port yp has no label on a drawn shape of the top cell" | with C4T on inp nothing in the cell was on yp, while the schematic keeps yp as a pin | the patch leaves yp and yn on Metal4 pads of their own under C4T, so both sides have an open port |
| through_gain_min at ff_hot, -0.110 dB against +0.097 dB on the schematic | the wiring on the gates takes a share of the 2.4 pF coupling caps | not fixed, see below |

The loss at ff_hot was split by removing groups of extracted capacitors from the through bench's netlist, with the lt gain read at three frequencies.

| lna_through netlist | 50 MHz | 455 MHz | 860 MHz |
|---|---|---|---|
| schematic | 0.530 dB | 0.571 dB | 0.097 dB |
| extracted | 0.419 dB | 0.410 dB | -0.110 dB |
| extracted, no wiring capacitors | 0.543 dB | 0.582 dB | 0.102 dB |
| without the gate nets' capacitors | 0.542 dB | 0.558 dB | 0.050 dB |
| without the output nets' | 0.433 dB | 0.429 dB | -0.081 dB |
| without the pins' | 0.420 dB | 0.431 dB | -0.075 dB |
| without the rails' | 0.428 dB | 0.425 dB | -0.082 dB |

The finger-by-finger transistors cost nothing here. The gates take 0.16 dB of the 0.21 dB at 860 MHz, about half of it to vss and half between gates, mostly between the p and n gates of one device. The row needs 0.11 dB, two thirds of what the gate wiring costs, which shorter wiring cannot give, so the margin has to come from the schematic (the coupling caps or M4T).
