rigtune input compression at 100 MHz: a tone stepped by 3 dB from -27 to +9 dBm, lg set by lgv

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

.param lgv=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 {lgv * vdd}
vlten lten 0 0

* each level is held 500 ns, the first 700 ns; levels change on the tone's zero crossings
.param dbm0=-27
.param first=700n
.param hold=500n
.param levels=13
.csparam first={first}
.csparam hold={hold}
.csparam levels={levels}
.csparam dbm0={dbm0}
btone emf 0 v = {sqrt(8 * 100 * 1e-3 * 10**(dbm0 / 10))}
+ * pow(10, 0.15 * (time < first ? 0 : floor((time - first) / hold) + 1))
+ * (time < 200n ? 0.5 - 0.5 * cos(pi * time / 200n) : 1) * sin(2 * pi * 100e6 * time)
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

.options method=gear reltol=1e-5 abstol=1e-13 vntol=1e-8

.control
let tstop = first + (levels - 1) * hold
save v(outp) v(outn) v(xdut.yp) v(xdut.yn) v(emf)
tran 80p $&tstop 0 80p
linearize v(outp) v(outn) v(xdut.yp) v(xdut.yn) v(emf)
let vout = v(outp) - v(outn)
let vy = v(xdut.yp) - v(xdut.yn)
let emf = v(emf)
set wr_singlescale
set wr_vecnames
wrdata compression.txt vout vy emf
.endc
.end
