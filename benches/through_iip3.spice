rigtune loop-through two-tone IIP3, 95 and 105 MHz at -25 dBm per tone, lten high

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice
.csparam vdd_level={vdd}

.include benches/tones_main.spice
.include benches/tones.spice
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

* products sit 70 dB under the tones, so the tolerances are tight
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
alter vlten dc = $&vdd_level
save v(ltp) v(ltn) v(inp) v(inn) v(emf)
op
let lt_cm = (v(ltp) + v(ltn)) / 2
echo "lt_cm_v = $&lt_cm"

tran $&tstep $&tstop 0 $&tstep
linearize v(ltp) v(ltn) v(inp) v(inn) v(emf)
let vout = v(ltp) - v(ltn)
let vin = v(inp) - v(inn)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt vout vin emf
.endc
.end
