rigtune two-tone IIP3, 95 and 105 MHz at -25 dBm per tone

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

.param pin_dbm=-25
.param tone={sqrt(8*100*1e-3*10**(pin_dbm/10))}
.param tstep=10p
.csparam tstep={tstep}

.include benches/supply.spice

vtone1 emf mid sin(0 {tone} 95e6)
vtone2 mid 0 sin(0 {tone} 105e6)
xsource emf inp inn diff_source
xdut inp inn outp outn en trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load

* products sit 70 dB under the tones, so the tolerances are tight
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save v(outp) v(outn) v(inp) v(inn) v(emf)
op
let vov3 = @n.xdut.xcancel.xm3p.nsg13_lv_nmos[vgs] - @n.xdut.xcancel.xm3p.nsg13_lv_nmos[vth]
let vov5 = @n.xdut.xcancel.xm5p.nsg13_lv_pmos[vth] - @n.xdut.xcancel.xm5p.nsg13_lv_pmos[vgs]
echo "vov3 = $&vov3"
echo "vov5 = $&vov5"

tran $&tstep 600n 0 $&tstep
linearize v(outp) v(outn) v(inp) v(inn) v(emf)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt vout vin emf
.endc
.end
