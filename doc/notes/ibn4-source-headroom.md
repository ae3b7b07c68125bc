# The M4 share's current source in triode

## Failure

The first cut fed ibn4 from plain pMOS legs on the threshold loop's gate (vty) and on the beta multiplier's gate (vbp), 1 um long, with an enable switch in series. vbn4 is V_CM plus V_GS4 with the body effect, 0.92 to 0.96 V at every corner, so at ss_cold the legs had 0.10 V across them against a V_DSAT of 0.21 V, and 0.20 V at tt against 0.22 V. ibn4 came out 7 to 20% low, least at ff, and the condition error ran from -1% to +17% (schematic, null bench).

## Cause

A leg mirrored from vty runs at the loop diode's current density, whose V_DSAT is near 0.2 V. The enable switch took another 50 to 60 mV.

## Fix

The two currents are summed as nMOS sinks (MNS1 on vtx, MNS2 on vbnc) into a wide pMOS diode, MPD4 (200/1 um), and MP4N (400/1 um) mirrors it 2:1 into vbn4. Both run in weak inversion, where V_DSAT is near 0.11 V at ss_cold. The legs need no series switch, because their gates go to vdd with en low. The loop bench prints vbn4_headroom_v at every corner, 0.13 V at ss_cold.
