rigtune two-tone IIP3 with lg low and with lg high, on the iip3 bench's tones

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

.include benches/tones_main.spice
.include benches/tones.spice

xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

xsource_high emf inp_high inn_high diff_source
xhigh inp_high inn_high outp_high outn_high ltp_high ltn_high en vdd lten trim2 trim1 trim0 vdd 0 rigtune
xload_high outp_high outn_high 0 mixer_load
xltload_high ltp_high ltn_high 0 through_load

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save v(outp) v(outn) v(inp) v(inn) v(emf) v(outp_high) v(outn_high) v(inp_high) v(inn_high)
tran $&tstep $&tstop 0 $&tstep
linearize v(outp) v(outn) v(inp) v(inn) v(emf) v(outp_high) v(outn_high) v(inp_high) v(inn_high)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let emf = v(emf)
let vout_high = v(outp_high) - v(outn_high)
let vin_high = v(inp_high) - v(inn_high)
set wr_singlescale
set wr_vecnames
wrdata step_iip3.txt vout vin emf vout_high vin_high
.endc
.end
