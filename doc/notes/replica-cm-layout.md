# replica_cm drawn in common-centroid rows

layout/replica_cm.py draws replica_cm from the kit's PCells on the sizes of its schematic, in the manner of bias_ref: one column of rows, a Metal3 track for each net in a row and a Metal4 trunk for each net of the cell. The rows and trunks are drawn by layout/rows.py, which both scripts share. The schematic lost its nine estimated wire loads (CW_*), and its netlist is otherwise unchanged.

## Floorplan

From the bottom, the cell holds the resistor band, three nMOS rows, the pMOS rows in an n-well on vdd and the input pair in an n-well of its own. The pair's body is tail, so its well is a separate ntap ring tied to tail. A ptap ring surrounds the cell and is tied to vss where the vss trunk crosses it.

| place | contents |
|---|---|
| resistor band, rppd | RZ, then the 20 divider units and 3 dummies |
| resistor band, rhigh | a dummy, RW in 8 strips of 40 um, RK1 in 2 of 40.5 um, RK2 in 7 of 41 um, R4F, a dummy, R2 and R3 |
| nMOS row 1 | MDIV, MENN, MOFF3, MW2N, MW3N, MWDN, MWAN1, MWAN2, MWIN |
| nMOS row 2 | MLD0 and MLD1, with M6 split to both ends |
| nMOS row 3 | M3R, M3D, M4D and M4R |
| vdd well | the enable and window pMOS, then M5R with M2D, then the ibota mirror (MBIAS, MTAIL, M7) |
| tail well | MINN and MINP |

The resistors stand upright in one band. The strips of RW, RK1 and RK2 are in series, and LVS merges them into the schematic's single devices. Each resistor end rises on Metal2 to a Metal3 track below or above the band. A net with a trunk has a track of its own, and the divider's and the strips' inner nodes share tracks where they do not overlap. Where such a node joins two neighbouring strips it is a Metal1 jumper instead.

In every row the sources and drains rise on Metal2 to tracks over the actives, and the gates are joined on poly above the row and rise to tracks above it. The 24 trunks lie on a 1.2 um pitch on the cell's axis (vss takes two), and each takes its tracks with Via3 at every crossing. Every port is labelled on its trunk.

The five MIM caps lie over the band and the rows in three tiers: C2 and C3 over the band, CC and C4F over the nMOS rows, and CWD over the vdd well. The trunks are ordered so that both nets of each cap pass under it. Each cap lands on them below its lower edge, the bottom plate on a Metal5 tab with Via4 and the top plate on TopMetal1 down to a pad with TopVia1 and Via4.

Each bottom plate is Metal5 0.6 um beyond its cap and wider than 10 um, so two caps side by side in a tier need 0.6 um between their plates (M5.f, over a run of more than 10 um). CC and C4F keep 0.8 um, with C4F as far right as the vss trunk under it allows, and the script stops where a tier's plates come closer. The kit's KLayout deck does not report this space between two plates that are both wide: `run_drc.py` (maximal rules, deep and flat) gave no error on the cell with 0.3 um between CC and C4F. A space check on the merged Metal5 with a projection of more than 10 um, run once with KLayout's Python module, outside the project's files, on every drawn cell for Metal1 to Metal5 (rules M1.e, M1.f, Mn.e and Mn.f), finds that one place and nothing else, and nothing on the cell as now drawn.

| version | bounding box | area |
|---|---|---|
| committed | 86.46 x 181.96 um | 15,732 um2 |

signoff/replica_cm.toml holds the area at most 17,300 um2, a row of the project's own. The rows are narrower than the band and the cap tiers, so the sides of the two wells are empty.

## Fingers

Every device keeps the fingers of its schematic, because the kit's PSP model scales with the width of one finger (bias_ref drawn in common-centroid rows, Finger width). MLD0 and MLD1 are the exception. Each is one 16 um finger in the schematic and is drawn as two 8 um fingers, because a single finger each cannot be common-centroid. The narrower fingers do change the devices. In a DC sweep at tt (V_DS 0.6 V) two 8 um fingers at L = 8 um conduct 14% less than one 16 um finger at V_GS = 0.4 V, and their gm is 9% lower. Both loads move alike, so the mirror holds, and the loop bench's common-mode error at tt, which every change in the cell moves, is 2.2 mV against 1.8 mV with replica_cm as a schematic.

