rigtune noise figure, 100 to 860 MHz

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

vsource emf 0 dc 0 ac 1
xsource emf inp inn diff_source
xdut inp inn outp outn en trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load

.control
noise v(outp,outn) vsource dec 20 100e6 860e6
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

noise v(outp,outn) vsource lin 1 100e6 100e6 1
setplot noise1
wrdata contrib.txt all
.endc
.end
