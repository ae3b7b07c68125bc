# R6 run: V_GS - V_T of M3 and M5

The iip3 bench prints, from its operating point, V_GS - V_T of M3 (vov3) and V_T - V_GS of M5 (vov5, negative while M5 conducts), read from the model's own vgs and vth.

Command: `make iip3` (`signoff sim signoff/rigtune.toml iip3 --corner tt --samples 0`), and `make mc SEEDS=20` for the mismatch spread. Schematic, tt.

| figure | nominal | 20 mismatch samples |
|---|---|---|
| vov3 | 179 mV | 173 to 185 mV (sigma 3.4 mV) |
| vov5 | -151 mV | -157 to -149 mV (sigma 2.1 mV) |
| iip3_dbm | +9.47 dBm | +8.54 to +9.56 dBm |

M3 sits at 179 mV where finding R6 of the design review took 110 mV, because it carries 5.4 mA against the 4.5 mA of the budget (design note on the cancelling-stage currents).

Over the corners, from the iip3 runs of `signoff run signoff/rigtune.toml` (schematic):

| corner | vov3 | vov5 | IIP3 |
|---|---|---|---|
| tt | 179 mV | -151 mV | +9.47 dBm |
| ss_cold | 153 mV | -100 mV | +3.67 dBm |
| ss_hot | 198 mV | -169 mV | +1.93 dBm |
| ff_cold | 180 mV | -142 mV | +5.47 dBm |
| ff_hot | 233 mV | -214 mV | +3.92 dBm |

With the reference core in weak inversion, vov3 stays within 153 to 233 mV, an 80 mV window, where the finding expected 44 to 247 mV from a strong-inversion core. IIP3 still falls by 5.5 to 7.5 dB away from tt, which the corner work must take up.

## After the centring

M3 is now 300 um wide and sits at vov3 = 134 mV at tt on the schematic, chosen as its third-order sweet spot with M5 (design note on R16). The extracted core renumbers its devices, so the iip3 bench now prints V_GS of M3 and V_SG of M5 from node voltages (vgs3_v 0.552 V and vsg5_v 0.567 V at tt) in place of the model's V_T.
