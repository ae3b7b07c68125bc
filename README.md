# Rigtune

Rigtune is an inductorless differential low-noise amplifier for the 50 to 860 MHz broadcast input of a tuner, on IHP SG13G2 with 1.2 V sg13_lv MOS. It is Bruccoleri's noise-cancelling LNA with the cancelling pMOS turned from a current source into an amplifier, after Bae et al., "A CMOS Wideband Highly Linear Low-Noise Amplifier for Digital TV Applications" (Section III). The complementary pair M3 and M5 and the follower M4 cancel the matching stage's IM3 as well as its noise. The main figure is IIP3 for two tones at 95 and 105 MHz.

```
             lna_match                         lna_cancel
inp --X--+-> M1, M2 inverter, R_F Y-X --Y--> C4 -> M4 follower (drain on vdd) --+
         |                                                                     +--O--> outp
         +-----------------------------> C3 -> M3 common source to vss  -------+
         +-----------------------------> C5 -> M5 common source from vdd -------+
                                          (mirror image for inn, outn)

X, Y, lten --> lna_through, a 0.4-scale copy of lna_cancel --> ltp, ltn
en, trim2..0 --> bias_ref --ibp2, ibn3, ibn4, ibota--> replica_cm --vbp2, vbn3, vbp5, vbn4--> the stages
lg --> lna_cancel: shunt across outp and outn, switch gate driven to vbn4
```

The cancelling stage is centred on Bae's condition (R_F + R_S)/R_S = (k3 gm3 + k5 gm5)/(k4 gm4), where k is each gate's share of its drive, and the bias holds it at every corner. bias_ref contains a constant-gm beta multiplier with its core in weak inversion, a start-up injector and enable, which feeds the matching stage and the OTA, and a two-stage threshold-referenced loop less a PTAT share, which feeds M3 through a binary trim. The IIP3 sweet spot of M3 and M5 sits at a current that falls with temperature as about T^-2, which the reference's T/R current could not follow. It also moves with process at the hot end, where it wants 2.1 mA at tt, 2.6 mA at ss and at least 3.8 mA at ff (doc/notes, R26 sweet spot). M4 takes a fixed share of M3's current: bias_ref sums 2.4 times the loop's current and 0.27 times the beta multiplier's into ibn4, which sets M4's replica through a diode, so the share rises at fast process and heat as the condition needs (doc/notes, R40 condition at every corner). replica_cm holds the mirror diodes, a 1:10 replica of the output stack and a two-stage OTA that sets the M5 gate bias (vbp5) so that the outputs sit at 0.35 vdd, and the timer of the enable window. Each coupling capacitor is about five times its gate, with an rhigh corner between 0.64 and 0.87 MHz at tt. With en low every branch is off, and for about 0.8 us after en rises transmission gates short the rhigh of the M2, M3 and M5 gates and the replica's filters, so the amplifier is ready within 2 us with 330 pF coupling capacitors; larger ones lengthen it (doc/notes, readiness after enable).

## Modes

lg low is the main mode, and every figure of the specification's rows is taken in it. With lg high a differential shunt is switched in across outp and outn for strong signals. It is two rppd resistors of 20/0.8 um mirrored about an nMOS switch of 120/0.5 um at their centre, which sits at V_CM and carries no DC current. The output node's conductance is set by the follower's gm4 and falls by about 1.9 times from -40 to 125 C, which no fixed resistor follows. The switch's gate is therefore driven to vbn4 by an inverter whose high level is that line, so it sees exactly M4's gate-source voltage, and its triode conductance tracks gm4. At 0.5 um its on-resistance moves between the corners in the ratio of the node's conductance, and its third-order term is least (doc/notes, gain step shunt). That term still takes IIP3 with lg high 2.02 dB under the main mode's at ff_hot, which stays open. The gain falls by about 6 dB while the cancellation condition and every current stay as they are, and the gain of a 100 MHz tone is within 0.5 dB of its new value two periods after lg changes.

| pin | function |
|---|---|
| inp, inn | RF input, 100 ohm differential, self-biased, AC-couple the source through 330 pF a side |
| outp, outn | RF output into the mixer input, common mode 0.35 vdd |
| en | enable, active high at vdd level; low turns every branch off |
| lg | low gain, active high: the gain step for strong signals |
| ltp, ltn | loop-through output into 100 ohm differential, AC-coupled; pulled to vdd with lten low |
| lten | loop-through enable, active high; hold it low when the loop-through is not used |
| trim2..trim0 | cancelling-stage bias trim, binary, mid code 4 (100) in every bench |
| vdd, vss | 1.2 V supply (1.08 to 1.32 V), ground and substrate |

