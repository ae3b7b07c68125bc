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
vlten lten 0 0

vsource emf 0 0
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

* copies of the reference resistor and of the threshold loop's resistor, each held at its original's
* voltage, carry their currents so that the corner values of the resistors do not enter; the copies
* stand outside bias_ref because a drawn bias_ref renumbers its devices
eref nref 0 xdut.xbias.rsrc xdut.xbias.rtail 1
xrref nref sref 0 rppd w=1u l=13.95u m=1 b=0
vref sref 0 0
eloop nloop 0 xdut.xbias.vtg 0 1
xrloop nloop sloop 0 rppd w=0.5u l=35u m=1 b=0
vloop sloop 0 0

.options method=gear reltol=1e-4

.control
save i(vref) i(vloop)
tran 20n 220u 0 50n
let iref = i(vref)
let iloop = i(vloop)
linearize iref iloop
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref iloop
.endc
.end
