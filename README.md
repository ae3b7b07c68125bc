# Rigtune

Rigtune is an inductorless differential low-noise amplifier for the 50 to 860 MHz broadcast input of a tuner, on IHP SG13G2 with 1.2 V sg13_lv MOS. It is Bruccoleri's noise-cancelling LNA with the cancelling pMOS turned from a current source into an amplifier, after Bae et al., "A CMOS Wideband Highly Linear Low-Noise Amplifier for Digital TV Applications" (Section III). The complementary pair M3 and M5 and the follower M4 cancel the matching stage's IM3 as well as its noise. The main figure is IIP3 for two tones at 95 and 105 MHz.

```
             lna_match                         lna_cancel
inp --X--+-> M1, M2 inverter, R_F Y-X --Y--> C4 -> M4 follower (drain on vdd) --+
         |                                                                     +--O--> outp
         +-----------------------------> C3 -> M3 common source to vss  -------+
         +-----------------------------> C5 -> M5 common source from vdd -------+
                                          (mirror image for inn, outn)

en, trim2..0 --> bias_ref --ibp2, ibn3, ibp5, ibota--> replica_cm --vbp2, vbn3, vbp5, vbn4--> both stages
```

The cancelling stage is centred on Bae's condition (R_F + R_S)/R_S = (k3 gm3 + k5 gm5)/(k4 gm4), where k is each gate's share of its drive, and M3 sits at the inversion level where its third order and M5's cancel. bias_ref is a constant-gm beta multiplier with its core in weak inversion, a start-up injector, enable and a binary trim of the cancelling-stage currents. replica_cm holds the mirror diodes, a 1:10 replica of the output stack and a two-stage OTA that sets the M4 gate bias (vbn4) so that the outputs sit at 0.35 vdd.

## Results

The core (lna_match and lna_cancel, both halves, R_F and the coupling capacitors) is drawn by layout/core.py and signed off from its C-only extraction, with bias_ref and replica_cm as schematics. doc/datasheet.md holds every row at every corner with its limit and margin, the schematic and model figures beside the extracted ones, the plots, the pins and the model's parameters. The figures below come from `signoff run signoff/rigtune.toml --release` of commit d7bb122 (extracted), from `signoff sim ... --schematic` of the same benches (schematic), and from the model bench of that run (model). All are at tt (1.2 V, 27 C) with trim at mid code.

| row | specification | schematic, tt | extracted, tt | model, tt |
|---|---|---|---|---|
| gain, lowest from 50 to 860 MHz | at least 10 dB | 15.94 dB | 14.86 dB | |
| S11, highest from 50 to 860 MHz | at most -8 dB | -20.06 dB | -18.96 dB | |
| Rollet K, 10 MHz to 10 GHz | above 1 | 1.61 | 1.74 | |
| NF, highest from 100 to 860 MHz | at most 4.5 dB (stretch 2.5 dB) | 2.10 dB | 2.14 dB | 2.11 dB at 100 MHz |
| IIP3, 95 and 105 MHz at -25 dBm a tone | at least -4 dBm (stretch +6 dBm) | +7.68 dBm | +7.99 dBm | +7.89 dBm |
| IIP3 over the AC-grounded M5 copy | at least 3 dB | 3.23 dB | 3.44 dB | |
| gain of the two tones in transient | at least 10 dB | 16.09 dB | 16.01 dB | 16.03 dB |
| supply power | at most 24 mW | 16.88 mW | 16.85 mW | |
| replica loop phase margin | at least 45 deg | 61.8 deg | 61.8 deg | |
| reference start-up | at most 10 us | 0.08 us | 0.08 us | |
| model IIP3 against the transistors | within 2 dB | | 0.11 dB | |

Over the five corners, on the extracted core:

| row | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| gain | 14.86 dB | 13.43 dB | 13.86 dB | 15.76 dB | 15.74 dB | at least 10 dB |
| S11 | -18.96 dB | -12.76 dB | -13.35 dB | -18.51 dB | -17.78 dB | at most -8 dB |
| NF | 2.14 dB | 2.00 dB | 2.74 dB | 1.78 dB | 2.76 dB | at most 4.5 dB |
| IIP3 | +7.99 dBm | +0.83 dBm | +1.67 dBm | +2.45 dBm | +4.29 dBm | at least -4 dBm |
| model IIP3 error | 0.11 dB | 0.32 dB | 0.93 dB | 0.25 dB | 0.63 dB | at most 2 dB |
| Rollet K | 1.74 | 1.86 | 1.86 | 1.42 | 1.48 | above 1 |
| gain of the two tones | 16.01 dB | 15.21 dB | 15.44 dB | 16.60 dB | 16.32 dB | at least 10 dB |
| replica loop phase margin | 61.8 deg | 64.0 deg | 72.8 deg | 58.4 deg | 60.0 deg | at least 45 deg |
| reference start-up | 0.08 us | 0.12 us | 0.14 us | 0.08 us | 0.10 us | at most 10 us |
| OTA margin | 246 mV | 180 mV | 62 mV | 401 mV | 191 mV | at least 50 mV |
| common-mode K | 0.47 | 0.51 | 0.47 | 0.46 | 0.43 | above 1, not met |

