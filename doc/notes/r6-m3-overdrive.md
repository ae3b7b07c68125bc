# R6 run: V_GS - V_T of M3 and M5

The iip3 bench prints, from its operating point, V_GS - V_T of M3 (vov3) and V_T - V_GS of M5 (vov5, negative while M5 conducts), read from the model's own vgs and vth.

Command: `make iip3` (`signoff sim signoff/rigtune.toml iip3 --corner tt --samples 0`), and `make mc SEEDS=20` for the mismatch spread. Schematic, tt.

| figure | nominal | 20 mismatch samples |
|---|---|---|
| vov3 | 179 mV | 173 to 185 mV (sigma 3.4 mV) |
| vov5 | -151 mV | -157 to -149 mV (sigma 2.1 mV) |
| iip3_dbm | +9.47 dBm | +8.54 to +9.56 dBm |

M3 sits at 179 mV where the plan had 110 mV, because it carries 5.4 mA against the plan's 4.5 mA. The reference core is in weak inversion, so the spread of vov3 over the corners is the figure to watch there; the corners have not been run for it yet.
