# R30 run: the core drawn common-centroid in two dimensions

lna_match and lna_cancel are drawn by layout/core.py on the sizes of the netlisted schematics (coupling caps 45 by 45 um, cancelling-stage rhigh 0.5 by 10 um, lna_match's R2 0.5 by 16 um). Each cell is a mirror image about a vertical axis, with half a (inp, outp) on the left and half b on the right. The transistors sit in a strip on the axis, the Metal4 columns beside it, and the MIM capacitors outside the columns.

## Floorplan

In lna_cancel the neutralising caps and their cross-overs lie at the bottom. Above them a ptap ring holds the M3 and M4 blocks, and an ntap ring over it holds the M5 block. Each side has a supply column (vss beside M3, vdd beside M4 and M5), the output column and one gate column that carries g3, g4 and g5 at their own heights. The coupling caps are placed in three rows of two, C3 level with M3, C4 with M4 and C5 with M5, and each gate reaches its top plate on TopMetal1 from the side. The output column ends above the cross-overs and continues on TopMetal1 to the top plate of the neutralising cap under it.

In lna_match the R_F pair lies side by side on the axis at the bottom, with the M1 block above it and the M2 block in an ntap ring above that. Each side has the supply, y, pmos gate and x columns, then C2 level with M2 and the damping network level with M1. CD sits on the lowest vss rail.

Every cell has a ptap guard ring on its edge, tied to vss (in lna_cancel by a Metal1 strap on the axis to the nMOS ring, in lna_match by the vss columns).

| cell | bounding box | area | before |
|---|---|---|---|
| lna_match | 160.26 x 90.96 um | 14,577 um2 | 20,228 um2 |
| lna_cancel | 266.82 x 171.36 um | 45,722 um2 | 138,199 um2 |

## Matching

Each device is one block of two rows, with a one-finger dummy at each row end.

| device | fingers a half | fingers a unit | rows |
|---|---|---|---|
| M1 | 6 | 1 | ABBAAB over BAABBA |
| M2 | 16 | 4 | ABBA over BAAB |
| M3, M5 | 30 | 5 | ABBAAB over BAABBA |
| M4 | 20 | 5 | ABBA over BAAB |

The upper row is the lower one turned upside down with the halves exchanged, so that the gate buses of the two rows face each other and each shape of half a in one row has its image in half b of the other. Each half therefore has as many units beside a dummy as the other, and its strap lies next to the source side in one row and next to the gates in the other. The bias pair of rhigh lies between the facing buses and is joined on the axis, where its port is labelled. Each end rises on Metal2 to its own half's bus beyond the row end. The n-well of a pMOS block is open between its rows so that the rhigh lies on the substrate, which its body terminal (vss) requires.

Each row has one drain strap a half on Metal3 across the fingers and one gate bus a half on Metal2 over the gate contacts. Half a's run from the row's right end to the left columns and half b's from the left end to the right ones, so every strap and bus has the same length and crosses the same stripes. The columns span the straps and buses of both halves, so the left and right columns are mirror images and differ only in where their vias land.

The neutralising cross-overs both run on Metal4 with Metal5 risers. inp leaves the bottom plate of C3P, runs right and drops onto CNP (on outn's side), and inn does the same towards CNN, 3.5 um lower, so both paths have the same length. The caps are mirrored about the axis. The Metal5 bottom plate is on the driven side: inp, yp and drvp for C3, C4 and C5, inp for C2 and vss for CD. The neutralising caps have their top plates on the outputs, as the schematic's pin order gives them.

## Strap sizing

The straps are sized for these currents a half at ff_hot: 9 mA in M3, 6 mA in M5, 3.5 mA in M4 and 2.5 mA in M1 and M2. The limits are those of the kit's SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum Current Densities, for 11 years at 105 C).

| layer | limit |
|---|---|
| Metal1, 0.16 to 0.36 um wide | 0.36 mA |
| Metal1 wider than 0.36 um | 1 mA/um |
| Metal2 to Metal5 wider than 0.3 um | 2 mA/um |
| Metal2 to Metal5, 0.2 to 0.3 um wide | 0.6 mA |
| Via1 to Via4 | 0.4 mA each |
| Cont | 0.3 mA each |

The specification gives no figure at 125 C, so the straps are sized to the 105 C one. Each strap carries its row's share, half the device's current, out to the column at its end.

| device | current a strap | strap width | density | Via2 a drain stripe | current a drain stripe |
|---|---|---|---|---|---|
| M3 | 4.5 mA | 2.4 um | 1.88 mA/um | 6 | 0.60 mA |
| M5 | 3.0 mA | 1.6 um | 1.88 mA/um | 4 | 0.40 mA |
| M4 | 1.75 mA | 1.0 um | 1.75 mA/um | 2 | 0.35 mA |
| M1 | 1.25 mA | 1.0 um | 1.25 mA/um | 2 | 0.42 mA |
| M2 | 1.25 mA | 1.0 um | 1.25 mA/um | 2 | 0.31 mA |

The output and supply columns of lna_cancel are 4.8 um wide for 9.5 mA (M4 and M5 together, 1.98 mA/um), and those of lna_match 1.4 um for 2.5 mA. Rails are 2 um on Metal2 and Metal3 together, and an M3 row draws at most 4.5 mA from each end. Between the active and the rail each source stripe widens to 0.5 um of Metal2 (1 mA against the 0.6 mA of an M3 stripe), and within the active its Metal1 and Metal2 together hold 0.96 mA.

## Results

Runs made: `make sch`, `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py -rd png=doc`, then `signoff run signoff/lna_match.toml` and `signoff run signoff/lna_cancel.toml`. Both end in SIGNOFF PASS, with zero DRC errors and an LVS match for each cell. The rows, on the drawn cell with the other stage as a schematic:

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| input_match (lna_match drawn), S11 | -21.49 dB | -15.73 dB | -25.39 dB | at most -8 dB |
| gain (lna_cancel drawn) | 14.51 dB | 14.40 dB | 12.73 dB | at least 10 dB |
| area of lna_cancel | 45,722 um2 | | | at most 70,000 um2 |

The extracted capacitance (C only) on each net, to every other net:

| pair | a | b | difference |
|---|---|---|---|
| outp, outn | 274.09 fF | 274.12 fF | 0.010% |
| g3p, g3n | 48.28 fF | 48.28 fF | 0.009% |
| g4p, g4n | 77.46 fF | 77.47 fF | |
| g5p, g5n | 48.94 fF | 48.94 fF | |
| inp, inn (lna_cancel) | 63.30 fF | 62.52 fF | 1.2% |
| inp, inn (lna_match) | 45.79 fF | 45.78 fF | |
| yp, yn (lna_match) | 82.35 fF | 82.36 fF | |
| g2p, g2n | 30.77 fF | 30.75 fF | |

The outp and g3p rows come from the parasitics bench of lna_cancel, the others from the same netlists read with rigtune.parasitics. The inputs of lna_cancel differ because the two cross-overs run at different heights, so outp sees 1.93 fF to inn and outn 2.48 fF to inp.

The planted layout fault (tests/faults/layout_crossed_output.patch) is caught by LVS in the faults check of lna_cancel: "the ports outp and outn are shorted". The coupling fault (tests/faults/small_m3_coupling.patch, C3P and C3N at 4.5 um) was applied to a copy of the tree, where the patched cell passed DRC and LVS and the gain row of lna_cancel fell to 3.83 dB at ss_cold (4.32 dB at tt, 4.22 dB at ff_hot). The fault is listed in the whole LNA's configuration, which was not run here, nor was the model bench.

## Failures on the way

| failure | cause | fix |
|---|---|---|
| Cnt.b, 12 in each cell at the guard-ring corners | the ptap1 and ntap1 strips place their end contacts 0.08 um from the strip's end, so abutting strips put contacts 0.16 um apart | side strips stop 0.25 um short of each corner, and the gap is filled with Activ (and pSD on a ptap ring) |
| LVS of lna_cancel: 5 nMOS and 3 pMOS groups in the layout against 4 and 2, 22 nets against 19 | the columns spanned half a's straps and buses only, so half b's highest strap and bus in a row missed the outn and gate columns | columns span the straps and buses of both halves, which also makes them mirror images |
| outp 273.47 fF against outn 269.92 fF (1.3%) | M3 and M5 in three rows, ABBA, BAAB, ABBA, gave half a four row-end units and two straps on the source side against half b's two and one | two rows of three units a half, ABBAAB over BAABBA |
| g3n 52.67 fF against g3p 50.13 fF (4.9%) | with both rows the same way up, the lower row's far bus (half b) ran 0.5 um below the upper row's vss rail | upper row upside down, buses facing, bias pair between them |
| one Via2 a drain stripe on the 0.6 um drain strap of M1, 0.4 mA against 0.42 mA | found when the sizing was checked, not by a tool | straps at least 1 um wide, which holds two Via2 on a stripe |
