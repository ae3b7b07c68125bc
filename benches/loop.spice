rigtune replica common-mode loop, broken at vbn4

.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

vsource emf 0 0
xsource emf inp inn diff_source
xmatch inp inn yp yn vbp2 vdd 0 lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vota vdd 0 lna_cancel
xbias en trim0 trim1 trim2 ibp2 ibn3 ibp5 ibota vdd 0 bias_ref
xreplica ibp2 ibn3 ibp5 ibota en vbp2 vbn3 vbp5 vota vg4r vdd 0 replica_cm
xload outp outn 0 mixer_load

* voltage and current injection at the replica gate, combined as Middlebrook's double injection,
* because the replica gate's capacitance is not small against the ota output at high frequency
vinject vg4r vota dc 0 ac 1
iinject 0 vota dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let headroom = v(vdd) - v(vota)
let cm_error = (v(outp) + v(outn)) / 2 - 0.35 * v(vdd)
echo "vbn4_headroom_v = $&headroom"
echo "cm_error_v = $&cm_error"

* an offset in series with the replica gate makes the ota drive vbn4 up until it runs out of range
dc vinject 0 -0.6 -5m
let vota = v(vota)
let error = v(xreplica.orep) - v(xreplica.vcm)
wrdata reach.txt vota error

ac dec 20 1e3 10e9
let tv = -v(vota) / v(vg4r)

alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1e3 10e9
let ix = -i(vinject)
let ti = (1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop.txt t
.endc
.end
