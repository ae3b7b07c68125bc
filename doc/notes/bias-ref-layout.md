# bias_ref drawn in common-centroid rows

layout/bias_ref.py draws bias_ref from the kit's PCells on the sizes of its schematic, with no device split other than into units of its own fingers. The primitives that it shares with layout/core.py (layers, cuts, metal stacks, labels, PCells, tap rings and the picture) moved to layout/draw.py, and core.py still writes the same lna_match and lna_cancel (an XOR of every layer and label is empty). The rows, their tracks and the column trunks later moved to layout/rows.py, which replica_cm shares, and bias_ref's GDS stayed the same by the same XOR.

## Floorplan

The cell has two columns of rows. The left one holds, from the bottom, RVT and R1 laid flat, the five rows of the beta multiplier's nMOS core and the two rows of the vbn mirror. The right one holds the switch row and the logic row, then an ntap ring with the pMOS rows: the enable and trim logic, the two rows of the threshold loop's mirror, the beta multiplier's pMOS mirror and the two rows of the ibn4 mirror. CM lies over the upper pMOS rows.

Every unit is a PCell of its own. In each row the sources and drains rise on Metal2 to Metal3 tracks over the actives, one track a net, and the gates are joined on poly above the row and rise to Metal3 tracks above it. Each column has one Metal4 trunk a net, which takes its tracks with two Via3 at each crossing. The ten nets used in both columns (vss, rtail, vtg, vbnc, vbp, nst, pd4, vbn, nn2, nota) meet on Metal5 bridges. Each port is labelled on its trunk, or on its track where it has no trunk (ibp2, ibota, ibn3).

| version | bounding box | area |
|---|---|---|
| one column, resistors in a band at the bottom | 63.22 x 242.96 um | 15,360 um2 |
| one column, switches in the rows of their mirrors | 63.22 x 225.76 um | 14,273 um2 |
| two columns (committed) | 117.62 x 120.76 um | 14,204 um2 |

signoff/bias_ref.toml holds the area at most 15,000 um2, a row of the project's own.

## Finger width

Every bench of the LNA simulates bias_ref from its extraction, and Magic extracts each finger as a transistor of its own. The 56 devices of the schematic become 257 transistors, and a two-tone run at tt (`signoff sim signoff/rigtune.toml iip3 -j 1 --corner tt --samples 0`) takes 140 s against 85 s with bias_ref as a schematic, at the same timepoints and iterations.

Wide fingers were tried on a branch and not kept. The beta multiplier's core (MN1, MN2, MS2) at 30 um fingers and the ibn4 mirror (MPD4, MP4N) at 20 um cut the extraction to 175 transistors and the same run to 100 s, but they moved ibn4 by -6.8% at tt. The kit's PSP model scales with the width of one finger, strongly in weak inversion (a diode at L = 2 um and 0.1 uA/um needs 184 mV with 10 um fingers, 157 mV with 30 um and 189 mV with 8 um), and MNS2's 16 um cannot be split into 30 um fingers, so its share of pd4 against MN1 no longer held. The fingers stay at 10 um until the core's sizes allow one common width that MNS2 shares.

## Matching

Each matched group is a palindrome about its own centre: the units right of the centre are drawn mirrored, and a one-finger dummy of the outer unit's size stands at each end, with its gate, source and drain on the rail, so that LVS drops it. Every device of a group therefore has its centroid on the group's axis. In the table, a figure after a name is the fingers of one unit and [ ] marks the centre unit.

| group | rows, left to right | centroid |
|---|---|---|
| MN1, MN2, MS2, MNS2 | outer: D MN2:3 MN2:3 [MN1] MN2:3 MN2:3 D; inner: D MN2:3 MN1 MN2:3 MN2:3 MN1 MN2:3 D; middle: D MNS2 MS2 [MS2] MS2 MNS2 D; then inner and outer again | x and y, for all four |
| MN3, MN12, MN13 | a: D 12 3 13 12 3 12 [12] 12 3 12 13 3 12 D; b: D 12 3 12 13 12 12 [13] 12 12 13 12 3 12 D | x; in y MN3 has 4 and 2 fingers, MN12 7 and 8, MN13 2 and 3 |
| MNB, MNS1 | D MNS1 [MNB] MNS1 D, with MN14, MN15, MNE4 left and MNA right | x and y |
| MP1, MP2, MP3, MPINJ | D MP3 MP1 MP2 [MPINJ] MP2 MP1 MP3 D | x and y |
| MPY, MPX, MPR, MP4, MP6, MP8, MP10 | a: D MP4:2 MP8 MP4:2 MP10 [MP6] MP10 MP4:2 MP8 MP4:2 D, with MP5 and MP7 left and MP9 and MP11 right; b: D MP4:2 MPR MP10 MPX MP4:2 MPY MPY MP4:2 MPX MP10 MPR MP4:2 D | x; MPY, MPX and MPR share row b, MP4 and MP10 are half in each row, the trim legs MP6 and MP8 are in row a |
| MPD4, MP4N | two alike rows: D MP4N:5 MPD4:5 MP4N:5 MP4N:5 MPD4:5 MP4N:5 D | x and y |
| R1, RVT | each between two dummies 2 um longer, whose ends are joined on Metal1 and tied to vss | |

