rigtune replica common-mode loop, broken at vbn4

.include benches/mixer_load.spice
.include benches/source.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0

vsource emf 0 0
xsource emf inp inn diff_source
xmatch inp inn yp yn vbp2 vdd 0 lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vota vdd 0 lna_cancel
xbias en trim0 trim1 trim2 ibp2 ibn3 ibp5 ibota vdd 0 bias_ref
xreplica ibp2 ibn3 ibp5 ibota en vbp2 vbn3 vbp5 vota vg4r vdd 0 replica_cm
xload outp outn 0 mixer_load

* series injection: the ota output drives the main follower gates, the replica gate is the high side
vinject vg4r vota dc 0 ac 1

.control
op
let headroom = v(vdd) - v(vota)
let cm_error = (v(outp) + v(outn)) / 2 - 0.35 * v(vdd)
echo "vbn4_headroom_v = $&headroom"
echo "cm_error_v = $&cm_error"

ac dec 20 1e3 10e9
let t = -v(vg4r) / v(vota)
set wr_singlescale
set wr_vecnames
wrdata loop.txt t
.endc
.end
