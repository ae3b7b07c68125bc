# Replica loop gain read upside down

## What failed

The first loop bench inserted a voltage source between vota (the OTA output) and vg4r (the replica follower's gate) and took t = -v(vg4r)/v(vota). The post reported a loop gain of 0.003 at 1 kHz, so it failed.

## Cause

The signal goes forward from vg4r through the replica follower and the OTA and comes back at vota, so the loop gain is -v(vota)/v(vg4r). The first deck took its reciprocal.

## Fix, and a second problem

With the ratio inverted the DC loop gain is 50.2 dB at tt. Above 1 GHz the voltage-injection estimate rose back above one because the replica gate's capacitance is no longer a high impedance against the OTA output. The bench now injects a voltage and then a current at the same point and combines them by Middlebrook's double-injection formula, which removes the loading error. It gives a unity-gain frequency of 6.19 MHz at tt.

The unwrapped phase of the loop turns by a whole cycle below 1 MHz. This comes from a second path that is closed while the replica loop is broken: vota drives the main M4 gates, the main outputs couple back through Cgd of M3 and M5 to the vbn3 and vbp5 bias nets, and those move the replica's M3R and M5R. A closed-loop transient on a scratch copy of the loop deck (not kept), with a 10 mV pulse of 1 us in series with vg4r, was back at its operating point 1 us after each edge and stayed there for 200 us, so the turn is not an instability. rigtune/loop.py therefore reads the crossing phase modulo 360 degrees as a lag, and test_low_frequency_turn_of_the_phase_is_ignored covers it. The phase margin at tt is 75.3 degrees (schematic, `make loop`).

## Break moved to the OTA output

A sweep at 200 points a decade from 10 mHz showed that the whole-cycle turn was real: with the break at the replica gate alone, the return ratio rises from 0 to +268 degrees by 600 kHz, a lead that marks poles in the right half plane, because the path through the main M4 gates stays closed. The bench now breaks the loop at the OTA output with every M4 gate, replica and main, on the driven side. The phase unwrapped from DC then falls steadily (-104 degrees at the crossing at tt), and rigtune/loop.py unwraps from the first point, requires a positive DC loop gain and fails on a lead over 180 degrees. The modulo-360 reading and its test are gone (tests/test_loop.py).
