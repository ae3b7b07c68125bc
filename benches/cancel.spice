rigtune IIP3 against the same circuit with the cancelling pmos gate AC-grounded

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

* same cells, same currents and sizes; the far plates of the m5 couplings sit on vdd
.subckt rigtune_gnd inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd vss
xmatch inp inn yp yn vbp2 win winb vdd vss lna_match
xcancel inp inn yp yn vdd vdd outp outn vbn3 vbp5 vbn4 lg win winb vdd vss lna_cancel
xthrough inp inn yp yn ltp ltn vbn3 vbp5 vbn4 lten vdd vss lna_through
xbias en trim0 trim1 trim2 ibp2 ibn3 vbn4 ibota vdd vss bias_ref
xreplica ibp2 ibn3 vbn4 ibota en vbp2 vbn3 vbp5 vbp5 win winb vdd vss replica_cm
.ends rigtune_gnd

.include benches/supply.spice

.include benches/tones_main.spice
.include benches/tones.spice

xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

xsource_gnd emf inp_gnd inn_gnd diff_source
xgnd inp_gnd inn_gnd outp_gnd outn_gnd ltp_gnd ltn_gnd en lg lten trim2 trim1 trim0 vdd 0 rigtune_gnd
xload_gnd outp_gnd outn_gnd 0 mixer_load
xltload_gnd ltp_gnd ltn_gnd 0 through_load

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save v(outp) v(outn) v(inp) v(inn) v(emf) v(outp_gnd) v(outn_gnd) v(inp_gnd) v(inn_gnd)
tran $&tstep $&tstop 0 $&tstep
linearize v(outp) v(outn) v(inp) v(inn) v(emf) v(outp_gnd) v(outn_gnd) v(inp_gnd) v(inn_gnd)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let emf = v(emf)
let vout_gnd = v(outp_gnd) - v(outn_gnd)
let vin_gnd = v(inp_gnd) - v(inn_gnd)
set wr_singlescale
set wr_vecnames
wrdata cancel.txt vout vin emf vout_gnd vin_gnd
.endc
.end
