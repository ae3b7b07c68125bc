# Rollet K below one above 5 GHz

## What failed

The first cut of the core (M3 200/0.13 um, M5 300/0.13 um, M4 160/1 um, no neutralisation and no input damping) gave a differential K of 0.47 at 10 GHz in the sparam bench, against the stability row's limit of 1 from 10 MHz to 10 GHz. The run was on the schematic at tt, with stand-in bias sources in place of bias_ref and replica_cm, before those cells existed.

## Cause

Cgd of M3 and M5 couples each output back to its input with a gain of about 7 from X to O. Above a few GHz the reverse transmission grows while the input is a nearly lossless capacitance, so |S11| and |S22| approach one and K falls.

## Fix

Two changes, both in the schematic:

- cross-coupled neutralising cap_cmim from each input to the opposite output (CNP, CNN, 12 x 12 um, about 0.22 pF), which cancels most of the Cgd feedback in differential mode;
- a series RC from each input to vss in lna_match (RDP, RDN, 50 ohm in rppd with CDP, CDN, 14 x 14 um cap_cmim), which gives the input a real part above 1 GHz and leaves the band alone.

With both, the same stand-in run gave K = 1.63 at its minimum (2.66 GHz), S11 -20.7 dB and gain 15.4 dB. K depends strongly on the neutralising capacitor: 10 um gave 0.88, 11 um 1.12, 12 um 1.63 and 14 um 1.38 on the stand-in run.

With the real bias cells, `make sparam` at tt gives k_min 1.66 at 2.66 GHz (schematic).

## Common mode

The neutralisation does nothing for the common mode, where it adds to Cgd instead. The common-mode K, printed as k_cm_min, is about 0.5 and is held by the row stability_cm, which is not met (design note on common-mode stability).
