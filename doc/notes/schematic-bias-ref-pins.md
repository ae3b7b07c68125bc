# bias_ref netlisted with exit status 10

xschem wrote the bias_ref netlist but exited with status 10, so `make sch` stopped. Its log (-l) gave the reason: the symbol declared en and trim0 to trim2 as inputs while the schematic used iopin for them. The schematic now uses ipin for those four pins, and xschem exits with 0. The other three leaf cells had no such error.

The kit's xschemrc also prints an error when sourced (it reads a file of another kit at line 435). That error does not stop netlisting and leaves the netlists unchanged; it is outside the project.