With lten high, lna_through drives ltp and ltn into a 100 ohm differential load for a second receiver. It is a copy of the cancelling stage with M3T and M5T at 0.4 of M3 and M5 and the follower M4T at 0.3 of M4, on the same X, Y and bias lines, and a footer and two headers connect it to the rails. With lten low they are off and two pMOS pull-ups hold ltp and ltn at vdd, so that M4T has no channel and its gates barely load Y (doc/notes, loop-through load on Y with lten low). lna_through is drawn and simulated from its extraction like the other cells, and the rows that it misses stand in signoff/pending.

## Results

The core (lna_match and lna_cancel, both halves, R_F, the coupling capacitors and the gain step's shunt) is drawn by layout/core.py in ABBA over BAAB rows with dummies, mirrored routing and guard rings, R_F as interleaved units with end dummies, and the shunt on the axis with its resistors mirrored about its switch. lna_through is drawn by layout/through.py in the same way, as a strip on the axis with its pull-ups mirrored about it. bias_ref and replica_cm are drawn by layout/bias_ref.py and layout/replica_cm.py with each matched group as a palindrome about its centre, dummies and rings. Every cell is signed off from its C-only extraction. The extracted figures of every row at every corner are printed by CI (`signoff run signoff/rigtune.toml`) and gathered by `make datasheet` into doc/datasheet.md. The figures below are that run's, in a fresh clone of commit 3945210, with every cell extracted, trim at mid code and lten low unless a row names lten high. The power row holds at tt alone and is printed at the other corners, as are the supply current with en low and the power with lten high. The common-mode damping runs at tt and the fast corners, and the two-tone rows of the modes at tt, ss_cold and ff_hot.

| row | specification or own row | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain, lowest from 50 to 860 MHz | at least 10 dB | 13.69 dB | 14.12 dB | 11.69 dB | 14.61 dB | 11.05 dB |
| gain, lowest, at 1.08 V | at least 10 dB | | | | | 10.21 dB |
| S11, highest from 50 to 860 MHz | at most -8 dB | -14.75 dB | -11.78 dB | -9.73 dB | -17.64 dB | -16.13 dB |
| NF, highest from 100 to 860 MHz | at most 4.5 dB | 2.29 dB | 1.63 dB | 3.19 dB | 1.82 dB | 3.95 dB |
| IIP3, 95 and 105 MHz at -25 dBm a tone | at least -4 dBm (aim +6 dBm) | +9.71 dBm | +6.02 dBm | +4.72 dBm, under the aim | +8.83 dBm | +11.72 dBm |
| Rollet K, 10 MHz to 10 GHz | above 1 | 2.02 | 1.99 | 2.15 | 1.87 | 2.12 |
| common-mode Rollet K | above 1, out of reach | 0.49 | 0.44 | 0.52 | 0.48 | 0.62 |
| supply power | at most 24 mW at tt | 17.16 mW | 17.07 mW | 11.86 mW | 22.55 mW | 13.42 mW |
| replica loop phase margin | at least 45 deg | 60.9 deg | 66.9 deg | 65.3 deg | 58.7 deg | 49.8 deg |
| OTA margin | at least 50 mV | 535 mV | 325 mV | 355 mV | 535 mV | 249 mV |
| reference and loop start-up | at most 10 us | 0.12 us | 0.20 us | 0.20 us | 0.08 us | 0.12 us |
| cancellation condition error | within 15% | +4.2% | -8.1% | +1.0% | +5.8% | -2.5% |
| noise null at 100 MHz | | -23.0 dB | -21.0 dB | -22.0 dB | -23.6 dB | -23.1 dB |
| I3 | | 5.37 mA | 6.58 mA | 3.80 mA | 6.60 mA | 2.63 mA |
| M4 share | | 0.375 | 0.348 | 0.405 | 0.361 | 0.492 |
| threshold loop, least V_DS - V_DSAT | at least 50 mV | 306 mV | 228 mV | 278 mV | 298 mV | 97 mV |
| least common-mode damping ratio | at least 0.1 | 0.136 | | | 0.123 | 0.113 |
| readiness after enable | at most 2 us | 1.00 us | 1.81 us | 1.18 us | 0.78 us | 0.73 us |
| supply current with en low | at most 10 uA at tt | 1.06 uA | 0.62 uA | 1.50 uA | 1.28 uA | 12.21 uA |
| model IIP3 against the transistors | at most 2 dB | 0.62 dB | 0.58 dB | 1.05 dB | 0.23 dB | 0.19 dB |
| gain step at 50 MHz | | 6.05 dB | 5.58 dB | 6.33 dB | 5.81 dB | 6.74 dB |
| gain step at 100 MHz | 5 to 7 dB | 6.09 dB | 5.64 dB | 6.37 dB | 5.85 dB | 6.76 dB |
| gain step at 860 MHz | 5 to 7 dB | 6.17 dB | 6.10 dB | 5.29 dB | 6.47 dB | 5.61 dB |
| S11 with lg high | at most -8 dB | -9.43 dB | -7.53 dB, missed | -7.30 dB, missed | -12.00 dB | -11.27 dB |
| Rollet K with lg high | above 1 | 3.59 | 3.35 | 3.96 | 3.24 | 4.20 |
| NF with lg high | at most 5.5 dB | 2.52 dB | 1.78 dB | 3.55 dB | 1.99 dB | 4.51 dB |
| cancellation condition error with lg high | | +4.1% | -8.2% | +0.9% | +5.8% | -2.5% |
| IIP3 with lg high | | +9.88 dBm | +8.88 dBm | | | +9.71 dBm |
| IIP3 drop with lg high | at most 1 dB | -0.17 dB | -2.88 dB | | | 2.02 dB, missed |
| mode change, either edge of lg | at most 1 us | 0.0195 us | 0.0195 us | 0.0195 us | 0.0195 us | 0.0195 us |
| loop-through gain, lowest | at least 0 dB | 3.95 dB | 5.05 dB | 0.89 dB | 5.78 dB | -0.11 dB, missed |
| loop-through gain, highest | at most 7 dB | 4.40 dB | 5.37 dB | 1.50 dB | 6.12 dB | 0.47 dB |
| loop-through NF | at most 6 dB | 5.21 dB | 3.67 dB | 7.45 dB, missed | 4.05 dB | 8.96 dB, missed |
| loop-through IIP3 | at least 0 dBm | +8.43 dBm | +5.45 dBm | | | +11.15 dBm |
| isolation | at least 25 dB | 26.3 dB | 23.6 dB, missed | 26.8 dB | 26.8 dB | 29.7 dB |
| loop-through condition error | | -1.7% | -16.3% | -2.4% | +0.9% | +1.3% |
| main gain change with lten | at most 0.5 dB | 0.31 dB | 0.27 dB | 0.30 dB | 0.29 dB | 0.36 dB |
| main gain, lten high | at least 10 dB | 13.39 dB | 13.85 dB | 11.39 dB | 14.32 dB | 10.68 dB |
| main S11, lten high | at most -8 dB | -12.66 dB | -10.33 dB | -8.56 dB | -15.35 dB | -13.68 dB |
| main NF, lten high | at most 4.5 dB | 2.29 dB | 1.65 dB | 3.22 dB | 1.82 dB | 3.95 dB |
| main K, lten high | above 1 | 2.32 | 2.29 | 2.42 | 2.16 | 2.39 |
| supply power, lten high | at most 24 mW at tt | 21.03 mW | 20.99 mW | 14.26 mW | 27.83 mW | 15.72 mW |
| lna_through current, lten low | at most 1000 nA | 4.5 nA | 0.2 nA | 31.1 nA | 2.6 nA | 777.2 nA |
| mode change, either edge of lten | at most 1 us | 0.0095 us | 0.0095 us | 0.0095 us | 0.0095 us | 0.0095 us |

The worst of 20 mismatch samples at tt gives +7.85 dBm, and IIP3 over the copy with the M5 gates AC-grounded is 4.61 dB.

The gain step holds between 5.29 and 6.76 dB at 100 and 860 MHz at every corner, with K and NF of the low-gain mode inside their rows and the condition as in the main mode. S11 with lg high misses -8 dB at ss_cold (-7.53 dB) and ss_hot (-7.30 dB), which stands in signoff/pending. It was -8.42 dB at worst before lna_through was added, whose M3T and M5T load the inputs (doc/notes, loop-through load on Y with lten low). IIP3 with lg high is higher than in the main mode at tt and ss_cold, but 2.02 dB under it at ff_hot, where the shunt switch's own third-order term adds to a main mode that sits near a null (+11.72 dBm). That row stands in signoff/pending after five recorded attempts (doc/notes, gain step shunt). The input 1 dB compression point at 100 MHz and tt is -7.08 dBm with lg low, where the output compresses first (Y by 0.77 dB at that level), and -2.41 dBm with lg high, where Y compresses first (2.77 dB), from `make compression` on the extracted cells of commit 326ed75, whose circuits are those of the table. The model fitted with lg high at tt (`make model LG=1 FIT=-37,-31`, same commit) reads IIP3 2.33 dB under the transistors, because the product already rises only 2.28 dB per dB between -31 and -25 dBm.

The loop-through's gain into 100 ohm is 3.95 to 4.40 dB at tt, with NF 5.21 dB and IIP3 +8.43 dBm. Three of its rows miss and stand in signoff/pending. The lowest gain is -0.11 dB at ff_hot, against +0.10 dB with lna_through as a schematic, because the drawn gate wiring loads the coupling capacitors (doc/notes, loop-through layout). The NF is 7.45 and 8.96 dB at ss_hot and ff_hot, where the 100 ohm load is referred through the copy's low transconductance at heat, and the isolation is 23.6 dB at ss_cold, where the copy's condition sits at -16% (doc/notes, loop-through sizing). With lten high the main path's gain moves by at most 0.36 dB and its S11, NF and K stay inside their rows. With lten low lna_through draws at most 777 nA (ff_hot), and the pull-ups keep its follower's channel off Y, so the gain at ff_hot with the supply at 1.08 V is 10.21 dB (doc/notes, loop-through load on Y with lten low).

The cancellation condition is held within 15% at every corner by a row of the project's own, where it was -24% at ss_cold and +54% at ff_hot before the M4 share was set by matched mirrors (doc/notes, R40 condition at every corner). With the matching stage's noise cancelled at the hot corners too, NF at ff_hot stays under 4 dB while the PTAT share is raised for ss_hot's IIP3. Readiness after enable is held at most 2 us at every corner by the enable window with 330 pF coupling capacitors; larger ones lengthen it (doc/notes, readiness after enable). The supply current with en low is about 1 uA at tt.

IIP3 at +6 dBm at every corner was not reached (+4.72 dBm at ss_hot). The PTAT share trades IIP3 at ss_hot, whose sweet spot wants less current, against NF and gain at ff_hot, where the current is lowest, and the design keeps the share that gives both aims on the schematic (five attempts in the design note on the condition). At the crossings of the ranges (`make crossings` on this design), the condition is -20.4% at ff with wcs passives, IIP3 is +5.67 dBm at ss with wcs passives and 1.32 V, and the gain is 10.12 and 10.21 dB at the fast hot crossings. With wcs passives at 125 C and 1.08 V the gain is 9.15 dB, which stands in signoff/pending (doc/notes, corner crossings). The common-mode Rollet K stays near 0.5 and is carried as out of reach with five recorded attempts, while cm_kick shows every tuner termination damped, at 0.113 at worst (doc/notes, common-mode stability and R28 cm_kick).

The model (model/rigtune_lna.va) is fitted by the model bench at every corner from the extracted core: a1 from .ac with the output open, the input and output resistances, the input noise current from .noise, and a3 from a settled two-tone run at 97 and 103 MHz whose third-order product must rise 3 dB per dB to -25 dBm. It is flat with frequency, and `make sweep` records it beside the transistors from 50 to 860 MHz (doc/iip3_sweep.csv). There the transistors fall from +11.33 dBm at 50 MHz to +5.75 dBm at 860 MHz while the model reads +10.3 dBm throughout, so it holds within 2 dB at 50 and 100 MHz only (`make sweep` on commit 326ed75, every cell extracted).

Rigtune has no logic, so the specification's planted logic fault has nothing to act on and is not built. The planted circuit faults remove the reference's start-up injector (caught by the startup row at ss_cold), remove the threshold loop's pull-up MPU (caught by the startup row, whose post judges the loop's current too), draw the M3 coupling capacitors ten times too small in side (4.5 against 45 um), which moves the model's a1 and is caught by the gain row (doc/notes, model-moving circuit fault), and drive the gain step's switch from lg instead of its inverse, which switches the shunt in during the main mode and is caught by the gain_step_100 row. The start-up faults and the switch fault change the layout script with the schematic, so that they reach the extracted netlist, and the start-up faults are judged by bias_ref's own configuration on its three corners. The loop-through's fault takes C4T from the inputs instead of Y, in the schematic and the layout. It takes the loop-through's lowest gain at tt from 3.96 to -1.13 dB, but through_gain_min misses at ff_hot without it too, so the catch cannot count and the fault stands in signoff/pending.

