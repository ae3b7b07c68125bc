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

bias_ref is a constant-gm beta multiplier with its core in weak inversion, a start-up injector, enable and a binary trim of the cancelling-stage currents. replica_cm holds the mirror diodes, a 1:10 replica of the output stack and a two-stage OTA that sets the M4 gate bias (vbn4) so that the outputs sit at 0.35 vdd.

## Results

All figures are from the schematic (the xschem leaf cells netlisted under spice/rigtune.spice, with estimated wire loads), at tt (1.2 V, 27 C), with trim at mid code. Nothing is drawn yet, so there are no extracted figures, and the Verilog-A model does not exist yet.

| row | specification | schematic, tt | run |
|---|---|---|---|
| gain, lowest from 50 to 860 MHz | at least 10 dB | 14.4 dB | `make sparam` |
| S11, highest from 50 to 860 MHz | at most -8 dB | -24.3 dB | `make sparam` |
| Rollet K, 10 MHz to 10 GHz | above 1 | 1.54 (at 1.78 GHz) | `make sparam` |
| NF, highest from 100 to 860 MHz | at most 4.5 dB (stretch 2.5 dB) | 2.28 dB | `make noise` |
| IIP3, 95 and 105 MHz at -25 dBm a tone | at least -4 dBm (stretch +6 dBm) | +9.47 dBm | `make iip3` |
| IIP3, worst of 20 mismatch samples | at least -6 dBm | +8.54 dBm | `make mc SEEDS=20` |
| IIP3 over the AC-grounded M5 copy | at least 3 dB | 5.18 dB (+9.47 against +4.29 dBm) | `make cancel` |
| gain of the two tones in transient | at least 10 dB | 14.84 dB | `make iip3` |
| supply power | at most 24 mW | 17.4 mW | `make power` |
| replica loop phase margin | at least 45 deg | 74.8 deg | `make loop` |
| reference start-up | at most 10 us | 0.08 us | `make startup` |

Over the five corners of the specification, `signoff run signoff/rigtune.toml` (schematic) gives these worst cases, every one inside its row:

| row | worst | corner |
|---|---|---|
| gain | 13.0 dB | ss_cold |
| NF | 2.94 dB | ss_hot |
| S11 | -14.6 dB | ss_cold |
| IIP3 | +1.93 dBm | ss_hot |
| K | 1.38 | ff_cold |
| replica loop phase margin | 72.3 deg | ff_hot |
| reference start-up | 0.14 us | ss_hot |
| gain of the two tones in transient | 13.9 dB | ss_cold |

The layout, the model and its row, the sweep and the datasheet are listed in signoff/pending with their state. The design notes in doc/notes record the runs behind the design review's findings and each design failure with its fix, and doc/design_review.rst is the review table.

## Running it

Rigtune needs `signoff`, the project's sign-off command, on PATH. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45, xschem, the IHP SG13G2 kit under PDK_ROOT, and Python 3 with the packages in requirements.txt. scikit-rf is used as the specification names it, and no package stands in for another.

On a fresh machine, set up and run the main job, one two-tone IIP3 at tt:

    python3 -m pip install -r requirements.txt && make iip3

Run the tests:

    python3 -m pytest -q tests

| target | what it runs |
|---|---|
| `make sch` | netlists the four leaf cells into build/sch |
| `make sparam CORNER=ss VDD=1.08 T=125` | S11, gain into the mixer load and K from 10 MHz to 10 GHz |
| `make iip3 CORNER=ff T=-40` | two-tone transient over one whole 200 ns common period, FFT and IIP3 |
| `make noise` | NF from .noise, referred to 290 K, and the largest contributors |
| `make cancel` | the iip3 run on the product and on a copy with the M5 gates AC-grounded |
| `make power`, `make startup`, `make loop`, `make null` | supply power, reference start-up, replica loop, noise-cancelling null |
| `make mc SEEDS=20` | fixed-seed mismatch of IIP3 at tt |
| `make signoff` | the whole sign-off, as CI runs it |

CORNER takes tt, ss_cold, ss_hot, ff_cold, ff_hot, or ss and ff (the hot corners, with their passives), and VDD and T move the supply and temperature. Every target runs through `signoff sim`, which adds the kit's models for the corner.

## Files

| folder | holds |
|---|---|
| xschem | leaf schematics and symbols (lna_match, lna_cancel, bias_ref, replica_cm) |
| spice | the hand-written top level |
| benches | ngspice decks, the shared supply and mid-code trim, the 100 ohm differential source and the mixer stand-in |
| rigtune | Python measurement code behind the benches |
| signoff | the sign-off configuration, the copy of the locked limits, the pending list |
| doc | design review and design notes |
| tests | pytest, with the project's own inputs in tests/cases |
