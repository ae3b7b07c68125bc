rigtune reference and loop start-up: slow ramp, fast ramp, enable toggle

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

* slow ramp ends at 100 us, fast ramp at 151 us, enable rises at 190 us
vdd vdd 0 pwl(0 0 100u {vdd} 140u {vdd} 141u 0 150u 0 151u {vdd})
ven en 0 pwl(0 0 100u {vdd} 140u {vdd} 141u 0 150u 0 151u {vdd} 180u {vdd} 180.01u 0 190u 0 190.01u {vdd})
vtrim2 trim2 0 pwl(0 0 100u {vdd} 140u {vdd} 141u 0 150u 0 151u {vdd})
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 0

vsource emf 0 0
xsource emf inp inn diff_source
xdut inp inn outp outn en lg trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load

.options method=gear reltol=1e-4

.control
* the body currents of the reference resistor and of the threshold loop's resistor, so that
* their corner values do not enter
save @n.xdut.xbias.xr1.nr1[ibody] @n.xdut.xbias.xrvt.nr1[ibody]
tran 20n 220u 0 50n
let iref = -@n.xdut.xbias.xr1.nr1[ibody]
let iloop = -@n.xdut.xbias.xrvt.nr1[ibody]
linearize iref iloop
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref iloop
.endc
.end
