rigtune two-tone IIP3, 95 and 105 MHz at -25 dBm per tone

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

* copies of the replica's m3 and m5 at their originals' terminal voltages, for v_dsat, because a drawn
* replica_cm renumbers its devices
erep rep 0 xdut.xreplica.orep 0 1
eg3 g3 0 xdut.vbn3 0 1
eg5 g5 0 xdut.vbp5 0 1
etd td 0 vdd 0 1
xm3r rep g3 0 0 sg13_lv_nmos w=30u l=0.13u ng=3 m=1
xm5r rep g5 td td sg13_lv_pmos w=30u l=0.13u ng=3 m=1

* products sit 70 dB under the tones, so the tolerances are tight
.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
save v(outp) v(outn) v(inp) v(inn) v(emf) v(vdd) v(xdut.xcancel.g3p) v(xdut.xcancel.g5p) v(xdut.vbn4)
+ @n.xm3r.nsg13_lv_nmos[vdss] @n.xm5r.nsg13_lv_pmos[vdss]
op
let vgs3 = v(xdut.xcancel.g3p)
let vsg5 = v(vdd) - v(xdut.xcancel.g5p)
echo "vgs3_v = $&vgs3"
echo "vsg5_v = $&vsg5"

* headroom of the output stack; the replica runs m3 and m5 at their own current density and gate
* voltage, so its saturation voltages stand for those of the core, which is renumbered when extracted
let vds3_margin = v(outp) - @n.xm3r.nsg13_lv_nmos[vdss]
let vsd5_margin = v(vdd) - v(outp) - @n.xm5r.nsg13_lv_pmos[vdss]
let vg4 = v(xdut.vbn4)
echo "vds3_margin_v = $&vds3_margin"
echo "vsd5_margin_v = $&vsd5_margin"
echo "vg4_v = $&vg4"

tran $&tstep $&tstop 0 $&tstep
linearize v(outp) v(outn) v(inp) v(inn) v(emf)
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata iip3.txt vout vin emf
.endc
.end
