# R28, R38: the common mode with a tuner's terminations

The cm_kick bench drives the LNA from a balun whose centre tap is open (1 Tohm) or grounded through 0.5 to 2 nH in 0.25 nH steps, with each input coupled through 50 ohm and 1 nF. The outputs drive the mixer stand-in alone or behind 1 or 2 nH a side. For each of the 24 terminations one transient (10 ps step, trapezoidal integration so that the step itself adds no damping) steps 20 uA into both inputs at 1 ns and into both outputs at 8 ns, each with 20 ps edges. The post fits the input and output common modes over 6.8 ns after each step with the matrix pencil method (order 12), keeps the complex poles between 50 MHz and 20 GHz whose share of the response is at least 1%, and prints the lowest damping ratio with its frequency and termination. A ring that grows gives a negative ratio, and a record with no ring in it fails. The row cm_damping holds the ratio at least 0.1 at tt, ff_cold and ff_hot, the corners where the common-mode K is lowest.

## Runs

Schematic, `signoff sim signoff/rigtune.toml cm_kick --corner NAME --samples 0 --schematic`, on the threshold-referenced bias:

| corner | lowest damping ratio | ring | termination | kick |
|---|---|---|---|---|
| tt | 0.152 | 3.82 GHz | tap through 0.75 nH, 2 nH outputs | outputs |
| ff_cold | 0.123 | 3.88 GHz | tap through 1 nH, 2 nH outputs | inputs |
| ff_hot | 0.174 | 4.24 GHz | tap through 0.5 nH, 2 nH outputs | outputs |

The least-damped ring always sits near 4 GHz with 2 nH in the outputs, where the wire resonates with the outputs' own capacitance while the neutralising capacitors feed it back to the inputs. With the mixer stand-in alone the ring through the centre tap is damped at 0.8 to 0.9 (1.96 to 3.0 GHz), and the open tap shows none. No termination rings up. The extracted figures are in the datasheet.

## Failures on the way

The first version named the balun's negative node en, which is also the enable net, so the centre tap was tied to the enable supply and every tap gave the same figures. The node is now bn. Parameter names that were also element names (ltap, rtap) are avoided as well.

The bench ran at abstol 1e-13 until lna_through joined the top level. From then on, some of its 24 transients at tt stopped within 0.3 ps of the start with a time step too small, at the branch of the ideal source on lten, lg or trim0, whose current is a gate leakage of femtoamperes. Once the loop-through's outputs were held at vdd with lten low, the same happened in runs at ff_cold and ff_hot too, so the row had no figure at any of its corners. The first run at ff_hot converges at the default abstol of 1e-12. At 1e-13 a 1 kohm source resistance on lten moved the failure to lg, and the static pins tied to the rails left some runs at ff_hot crawling past the 30-minute limit. The bench now runs at abstol 1e-12. On the tree before the outputs were held, that gives exactly the figures of 1e-13 at ff_cold and ff_hot (0.1178 and 0.1095).

| corner | lowest damping ratio, extracted, abstol 1e-12 | ring | termination | kick |
|---|---|---|---|---|
| tt | 0.136 | 3.96 GHz | tap through 0.5 nH, 2 nH outputs | inputs |
| ff_cold | 0.123 | 4.05 GHz | tap through 0.5 nH, 2 nH outputs | inputs |
| ff_hot | 0.113 | 6.74 GHz | open tap, 1 nH outputs | outputs |
