# R23 run: r3_cmc vmax warnings

Every run of the whole circuit prints warnings of the form "V(i1,c) voltage is greater than specified by vmax" for the rhigh bias resistors of lna_cancel (R3, R4, R5 of both halves), the filters R3 and R5 of replica_cm and the rppd resistor of the mixer stand-in.

## Where they come from

In the iip3 deck (scratch copy of the tt run, 600 ns transient) all 32 warnings are printed while ngspice finds the initial operating point, after it has fallen back on gmin stepping. None is printed in the 60,000 time points of the transient that follows. A scratch deck with an operating point and two AC runs prints the set again each time an analysis solves its operating point.

A small deck with one rppd (1 x 3.6 um, body at 0 V) held 10 mV across, with both ends moved together from -5 V to +50 V against the body, gives no warning at any point and a conductance of 1.00512 mS within 0.02% over the whole range. The model's parameter is not set in the kit's rppd or rhigh cards, so its default applies.

## Conclusion

The warnings are raised by Newton iterates on the way to the operating point, not by the solved circuit, whose resistor terminals sit between 0.4 and 0.9 V above the substrate. The figures are not affected, and nothing was changed.
