# Loop-through sizing

lna_through is a 0.4-scale copy of the cancelling stage, with a shared footer and two shared headers. Runs are `signoff sim` of the through bench on the schematic copy, with the other cells extracted.

| attempt | change | NF ss_hot / ff_hot | isolation ss_cold | branch current ff_hot | condition tt / ss_cold |
|---|---|---|---|---|---|
| 1 | M4T 60.2 um, switches 240 um at 0.13 um | 6.91 / 8.46 dB | 22.6 dB | 1563 nA | -2.6% / -18.6% |
| 2 | headers at 0.3 um for leakage | (tt, ss_cold, ff_hot only) 8.41 dB at ff_hot | 23.5 dB | 714 nA | -12.9% / -14.1% |
| 3 | footer 100 um, headers 180 and 40 um at 0.2 um, sized so that I3 and I5 fall alike | 7.25 / 8.72 dB | 22.8 dB | 730 nA | -8.4% / -22.0% |

The headers at 0.3 um dropped 0.27 V at tt on the follower side and moved the copy's output 40 mV. In attempt 3 the follower was then cut to 51.6 um to centre the copy's condition, which has not been run at every corner yet.

The NF at the hot corners is set by the 50 ohm load referred through the copy's low transconductance, which the held-overdrive bias lowers at heat. A half-scale copy is estimated at about 7.3 dB at ff_hot, so the row is likely out of reach at the power allowed.
