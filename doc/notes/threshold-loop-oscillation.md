# The two-stage threshold loop oscillated

## Failure

After the threshold loop was rebuilt with MNB on vss and MPR feeding RVT, the iip3 bench's records failed the settling test at tt, ss_cold and ff_cold (IIP3 moved 0.13 to 0.38 dB between the last two periods). A 4 us transient from the operating point with no signal held still for 1 us and then vty swung by 60 mV, and a 1 uA, 20 ns kick into vtx grew into a steady ring.

## Cause

The loop has two gain stages, MNA into the high-impedance node vtx and MNB into the diode MPY, and a third pole at vty, which carries the gates of every ibn3 and ibn4 leg. Nothing set a dominant pole, so the operating point that ngspice found was unstable.

## Fix

CM, 1.35 pF of cap_cmim from vtx to vtg, splits the poles across MNA. A kick now dies within 0.5 us at tt, ss_cold and ff_hot (0.6 pF also settled, 1.35 pF was kept for margin), and the two-tone records settle within 0.01 dB.
