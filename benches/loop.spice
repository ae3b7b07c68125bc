rigtune replica common-mode loop, broken at vbn4

.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

vsource emf 0 0
xsource emf inp inn diff_source
xmatch inp inn yp yn vbp2 vdd 0 lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vbn4 vdd 0 lna_cancel
xbias en trim0 trim1 trim2 ibp2 ibn3 ibp5 ibota vdd 0 bias_ref
xreplica ibp2 ibn3 ibp5 ibota en vbp2 vbn3 vbp5 vota vbn4 vdd 0 replica_cm
xload outp outn 0 mixer_load

* broken at the ota output with every m4 gate on the driven side. the main outputs couple back
* into the replica through vbn3 and vbp5, and a break at the replica gate alone leaves that path
* closed, which turns the phase by a whole cycle below 1 MHz.
* voltage and current injection combined as Middlebrook's double injection, because the gates'
* capacitance is not small against the ota output at high frequency
vinject vbn4 vota dc 0 ac 1
iinject 0 vota dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let headroom = v(vdd) - v(vbn4)
let cm_error = (v(outp) + v(outn)) / 2 - 0.35 * v(vdd)
let vbn4_op = v(vbn4)
echo "vbn4_headroom_v = $&headroom"
echo "cm_error_v = $&cm_error"
wrdata op.txt vbn4_op cm_error

* an offset between the ota output and the gates makes the ota drive its output up until it runs out of range
dc vinject 0 -0.6 -5m
let vota = v(vota)
let error = v(xreplica.orep) - v(xreplica.vcm)
wrdata reach.txt vota error

ac dec 20 10 10e9
let tv = -v(vota) / v(vbn4)

alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 10 10e9
let ix = -i(vinject)
let ti = (1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop.txt t
.endc
.end
