rigtune mode change: lten rises and falls again during a 100 MHz tone

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 0
* lten rises at 100 ns and falls at 1.6 us, with 1 ns edges
vlten lten 0 pwl(0 0 100n 0 101n {vdd} 1600n {vdd} 1601n 0)

* -40 dBm available from 100 ohm differential
btone emf 0 v = {sqrt(8 * 100 * 1e-3 * 10**(-40 / 10))} * sin(2 * pi * 100e6 * time)
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

.options method=gear reltol=1e-4

.control
save v(outp) v(outn) v(inp) v(inn)
tran 0.5n 3.1u 0 0.5n
linearize v(outp) v(outn) v(inp) v(inn)
let cm = (v(outp) + v(outn)) / 2
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata mode.txt cm vout vin
.endc
.end
