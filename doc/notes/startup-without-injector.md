# Reference start-up without its injector

The planted start-up fault leaves out MS3, the injector that pulls vbp low while the core carries no current. Before it was aimed at the startup row, the reference was run without MS3 on scratch copies of the startup deck (schematic, the product's cells with the one instance removed).

| corner | slow ramp | fast ramp | enable rising | start_us |
|---|---|---|---|---|
| tt | 0 | 0 | 1.68 us | 1.68 us |
| ss_hot | 0 | 0 | 0.34 us | 0.34 us |
| ff_cold | 0 | 0 | 8.9 us | 8.9 us |
| ss_cold | 0 | 0 | never (220 us, the run's length) | 220 us |

With MS3 in place the same bench gives 0.08 us at tt.

## Why it still starts

Both supply ramps start the core at every corner without the injector, so a ramp alone moves the core out of its zero-current state. After enable rises, the core leaves the off state with its gates held at the rails, and it restarts at tt and at the hot corners, slowly at ff_cold and not at all at ss_cold. The path that starts it on a ramp, and after enable at the warmer corners, was not isolated by a run. Leakage, which is lowest at ss_cold, is the likely difference.

## The fault

The slip that the injector guards against is therefore the restart after enable at low leakage. The fault tests/faults/no_startup_injector.patch removes MS3 from the schematic and is aimed at the startup row, which fails at ss_cold with the run's length (220 us against 10 us).