M4D and M4R keep their single 8.6 um finger. That is the finger of M4 in the core (172 um in 20 fingers), which M4R copies and whose gates M4D biases, so splitting them would move M4D's diode voltage against the core's fingers.

Magic extracts 63 transistors against the schematic's 33 devices: 53 fingers and 10 row-end dummies. The extraction also holds the 46 resistor strips and the 5 caps.

## Matching

Each matched group stands in one row, so its devices share a centroid in y. In x each group is a palindrome about its own centre, with a one-finger dummy of the outer unit's size at each end whose gate, source and drain are on the row's supply. In the table [ ] marks the centre unit.

| group | row, left to right | centroid in x |
|---|---|---|
| M3R, M3D, M4D, M4R | D M3R M3D M4D [M3R] M4R M3D M3R D | M3R and M3D shared; M4D and M4R 4.09 um apart, one each side of the centre |
| M5R, M2D | D M5R M2D [M5R] M2D M5R D | shared |
| MBIAS, MTAIL, M7 | D MTAIL M7 MBIAS MBIAS M7 MTAIL D | shared |
| MINN, MINP | D MINN MINP MINN MINP MINP MINN MINP MINN D | shared, interdigitated |
| MLD0, MLD1 | M6 D MLD0 MLD1 MLD1 MLD0 D M6 | shared |
| RD1 to RD13 (H), RD14 to RD20 (L) | D L H H H L H H L H L D H H L H H H L H H L D | shared |

The dummies of the pair are tied to tail, the pair's own supply. The divider's three dummies (at the ends and at the centre) are rppd strips of the units' size with both ends on vss. A group of 7 units cannot be symmetric about the centre of 23 places, so the L units stand at places 1, 5, 8, 10, 14, 18 and 21 and share only the first moment with the H units (place 11 on average for both).

The switches, the window logic, RZ, R2, R3, R4F, RW, RK1 and RK2 are not matched.

## Straps

At ff_hot the core's M3 draws 9 mA a half, so M3R draws 0.9 mA, M5R 0.6 mA, M3D 0.41 mA (M3's 1:21.7) and M4R and M4D together 0.35 mA. The vss track of nMOS row 3 carries 1.3 mA. The limits are those of the R30 note on the drawn core (Strap sizing).

| piece | width or count | capacity |
|---|---|---|
| vss and orep tracks of nMOS row 3, vdd and orep tracks of the M5R row | 1.1 um | 2.2 mA |
| other Metal3 tracks | 0.4 um | 0.8 mA |
| vss trunk | 2.0 um | 4 mA |
| other Metal4 trunks | 0.8 um | 1.6 mA |
| stripe to a 1.1 um track | 2 Via2 | 0.8 mA |
| 1.1 um track to the orep trunk | 4 Via3 | 1.6 mA |

Each finger of the replica stack is a unit of its own, so no stripe carries more than 0.3 mA, under the 0.36 mA of Metal1 from 0.16 to 0.36 um wide.

## Wire loads

The extraction gives each net its wiring, C only, to every other net:

| net | estimate | extracted |
|---|---|---|
| orep | 20 fF | 75.3 fF |
| x1 | 10 fF | 70.5 fF |
| vota | 20 fF | 135.1 fF |
| vcm | 10 fF | 63.5 fF |
| tail | 10 fF | 59.8 fF |
| ibp2 | 20 fF | 66.7 fF |
| ibn3 | 20 fF | 71.8 fF |
| ibota | 20 fF | 29.1 fF |
| ibn4 | 20 fF | 53.5 fF |

The whole cell has 1,112 fF of wiring. vota is CC's bottom plate, whose edge and underside add to its wires.