An odd number of fingers can share a centroid only at the centre of its row, and the vbn mirror has two devices with odd counts (MN12 15, MN13 5), so its y centroids differ by up to 2.3 um (MN3 against MN13, 0.27 of the 8.7 um row pitch). The rest of the held-overdrive loop (MNA, MPU, the enable and trim switches) is unmatched and stands in the plain parts of the rows.

## Dummies, taps and rings

Besides the row-end dummies, each nMOS row stands above a ptap strip and each pMOS row above an ntap strip, both tied to their supply trunk, because the deck holds every N+ and P+ active within 20 um of a tie (LU.a, LU.b). An ntap ring surrounds the n-well and a ptap ring the cell, tied to vdd and vss where their trunks cross them.

## Straps

At ff_hot and mid trim a scratch operating point of the whole LNA gives bias_ref 0.33 mA from vdd. The largest branch currents are ibn3 and ibp2 at 0.10 mA (0.115 mA with every trim leg on), MP4 0.080 mA and MP4N 0.060 mA. The straps were sized for 0.4 mA in MP4N all the same. The limits are those of r30-core-layout.md.

| piece | width or count | capacity |
|---|---|---|
| Metal3 track | 0.4 um | 0.8 mA |
| Metal4 trunk, Metal5 bridge | 0.8 um | 1.6 mA |
| track to trunk | 2 Via3 | 0.8 mA |
| bridge to trunk | 4 Via4 | 1.6 mA |
| stripe to track | 1 Via2 | 0.4 mA |
| tap to trunk | 4 of each via | 1.6 mA |

## Wire loads

The schematic lost its seven estimated wire loads (cparasitic, 5 to 30 fF). The extraction now gives each net its wiring, C only, to every other net:

| net | estimate | extracted |
|---|---|---|
| vbp | 30 fF | 152.4 fF |
| vbnc | 30 fF | 283.8 fF |
| rsrc | 10 fF | 126.4 fF |
| vbn | 20 fF | 124.0 fF |
| nst | 5 fF | 37.5 fF |
| enb | 10 fF | 44.8 fF |
| vty | 20 fF | 78.8 fF |

The whole cell has 1,233 fF of wiring. vbnc and vbp run through five core rows and across to the other column.

## Benches

The startup bench read the currents of R1 and RVT as @n.xdut.xbias.xr1.nr1[ibody], and the loop bench read V_DSAT of MNA, MNB, MPX, MPY and MPR by instance name. The extraction renumbers the devices, so both failed on a drawn bias_ref ("no such vector iref"). Each bench now holds copies outside the cell: an rppd of R1's and of RVT's size across its original's voltage, with a 0 V source in series, and each loop device at its original's terminal voltages. On the schematic the copies give the same currents within 0.13 nA and every startup and loop figure to the printed digit.

## Results

`signoff run signoff/bias_ref.toml` ends in SIGNOFF PASS: zero DRC errors, an LVS match, and the rows below, with bias_ref drawn and the rest of the LNA as schematics.

| row | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| startup, start_us | 0.12 us | 0.20 us | 0.12 us | at most 10 us |
| area | 14,204 um2 | | | at most 15,000 um2 |

On the schematic the start-up figures were 0.08, 0.20 and 0.12 us. The worst event is enable rising, for the threshold loop's current.

The whole LNA now simulates bias_ref from its extraction. `signoff sim signoff/rigtune.toml startup loop` at tt, ss_cold and ff_hot on the extracted cells gives the same start-up figures, a phase margin of 61.4, 67.9 and 50.7 deg and a loop headroom of 0.097 V at ff_hot, and the iip3 bench at tt gives 9.59 dBm with the last two periods 0.003 dB apart, so the extra wiring on vtx, vty and vtg leaves the threshold loop settled.

The two start-up faults remove their device from the layout script as well as from the schematic, and their build is `make sch gds`. On copies of the tree both still pass DRC and LVS and fail the startup row of this configuration at ss_cold with the run's length (220 us): without MS3 the figures are 1.8, 220 and 0.12 us, without MPU 11.18, 220 and 0.14 us.

## Failures on the way

| failure | cause | fix |
|---|---|---|
| LVS: the schematic holds ideal elements XC1 to XC7 | the estimated wire loads | removed from the schematic |
| LU.a, 20 errors in the pMOS rows | the pMOS rows were tied only by the ntap ring, more than 20 um from their middle | an ntap strip under each pMOS row |
| Gat.a, 16 errors | the poly join of a mirrored two-finger unit took its first and last finger as listed before the mirror, which joined their inner edges only | the join runs from the leftmost to the rightmost finger edge |
| startup: "no such vector iref" | the extraction renumbers R1 and RVT | copies of the resistors in the bench, as above |