The worst IIP3 is +0.83 dBm at ss_cold, 4.8 dB inside the row, and the worst of 20 mismatch samples at tt is +5.30 dBm (row: -6 dBm). signoff's own table says "met on the schematic" for these rows because bias_ref and replica_cm are still schematic. The drawn cells take 20,228 um2 (lna_match) and 138,199 um2 (lna_cancel), and both pass the kit's DRC and LVS. The two-tone decks run at an 80 ps step, which moves IIP3 by 0.003 dB against 40 ps (doc/notes, R8 run).

The model (model/rigtune_lna.va) is fitted by the model bench at every corner from the extracted core: a1 from .ac with the output open, the input and output resistances, the input noise current from .noise, and a3 from a settled two-tone run at 97 and 103 MHz whose third-order product must rise 3 dB per dB to -25 dBm (2.91 to 3.30 over the corners). It is flat with frequency, and `make sweep` shows it within 2 dB of the transistors from 50 to 400 MHz, while the transistors' IIP3 falls from +8.46 dBm at 50 MHz to +5.23 dBm at 860 MHz (doc/iip3_sweep.csv).

The common-mode K is not met. A damper that met it on the first circuit cost the iip3_cancel row its margin on the centred design, and the row stands in signoff/pending with the attempts (doc/notes, common-mode stability), so the --release run fails on it. Rigtune has no logic, so the specification's planted logic fault has nothing to act on and is not built. The planted circuit faults remove the reference's start-up injector (caught by the startup row at ss_cold) and draw the M3 coupling capacitors at 7 um, which moves the model's a1 from -6.95 to -2.84 and is caught by the gain row (doc/notes, model-moving circuit fault).

## Running it

Rigtune needs `signoff`, the project's sign-off command, on PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45, OpenVAF, xschem, KLayout, the IHP SG13G2 kit under PDK_ROOT, and Python 3 with the packages in requirements.txt. scikit-rf is used as the specification names it, and no package stands in for another.

On a fresh machine, set up and run the main job, one two-tone IIP3 at tt:

    python3 -m pip install -r requirements.txt && make iip3

Run the tests:

    python3 -m pytest -q tests

| target | what it runs |
|---|---|
| `make sch` | netlists the four leaf cells into build/sch |
| `make gds` | draws lna_match and lna_cancel into build/gds |
| `make layout` | draws the core and its pictures in doc/, then signs off both drawn cells (DRC, LVS, extraction, their rows) and the whole LNA on the extracted core |
| `make crossings` | each block's shortest bench at the four crossings of the ranges, outside CI |
| `make sparam CORNER=ss VDD=1.08 T=125` | S11, gain into the mixer load and K from 10 MHz to 10 GHz |
| `make iip3 CORNER=ff T=-40` | two-tone transient with ramped tones, FFT and IIP3 over each of the last two 200 ns common periods |
| `make noise` | NF from .noise, referred to 290 K, and the largest contributors |
| `make cancel` | the iip3 run on the product and on a copy with the M5 gates AC-grounded |
| `make power`, `make startup`, `make loop`, `make null` | supply power, reference start-up, replica loop and OTA margin, noise-cancelling null and cancellation ratio |
| `make mc SEEDS=20` | fixed-seed mismatch of IIP3 at tt |
| `make signoff` | the whole sign-off of the three configurations, as CI runs it |
| `make model CORNER=ss_cold` | fits the Verilog-A model to the transistors at one corner and compares their IIP3; leaves the compiled model, its .model card and the corner's header in build/model |
| `make sweep` | IIP3 from 50 to 860 MHz at six centres, on the extracted core at tt and on the model fitted at tt, into doc/iip3_sweep.csv and doc/iip3_sweep.png; gates nothing |
| `make datasheet` | runs the benches on the schematic at every corner and writes doc/datasheet.md and its plots from the last `make signoff`, that run and the sweep |

CORNER takes tt, ss_cold, ss_hot, ff_cold, ff_hot, or ss and ff (the hot corners, with their passives), and VDD and T move the supply and temperature. Every target runs through `signoff sim`, which adds the kit's models for the corner.

## Files

| folder | holds |
|---|---|
| xschem | leaf schematics and symbols (lna_match, lna_cancel, bias_ref, replica_cm) |
| spice | the hand-written top level |
| benches | ngspice decks, the shared supply and mid-code trim, the 100 ohm differential source, the mixer stand-in and the crossing corners |
| layout | the core's KLayout script |
| rigtune | Python measurement code behind the benches, the model bench, the sweep and the datasheet |
| model | the Verilog-A model |
| signoff | the configurations (the LNA, and each drawn cell alone), the copy of the locked limits, the pending list |
| doc | the datasheet and its plots, the band sweep, design review, design notes and the layout pictures |
| tests | pytest, with the project's own inputs in tests/cases and the planted faults in tests/faults |
