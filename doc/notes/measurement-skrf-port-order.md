# Mixed-mode conversion took the wrong port pairs

## What failed

The first version of rigtune/sparam.py reordered the four single-ended ports as inp, outp, inn, outn before calling scikit-rf's se2gmm with p=2. The test with a hand-built four-port, whose differential S-matrix is known, showed the differential gain and S11 taken from the wrong pairs.

## Cause

scikit-rf's se2gmm pairs ports 0 with 1 and 2 with 3 (the first pair is the first mixed-mode port). The natural order of the bench, inp, inn, outp, outn, is already the order it wants. The reordering paired each input with an output.

## Fix

The reorder was removed from rigtune/sparam.py and from the synthetic case writer in tests/cases/synth.py. test_hand_built_single_ended_ports builds a single-ended network port by port, without scikit-rf, and checks that the measured differential gain and S11 come from the right pairs.
