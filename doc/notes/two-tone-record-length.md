# Two-tone record length

## Failure

The two-tone benches run five 200 ns common periods, the first under a raised-cosine ramp. With three periods (600 ns) the iip3 bench fails its own settling test at ff_hot: IIP3 moves by +0.42 dB between the last two periods (10.91 then 11.33 dBm), against 0.1 dB allowed. ss_hot passes at 600 ns (4.37 and 4.37 dBm).

## Cause

The drift is not the ramp's offset on the coupling capacitors. A ramp of 400 ns with 800 ns in all still drifts by 0.28 dB, and one of 300 ns with 800 ns by 0.16 dB, so the record needs its settled time after the ramp rather than a slower ramp. At ff_hot the cancelling pair's current is lowest and the bias that the tones shift settles slowest.

## Runs

Schematic, iip3 bench at ff_hot, 80 ps step.

| ramp | record | drift between the last two periods |
|---|---|---|
| 200 ns | 600 ns | +0.42 dB |
| 400 ns | 800 ns | +0.28 dB |
| 300 ns | 800 ns | +0.16 dB |
| 200 ns | 1000 ns | within 0.1 dB (every corner, CI) |

## Fix

The five-period record stays, and CI's time is held instead by running the two-state two-tone row at tt, ss_cold and ff_hot only and by running the drawn cells' own configurations side by side.
