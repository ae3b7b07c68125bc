rigtune noise figure, 100 to 860 MHz

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

vsource emf 0 dc 0 ac 1
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

.control
set wr_singlescale
set wr_vecnames

* the one-point run with a summary makes noise1 alone, the sweep makes noise2 and noise3
noise v(outp,outn) vsource lin 1 100e6 100e6 1
setplot noise1
set filetype=ascii
write contrib.raw

noise v(outp,outn) vsource lin 39 100e6 860e6
setplot noise2
wrdata noise.txt inoise_spectrum
.endc
.end
