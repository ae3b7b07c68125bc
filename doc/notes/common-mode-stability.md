# Common-mode stability

The common-mode Rollet K of the core is about 0.5 and is held by the row stability_cm, which is not met and stands in signoff/pending. A damper was built and met the row on the first circuit, at a cost in S11, noise figure, gain and IIP3. On the centred cancelling stage (design note on R16) the same damper no longer reaches K_cm = 1 and takes the iip3_cancel row under its 3 dB, so it was taken out of the product. Its design and runs follow.

The damper was two equal cap_cmim capacitors from the two pins of a cell to a centre tap (net cmtap), and an rppd resistor from the tap to vss. The tap is a virtual ground for the differential signal, so there each capacitor is a plain shunt capacitance on its pin and the resistor carries no signal current. A common-mode signal sees each capacitor in series with twice the resistor, which is a real load above about 1 GHz.

| cell | devices | between | value |
|---|---|---|---|
| lna_match | CMP, CMN, cap_cmim 25 x 25 um | inp, inn and cmtap | 0.94 pF each |
| lna_match | RCM, rppd 7 x 0.5 um | cmtap and vss | 29 ohm |
| lna_cancel | CMP, CMN, cap_cmim 26 x 26 um | outp, outn and cmtap | 1.0 pF each |
| lna_cancel | RCM, rppd 9 x 0.5 um | cmtap and vss | 22 ohm |

## Cause

