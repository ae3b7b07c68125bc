# R26: the IIP3 sweet spot over temperature and the bias that follows it

## Where the sweet spot sits

The sweet spot was found on the schematic with the M3 and M5 gate bias nets (vbn3, vbp5) driven from fixed voltages in scratch decks outside the product, at tt, ss and ff process, each at its corner supply (1.2, 1.08 and 1.32 V) and passives, and at -40, 27 and 125 C. The replica loop kept setting vbn4, so M4 carried I3 - I5 and the outputs stayed at V_CM. A first pass of op and .ac runs over a 22 x 25 grid of the two gate voltages found, at each of the nine points, the contour on which the null bench's ratio (k3 gm3 + k5 gm5)/(k4 gm4) equals its own v_Y/v_X. The two-tone run of the iip3 bench (95 and 105 MHz, -25 dBm, 80 ps) was then made at 7 to 10 points along that contour. The couplings were already the new 45 um ones. V_GS - V_T uses the model's own vth.

| process, temperature | V_GS3 at the peak | V_GS3 - V_T | V_SG5 at the peak | V_SG5 - V_T | I3 | I5 | IIP3 at the peak |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 0.625 V | 183 mV | 0.640 V | 195 mV | 7.7 mA | 5.0 mA | +8.5 dBm |
| tt, 27 C | 0.551 V | 133 mV | 0.560 V | 154 mV | 5.0 mA | 3.0 mA | +9.5 dBm |
| tt, 125 C | 0.423 V | 51 mV | 0.420 V | 83 mV | 2.1 mA | 1.3 mA | +10.1 dBm |
| ss, -40 C | 0.677 V | 190 mV | 0.720 V | 207 mV | 7.7 mA | 5.3 mA | +5.7 dBm |
| ss, 27 C | 0.603 V | 138 mV | 0.640 V | 164 mV | 4.7 mA | 3.0 mA | +6.6 dBm |
| ss, 125 C | 0.500 V | 78 mV | 0.520 V | 111 mV | 2.6 mA | 1.6 mA | +7.6 dBm |
| ff, -40 C | 0.567 V | 176 mV | 0.560 V | 178 mV | 7.6 mA | 4.5 mA | +11.5 dBm |
| ff, 27 C | 0.472 V | 105 mV | 0.460 V | 119 mV | 3.9 mA | 2.2 mA | +11.8 dBm |
| ff, 125 C | 0.413 V | 93 mV | 0.380 V | 108 mV | 3.8 mA | 1.9 mA | +9.2 dBm |

At ff and 125 C the two points below 3.8 mA did not settle (the last two periods differed by 0.15 and 0.24 dB), so that peak is a lower bound on how far the current may fall.

The sweet spot is not a held overdrive. Its gate voltages fall by about 1.2 mV/K, three times as fast as the threshold (0.45 mV/K), so the overdrive of either device falls from about 185 mV at -40 C to 50 to 110 mV at 125 C. What holds is the current: the peak sits at 7.7, 4.7 to 5.0 and 2.1 to 2.6 mA at the three temperatures at tt and ss alike, close to I3 ∝ T^-2. Process moves the peak's gate voltage with the threshold (about 50 mV each way) and its current by under 15% at -40 and 27 C. The slow corner does not follow typical's law at the hot end, where its sweet spot sits 25 mV higher in overdrive, as the kit's temperature multipliers for ss suggest (tool notes). The reference's T/R current rises 1.75 times from -40 to 125 C, which is why the first circuit fell from +8.0 to +1.8 and +3.0 dBm.

A diode of M3's type and length driven with the reference current cannot follow this. At the mirror's density its V_GS moves by -0.22 mV/K, and at half the density by -0.33 mV/K, against the -1.2 mV/K needed (op runs of a lone diode at the nine points). A resistor drop fed from the same current adds a positive coefficient.

## The bias

The cancelling pair is therefore fed from a second, threshold-referenced source in bias_ref, a weighted sum of a threshold-tracking and a PTAT current. MNA (M3's type and length, 20/0.13 um) sets V_GS across RVT (rppd, 18 kohm) through the follower MNB, and the pMOS pair MPY and MPX closes the loop. MPINJ takes a small PTAT current from the beta multiplier's gate into RVT, which subtracts it from the loop current. It does not start the loop: in the zero state it only holds MNB's source up, so the weak pull-up MPU on MNA's drain is what leaves that state. The loop's gate (vty) drives the ibn3 legs, and in this first cut also the ibp5 legs through MP3T and MN3T, with the trim legs unchanged. The loop was later rebuilt as a two-stage loop with a pMOS feed into RVT, and M5's reference was replaced by the M4 share (design note on the condition at every corner). The constant-gm reference still feeds ibp2 and ibota. The new loop's current falls with temperature, and the subtraction steepens it.

Currents of the legs at the nine points, from an op of bias_ref alone, first cut (MPINJ 2 um):

| | tt | ss | ff |
|---|---|---|---|
| ibn3, -40 / 27 / 125 C | 201 / 161 / 91 uA | 203 / 175 / 118 uA | 192 / 145 / 60 uA |
| the reference's own, for comparison | 176 / 226 / 308 uA | 144 / 187 / 256 uA | 211 / 271 / 368 uA |

## Attempts at +6 dBm at every corner

Each attempt is `make sch` and `signoff sim signoff/rigtune.toml iip3 noise --corner ... --samples 0 --schematic`. The loop diodes MPY and MPX are 8 um, so that the legs carry 1.5 times the loop current and M3 sits near 5 mA at tt.

| attempt | MPINJ | tt | ss_cold | ss_hot | ff_cold | ff_hot | NF at ff_hot |
|---|---|---|---|---|---|---|---|
| 1 | 2 um | +9.28 | +7.67 | +4.68 | +6.92 | +7.43 dBm | 4.60 dB, over the 4.5 dB row |
| 2 | 2.5 um | +9.24 | +7.56 | +5.64 | +6.44 | +6.08 dBm | 5.42 dB, over the row |
| 3, kept | 1.5 um | +8.96 | +7.72 | +3.87 | +7.43 | +9.17 dBm | 4.20 dB |
| reference alone, before | | +7.99 | +0.83 | +1.67 | +2.45 | +4.29 dBm | 2.76 dB |

The last row is the centred design before this change, on its extracted core (release run of d7bb122), with the larger couplings. The stronger the PTAT subtraction, the closer ss_hot comes to its sweet spot, but the cancelling stage's own noise is then uncancelled at ff_hot, where the current is lowest, and the NF row is missed. The noise row binds, so the design keeps attempt 3. Its worst IIP3 is +3.87 dBm at ss_hot, 7.9 dB inside the specification's row and 2.1 dB short of the +6 dBm aim. The threshold-referenced source moves the wrong way with process (more current at ss, less at ff) where the sweet spot wants the opposite, so ss_hot and ff_hot cannot both be served by one temperature law. A source with a process-independent law, or a process trim, would be the next step.

At tt the condition is met within 4% (cancel_ratio 7.34 against 7.07). At the other corners it is printed: -24% at ss_cold, +2% at ss_hot, +12% at ff_cold and +52% at ff_hot, where M4 carries its least current.