## Running it

Rigtune needs `signoff`, the project's sign-off command, on PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45, OpenVAF, xschem, KLayout, the IHP SG13G2 kit under PDK_ROOT, and Python 3 with the packages in requirements.txt. scikit-rf is used as the specification names it, and no package stands in for another.

On a fresh machine, set up and run the main job, one two-tone IIP3 at tt:

    python3 -m pip install -r requirements.txt && make iip3

Run the tests:

    python3 -m pytest -q tests

| target | what it runs |
|---|---|
| `make sch` | netlists the five leaf cells into build/sch |
| `make gds` | draws lna_match, lna_cancel, lna_through, bias_ref and replica_cm into build/gds |
| `make layout` | draws the five cells and their pictures in doc/, then signs off each drawn cell (DRC, LVS, extraction, its rows) and the whole LNA on the extracted cells |
| `make crossings` | each block's shortest bench and the iip3 bench at the four crossings of the ranges, outside CI; missed rows are printed, not failed |
| `make sparam CORNER=ss VDD=1.08 T=125` | S11, gain into the mixer load and K from 10 MHz to 10 GHz |
| `make iip3 CORNER=ff T=-40` | two-tone transient with ramped tones, FFT and IIP3 over each of the last two 200 ns common periods |
| `make noise` | NF from .noise, referred to 290 K, and the largest contributors |
| `make cancel` | the iip3 run on the product and on a copy with the M5 gates AC-grounded |
| `make power`, `make startup`, `make loop`, `make null` | supply power, reference start-up, replica loop and OTA margin, noise-cancelling null and cancellation ratio |
| `make ready`, `make cm_kick` | readiness after enable, and the least-damped common-mode ring with a tuner's terminations |
| `make step`, `make step_iip3`, `make mode` | the gain step with S11, K, NF and the condition with lg high; IIP3 in both states from one run; settling after lg rises and falls |
| `make through`, `make through_iip3`, `make through_mode` | the loop-through's gain, NF, isolation and condition, the main path with lten high and lna_through's current with lten low; its IIP3; the main path's settling after lten rises and falls |
| `make compression` | input 1 dB compression at 100 MHz and tt in both states of lg, with the compression at Y; a record outside CI |
| `make mc SEEDS=20` | fixed-seed mismatch of IIP3 at tt |
| `make signoff` | the whole sign-off of the six configurations, as CI runs it |
| `make model CORNER=ss_cold` | fits the Verilog-A model to the transistors at one corner and compares their IIP3; leaves the compiled model, its .model card and the corner's header in build/model (with `LG=1`, fitted with lg high into build/model_lg) |
| `make sweep` | IIP3 from 50 to 860 MHz at six centres, on the extracted core at tt and on the model fitted at tt, into doc/iip3_sweep.csv and doc/iip3_sweep.png; gates nothing |
| `make datasheet` | runs the benches on the schematic at every corner and writes doc/datasheet.md and its plots from the last `make signoff`, that run and the sweep |

CORNER takes tt, ss_cold, ss_hot, ff_cold, ff_hot, or ss and ff (the hot corners, with their passives), and VDD and T move the supply and temperature. Every target runs through `signoff sim`, which adds the kit's models for the corner.

## Files

| folder | holds |
|---|---|
| xschem | leaf schematics and symbols (lna_match, lna_cancel, lna_through, bias_ref, replica_cm) |
| spice | the hand-written top level |
| benches | ngspice decks, the shared supply and mid-code trim, the 100 ohm differential source, the mixer stand-in and the crossing corners |
| layout | the KLayout scripts of the core (core.py), lna_through (through.py), bias_ref and replica_cm, with their shared primitives (draw.py), the mirrored rows and caps of the first two (pairs.py) and the rows and trunks of the last two (rows.py) |
| rigtune | Python measurement code behind the benches, the model bench, the sweep and the datasheet |
| model | the Verilog-A model |
| signoff | the configurations (the LNA, and each drawn cell alone), the copy of the locked limits, the pending list |
| doc | the datasheet and its plots, the band sweep, design review, design notes and the layout pictures |
| tests | pytest, with the project's own inputs in tests/cases and the planted faults in tests/faults |
