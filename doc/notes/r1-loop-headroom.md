# R1 run: vbn4 headroom and output common mode

The loop bench prints, from its operating point, the gap between vdd and the M4 gate bias vbn4 and the error of the main outputs' common mode against 0.35 vdd. A DC sweep of an offset in series with the replica gate then makes the OTA drive vbn4 upward until the loop loses hold, and ota_reach_v is the closest that vbn4 comes to vdd while the replica output stays within 2 mV of V_CM. Last comes the loop gain of the replica loop broken at the replica gate.

Command: `signoff sim signoff/rigtune.toml loop --corner CORNER --samples 0`, once for each corner (`make loop` at tt). Schematic, with M4 at 400/1 um.

| corner | vdd - vbn4 | common-mode error | OTA reach | phase margin | unity gain | DC loop gain |
|---|---|---|---|---|---|---|
| tt | 328 mV | +0.15 mV | 65 mV | 74.8 deg | 6.93 MHz | 58.6 dB |
| ss_cold | 224 mV | +0.22 mV | 26 mV | 76.0 deg | 5.75 MHz | 58.9 dB |
| ss_hot | 199 mV | -0.02 mV | 101 mV | 75.7 deg | 4.14 MHz | 40.8 dB |
| ff_cold | 452 mV | +0.16 mV | 49 mV | 74.6 deg | 9.51 MHz | 61.4 dB |
| ff_hot | 398 mV | +0.10 mV | 150 mV | 72.3 deg | 7.47 MHz | 56.3 dB |

The binding case of the finding is ss_hot, where the bias current is highest. The first cut, with M4 at 160/1 um, had 36 mV there and its loop gain had fallen to 16.6 dB because the OTA's output stage was near its rail (design note on the IIP3 improvement). The wider follower needs 119 mV less gate drive at tt and 163 mV less at ss_hot, at the same current.

The OTA's output stage does not reach vdd - 50 mV, as the fix of finding R1 asks, at tt and at the hot corners. vbn4 sits at least 199 mV under vdd at every corner, so the loop still holds everywhere, but the margin at ss_hot is 98 mV rather than 149 mV. It stays in signoff/pending for the corner work.

The headroom is taken with no signal. The -25 dBm tones swing Y, and so the M4 gate, by about 0.15 V peak (the architecture's figure), which the ss_hot headroom still covers.

## Later figures

The table above is the first circuit's, taken with the offset in series with the replica gate. The loop bench now breaks the loop at the OTA output (design note on the loop injection) and prints ota_margin_v, the highest OTA output at which the loop still regulates within 2 mV, less the vbn4 that the operating point needs. The row ota_margin holds it at 50 mV or more at every corner. The centred cancelling stage needs more gate drive at ss_hot, and the OTA's first stage was lengthened for it (design note on R16).
