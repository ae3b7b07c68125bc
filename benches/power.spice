rigtune supply power, enabled, trim at mid code

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd})
vtrim2 trim2 0 pwl(0 0 1u {vdd})
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 0
vlten lten 0 0

vsource emf 0 0
xsource emf inp inn diff_source
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

.options method=gear reltol=1e-4

.control
save i(vdd) v(vdd) v(outp) v(outn)
tran 10n 20u 0 20n
let supply = -v(vdd) * i(vdd)
meas tran supply_w avg supply from=15u to=20u
meas tran outp_v avg v(outp) from=15u to=20u
meas tran outn_v avg v(outn) from=15u to=20u
let supply_mw = supply_w * 1e3
echo "supply_mw = $&supply_mw"
echo "outp_v = $&outp_v"
echo "outn_v = $&outn_v"
.endc
.end