Before the damper, the common-mode two-port (scikit-rf's se2gmm on the bare LNA, ports 5 to 8, as the sparam post takes it) had K below 1 from 1.06 to 1.33 GHz (by corner) up to the top of the sweep at 10 GHz. At tt:

| frequency | K_cm | \|S11cc\| | \|S22cc\| | \|S12cc S21cc\| | K_dd | \|S11dd\| | \|S22dd\| | \|S12dd S21dd\| |
|---|---|---|---|---|---|---|---|---|
| 1.0 GHz | 1.08 | 0.40 | 0.29 | 0.40 | 1.60 | 0.32 | 0.12 | 0.30 |
| 2.0 GHz | 0.76 | 0.61 | 0.41 | 0.33 | 1.54 | 0.53 | 0.19 | 0.23 |
| 3.5 GHz | 0.59 | 0.72 | 0.51 | 0.22 | 1.61 | 0.73 | 0.43 | 0.12 |
| 5.6 GHz | 0.55 | 0.77 | 0.61 | 0.14 | 1.75 | 0.85 | 0.66 | 0.047 |
| 10 GHz | 0.60 | 0.83 | 0.74 | 0.063 | 1.90 | 0.92 | 0.86 | 0.011 |

The reflections are about as large in both modes, while the reverse term is 3 times larger in common mode at the minimum and 6 times larger at 10 GHz. The mode S-parameters are normalised to 25 ohm (common) and 100 ohm (differential), so the clean comparison is the admittance. Seen from one input pin, the capacitance back to the two outputs is 0.48 to 0.51 pF in common mode and 0.04 to 0.07 pF in differential mode, from 2 to 10 GHz. The neutralising capacitors (CNP, CNN, 0.22 pF) take the opposite output, which in common mode swings with the pin's own output, so they add to Cgd3 + Cgd5 instead of cancelling them. Below 2 GHz the larger |S22cc| lowers the numerator as well. The minimum moves little over the corners:

| corner | K_cm minimum | at |
|---|---|---|
| tt | 0.546 | 5.6 GHz |
| ss_cold | 0.595 | 4.7 GHz |
| ss_hot | 0.555 | 4.7 GHz |
| ff_cold | 0.538 | 6.3 GHz |
| ff_hot | 0.510 | 6.7 GHz |

Commands: `make sch`, then `signoff sim signoff/rigtune.toml sparam --corner NAME --samples 0` on the schematic without the damper. The mode breakdown was read from that run's sp.txt with the post's own four_port and mixed_mode (rigtune.sparam) and scikit-rf's admittance.

## Sizing

In admittance form K = (2 Re y11 Re y22 - Re y12 y21) / |y12 y21|, so K grows with the product of the two port conductances, and loading both ports costs less than loading one. At 5.6 GHz and tt the product had to rise about four times.

A pair cannot give a pin more common-mode conductance than omega C / 2, which it reaches where 2R = 1 / (omega C), while the differential signal sees the whole susceptance omega C. The differential path therefore does see the damper, as capacitance on the pins. On the inputs it costs S11 and noise figure at 860 MHz. On the outputs it costs gain at 860 MHz and IIP3 at tt. Without inductors no network can load 1 to 10 GHz and leave 860 MHz alone, so the sizes trade these four against the margin of K_cm.

The sizes were found by adding the pairs' admittance to the bare four-port admittance of the runs above, corner by corner, with cap_cmim at 1.1 and 0.9 times its area capacitance for wcs and bcs and the rppd sheet at 286 and 234 ohm. That calculation matched the simulated figures of attempt 3 below within 0.013 in K and 0.02 dB in gain and S11. The limiting corner is ff_hot, where the bcs capacitors are 10% smaller and the damper weakest, and the costliest is ss_cold, where the wcs capacitors are 10% larger.

## Attempts

Each row is on the schematic. Attempts 1 and 2 used the final pair in one cell only, by deleting the other cell's three damper lines from its netlist in build/sch after `make sch` and before the run. Attempt 3 was the schematic with its own sizes. The commands were `signoff sim signoff/rigtune.toml sparam --corner NAME --samples 0`, and the same with noise and iip3.

| attempt | input pair | output pair | k_cm_min | gain_min_db | s11_max_db | nf_max_db | iip3_dbm |
|---|---|---|---|---|---|---|---|
| without | | | 0.546 | 14.39 | -24.29 | 2.28 | +9.47 |
| 1 | 0.94 pF, 29 ohm | | 0.753 | 14.39 | -15.03 | 2.52 | +9.41 |
| 2 | | 1.0 pF, 22 ohm | 0.706 | 13.23 | -18.48 | 2.28 | +8.39 |
| 3 | 0.80 pF, 31 ohm | 1.10 pF, 15 ohm | 1.106 | 13.13 | -16.03 | | |
| final | 0.94 pF, 29 ohm | 1.0 pF, 22 ohm | 1.157 | 13.23 | -15.44 | 2.52 | +8.35 |

All at tt. Neither pair alone comes near 1. Attempt 3 passed at every corner but only just at ff_hot:

| corner | k_cm_min | gain_min_db | s11_max_db |
|---|---|---|---|
| tt | 1.106 | 13.13 | -16.03 |
| ss_cold | 1.220 | 11.27 | -9.60 |
| ss_hot | 1.149 | 11.65 | -10.08 |
| ff_cold | 1.054 | 14.30 | -18.49 |
| ff_hot | 1.007 | 14.29 | -18.70 |

The final sizes move capacitance from the outputs to the inputs and raise the output resistor from 15 to 22 ohm, which lifts ff_hot to 1.075 for 0.17 dB more S11 at ss_cold. Noise and IIP3 were not run for attempt 3.

Two other places were tried with a 0.5 pF pair on 25 ohm, on a copy of the tt deck that signoff sim wrote, with the devices appended to the cell and the deck run with `ngspice -b run.sp` and read with `python3 -m rigtune.sparam`. At the matching-stage outputs (yp, yn) K_cm stayed at 0.554. At the M3 gates (g3p, g3n) it rose to 0.683, with S11 at -18.7 dB and a noise figure of 2.43 dB, no better than the same pair on the inputs (0.70 and -18.4 dB).

## Results on the first circuit

Schematic, final sizes, `signoff sim signoff/rigtune.toml sparam --corner NAME --samples 0` and the same with noise:

| corner | k_cm_min | k_min | gain_min_db | s11_max_db | nf_max_db | cx_pf_860mhz |
|---|---|---|---|---|---|---|
| tt | 1.157 | 1.537 at 1.78 GHz | 13.23 | -15.44 | 2.52 | 0.82 |
| ss_cold | 1.272 | 1.619 at 1.33 GHz | 11.40 | -9.43 | 2.49 | 1.15 |
| ss_hot | 1.212 | 1.597 at 1.41 GHz | 11.78 | -9.88 | 3.27 | 1.13 |
| ff_cold | 1.109 | 1.398 at 10 GHz | 14.38 | -18.06 | 1.99 | 0.62 |
| ff_hot | 1.075 | 1.440 at 3.35 GHz | 14.36 | -18.14 | 2.80 | 0.79 |

The same without the damper:

| corner | k_cm_min | k_min | gain_min_db | s11_max_db | nf_max_db | cx_pf_860mhz |
|---|---|---|---|---|---|---|
| tt | 0.546 | 1.536 at 1.78 GHz | 14.39 | -24.29 | 2.28 | 0.30 |
| ss_cold | 0.595 | 1.618 at 1.33 GHz | 13.00 | -14.56 | 2.28 | 0.34 |
| ss_hot | 0.555 | 1.596 at 1.41 GHz | 13.34 | -15.18 | 2.94 | 0.32 |
| ff_cold | 0.538 | 1.381 at 10 GHz | 15.20 | -19.49 | 1.82 | 0.35 |
| ff_hot | 0.510 | 1.423 at 10 GHz | 15.15 | -19.65 | 2.66 | 0.49 |

With the damper the common-mode minimum sits at 10 GHz, the top of the sweep, at every corner. The differential K moves by at most 0.02, because the pairs are reactive in that mode. C_X stays inside its budget of 2 pF a side.

IIP3, `signoff sim signoff/rigtune.toml iip3 --corner NAME --samples 0`, schematic:

| corner | without | with |
|---|---|---|
| tt | +9.47 dBm | +8.35 dBm |
| ss_cold | +3.66 dBm | +3.65 dBm |
| ss_hot | +1.93 dBm | +1.80 dBm |
| ff_cold | +5.47 dBm | +5.47 dBm |
| ff_hot | +3.92 dBm | +3.83 dBm |

Only tt moves, where IM3 sits deepest in its cancellation. Most of that loss is the differential load of the output pair. With the output tap on a 48 kohm rhigh in place of RCM, which keeps the differential capacitance and removes the common-mode load, tt read +8.60 dBm. The noise-figure stretch row (2.5 dB at tt) is no longer met, at 2.52 dB.

The range crossings are not locked corners, so they were run on copies of the sparam deck that signoff sim wrote for ss_cold and ff_hot, with the passive libraries and vdd changed, run with `ngspice -b run.sp` and read with `python3 -m rigtune.sparam`:

| crossing | k_cm_min | k_min | gain_min_db | s11_max_db |
|---|---|---|---|---|
| ss, bcs, 1.08 V, -40 C | 1.239 | 1.529 | 12.56 | -16.16 |
| ff, wcs, 1.32 V, 125 C | 1.053 | 1.536 | 13.44 | -12.85 |
| ff, bcs, 1.08 V, 125 C | 1.130 | 1.434 | 13.33 | -17.01 |
| ss, wcs, 1.32 V, -40 C | 1.163 | 1.569 | 12.69 | -11.46 |

The lowest common-mode K of all is 1.053, at ff with wcs passives, a pairing that no locked corner holds.

## Capacitor corners and the neutralisation margin

The locked corners carry the capacitor corners, so k_min at ss_hot (wcs, 1.597) and ff_cold (bcs, 1.398 at 10 GHz) in the table above already include them. The neutralising capacitors were then changed in the netlist alone (CNP and CNN in build/sch/lna_cancel.spice after `make sch`, not in the schematic), with the damper in, and run with `signoff sim signoff/rigtune.toml sparam --corner tt --samples 0`:

| CNP, CNN side | capacitance | k_min | k_cm_min |
|---|---|---|---|
| 12.6 um | +10% | 1.563 at 1.68 GHz | 1.131 |
| 12 um | 0.218 pF | 1.537 at 1.78 GHz | 1.157 |
| 11.4 um | -10% | 1.497 at 2.24 GHz | 1.185 |
| 10.7 um | -20% | 1.271 at 10 GHz | 1.219 |
| 10 um | -30% | 1.092 at 10 GHz | 1.256 |

On this design a 10% error in the neutralising capacitance moves k_min by 0.04 at most, and k_min stays above 1 down to -30%. The stand-in run in the note on K below one read 0.88 at 10 um, on an earlier state of the design with stand-in bias sources. A smaller neutralising capacitor moves the minimum to 10 GHz and raises the common-mode K, because less of it adds to Cgd in common mode.

## Not run

The core has no layout, so none of these figures is extracted. The iip3_mismatch row (20 samples) was not run with the damper, and of the range crossings only the sparam bench was run.

## On the centred cancelling stage

The centred design (M3 300 um, M4 172 um, neutralising capacitors at 14 um sides) was run with the damper at the sizes above, on the schematic, with `signoff sim signoff/rigtune.toml BENCH --corner NAME --samples 0 --schematic`:

| figure | without the damper | with it |
|---|---|---|
| k_cm_min, tt | 0.47 (extracted) | 0.945 |
| k_cm_min, ss_cold | | 1.033 |
| s11_max_db, tt and ss_cold | | -17.84 and -11.97 dB |
| IIP3, tt | +7.77 dBm | +6.93 dBm |
| IIP3 over the grounded copy, tt | 3.30 dB | 2.50 dB |

The larger neutralising capacitors add to Cgd in common mode, so K_cm falls, and the output pair's shunt capacitance costs the product 0.8 dB of IIP3 while the grounded copy loses 0.04 dB, which breaks the locked iip3_cancel row. A larger damper would raise K_cm at the cost of more of both. Without inductors no network loads 1 to 10 GHz and leaves 100 and 860 MHz alone, so the damper was removed and the row stays open with the four attempts above, the best being the first circuit's final sizes (1.075 at ff_hot). The centred product's own figures are in the README.

## Partial neutralisation

On the threshold-referenced design with the 45 um couplings, the neutralising capacitors were shrunk from 14 to 10 and 8 um a side in a copy of the netlist (schematic, `signoff sim signoff/rigtune.toml sparam --corner NAME --samples 0 --schematic`). They are what adds to Cgd3 + Cgd5 in common mode, so less of them should raise K_cm, but the differential K needs them.

| neutralising capacitors | k_cm_min over the corners | k_min over the corners | s11_max_db at ff_cold |
|---|---|---|---|
| 14 um, 0.30 pF (kept) | 0.488 to 0.613 | 1.61 to 1.87 | -16.6 dB |
| 10 um, 0.15 pF | 0.505 to 0.585 | 0.77 to 1.03 | -12.6 dB |
| 8 um, 0.10 pF | 0.520 to 0.602 | 0.66 to 0.80 | -11.6 dB |

The common-mode K moves by under 0.04 while the differential K falls below 1 at every corner. The row is therefore carried as out of reach in signoff/rigtune.toml with these five attempts, and the stage is shown stable with a tuner's terminations by the cm_kick row (design note on R28 and R38).