## Benches

The extraction keeps the schematic's net names and renumbers the devices. The loop bench reads v(xreplica.orep) and v(xreplica.vcm) and runs as before. Three readings needed mending:

| bench | reading | mend |
|---|---|---|
| null | ids, gm and gmb of M3R, M5R, M4R and M4D by instance | a copy of each outside the cell, at its original's terminal voltages through unity-gain sources |
| iip3 | v_dsat of M3R and M5R by instance | copies as in null |
| noise | the ota group named the OTA's devices by instance (xmtail, xminn, ...) | rigtune.noise names replica_cm's devices by their nets, as it does the core's, and the group matches those names |

On the schematic the copies in the null bench give every figure to the printed digit (i3_ma 5.372, i4_share 0.37471, condition_error 0.033387 at tt). The ready and startup benches read no device of the cell.

## Results

`signoff run signoff/replica_cm.toml` ends in SIGNOFF PASS: zero DRC errors, an LVS match, and the rows below, with replica_cm drawn and the rest of the LNA as schematics.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| loop_stability, phase margin | 60.99 deg | 67.06 deg | 49.82 deg | at least 45 deg |
| area | 15,732 um2 | | | at most 17,300 um2 |

The whole LNA now simulates replica_cm from its extraction, with every other cell extracted as well. At tt (`signoff sim signoff/rigtune.toml BENCH --corner tt --samples 0`):

| figure | replica_cm schematic | replica_cm extracted |
|---|---|---|
| loop phase margin | 61.42 deg | 60.64 deg |
| loop unity-gain frequency | 6.65 MHz | 6.26 MHz |
| OTA margin | 0.510 V | 0.535 V |
| NF, highest from 100 to 860 MHz | 2.280 dB | 2.280 dB |
| condition error | +4.3% | +4.4% |
| IIP3 | 9.47 dBm | 9.48 dBm |
| readiness | 0.97 us | 0.98 us |
| start-up | 0.12 us | 0.12 us |

The schematic column of the condition error, IIP3, readiness and start-up is that of the README's results (commit 08508bd). The other figures come from runs of this tree before the change.

The loop, null and ready benches at every corner, on the extracted cells, against the README's results with replica_cm as a schematic:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| phase margin, schematic | 61.4 deg | 67.9 deg | 67.1 deg | 58.6 deg | 50.7 deg |
| phase margin, extracted | 60.6 deg | 66.7 deg | 65.6 deg | 58.6 deg | 49.8 deg |
| condition error, schematic | +4.3% | -8.0% | +1.1% | +6.0% | -2.3% |
| condition error, extracted | +4.4% | -8.0% | +1.2% | +6.0% | -2.2% |
| readiness, schematic | 0.97 us | 1.74 us | 1.13 us | 0.82 us | 0.76 us |
| readiness, extracted | 0.98 us | 1.85 us | 1.15 us | 0.85 us | 0.76 us |

Readiness at ss_cold loses 0.11 us and keeps 0.15 us to its 2 us limit, the largest change that the drawn cell makes. Its cause was not traced. The replica loop's unity-gain frequency at tt also falls by 6% with the extracted wiring.

The cm_kick bench at tt gives a least common-mode damping ratio of 0.128, as before.

## Failures on the way

| failure | cause | fix |
|---|---|---|
| V1.c1, 49 errors at the resistor ends | the Via1 of each end was placed from the PCell's outline, but the end contact's Metal1 is only 0.26 um (rhigh) or 0.30 um (rppd) tall and stands 0.13 to 0.15 um off the body, so the via stood partly outside it | Via1 centred on the contact |
| the script stopped: the vss trunk is not under C4F | the script wants each cap's trunks at least 1 um inside its edge, and the vss trunk was 0.9 um inside C4F | C4F moved 0.5 um left |
| 0.9 mA on a 0.8 mA track | found when the straps were checked, not by a tool: M3R's drain and the vss of its row were on 0.4 um tracks | tracks of two pitches, and a vss trunk of two pitches |
