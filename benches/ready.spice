rigtune readiness after enable, output common mode and the gain of a 100 MHz tone

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

* enable rises at 100 ns with a 1 ns edge, the supply already up; trim at mid code
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 100n 0 101n {vdd})
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 0
vlten lten 0 0

* -40 dBm available from 100 ohm differential
btone emf 0 v = {sqrt(8 * 100 * 1e-3 * 10**(-40 / 10))} * sin(2 * pi * 100e6 * time)
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn) i(vdd)
tran 0.5n 4u 0 0.5n
linearize v(outp) v(outn) v(inp) v(inn) i(vdd)
let cm = (v(outp) + v(outn)) / 2
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata ready.txt cm vout vin idd
.endc
.end
