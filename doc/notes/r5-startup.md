# R5 run: reference start-up

The startup bench ramps the supply slowly (0 to 100 us) and then quickly (1 us, ending at 151 us), and then takes enable low for 10 us and back high at 190 us. The reference current is read across the 3.67 kohm core resistor of bias_ref. For each event, rigtune.startup takes the time after the event at which the current last enters a band of 10% around the value it settles to at the end of that event's window, and gives the run's length (220 us) when the current never enters the band or settles outside 0.5 to 2 times the design value of 22.7 uA. The row takes the largest of the three.

Command: `make startup` (`signoff sim signoff/rigtune.toml startup --corner tt --samples 0`). Schematic, tt.

| event | settled current | start_us |
|---|---|---|
| end of the slow ramp, 100 us | 22.6 uA | 0 (inside the band already at 99 us, 22.5 uA) |
| end of the fast ramp, 151 us | 22.6 uA | 0 (22.9 uA at 151 us) |
| enable rising, 190 us | 22.6 uA | 0.08 us |

The row's figure is 0.08 us against its limit of 10 us. With enable low the current read 0.000 uA. The tests in tests/test_noise_loop_startup.py hold the definition: a dead reference, one that rings and one that settles at 2.5 times its design value each give the run's length.

## Current read from the resistor

The bench now reads the reference current as the body current of the r3_cmc device inside the core resistor XR1 (-@n.xdut.xbias.xr1.nr1[ibody]), so the figure follows the resistor's corner instead of a fixed 3.67 kohm. This works while bias_ref stays schematic. At tt the settled current is 22.71 uA and start_us 0.08 us; at ss_hot 26.10 uA and 0.14 us.
