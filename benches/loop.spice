rigtune replica common-mode loop, broken at vbp5

.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

vsource emf 0 0
xsource emf inp inn diff_source
xmatch inp inn yp yn vbp2 win winb vdd 0 lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vbn4 lg win winb vdd 0 lna_cancel
xthrough inp inn yp yn ltp ltn vbn3 vbp5 vbn4 lten vdd 0 lna_through
xbias en trim0 trim1 trim2 ibp2 ibn3 vbn4 ibota vdd 0 bias_ref
xreplica ibp2 ibn3 vbn4 ibota en vbp2 vbn3 vota vbp5 win winb vdd 0 replica_cm
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

* broken at the ota output with every m5 gate on the driven side. the main outputs couple back
* into the replica through vbn3 and vbp5, and a break at the replica gate alone leaves that path
* closed, which turns the phase by a whole cycle below 1 MHz.
* voltage and current injection combined as Middlebrook's double injection, because the gates'
* capacitance is not small against the ota output at high frequency
vinject vbp5 vota dc 0 ac 1
iinject 0 vota dc 0 ac 0

* copies of the threshold-referenced loop's devices in bias_ref at their originals' terminal voltages,
* for v_dsat, because a drawn bias_ref renumbers its devices
etx tx 0 xbias.vtx 0 1
ety ty 0 xbias.vty 0 1
etg tg 0 xbias.vtg 0 1
etd td 0 vdd 0 1
xmna tx tg 0 0 sg13_lv_nmos w=20u l=0.13u ng=2 m=1
xmnb ty tx 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1
xmpx tx ty td td sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpy ty ty td td sg13_lv_pmos w=8u l=1u ng=2 m=1
xmpr tg ty td td sg13_lv_pmos w=8u l=1u ng=2 m=1

.control
set wr_singlescale
set wr_vecnames

op
let headroom = v(vdd) - v(vbn4)
let cm_error = (v(outp) + v(outn)) / 2 - 0.35 * v(vdd)
let vbp5_op = v(vbp5)
echo "vbn4_headroom_v = $&headroom"
echo "vbp5_v = $&vbp5_op"
echo "cm_error_v = $&cm_error"
wrdata op.txt vbp5_op cm_error

* the threshold-referenced loop in bias_ref, v_ds - v_dsat of each device
let tl_mna = v(xbias.vtx) - @n.xmna.nsg13_lv_nmos[vdss]
let tl_mnb = v(xbias.vty) - @n.xmnb.nsg13_lv_nmos[vdss]
let tl_mpx = v(vdd) - v(xbias.vtx) - @n.xmpx.nsg13_lv_pmos[vdss]
let tl_mpy = v(vdd) - v(xbias.vty) - @n.xmpy.nsg13_lv_pmos[vdss]
let tl_mpr = v(vdd) - v(xbias.vtg) - @n.xmpr.nsg13_lv_pmos[vdss]
let tl_min = tl_mna
let tl_min = (tl_min + tl_mnb - abs(tl_min - tl_mnb)) / 2
let tl_min = (tl_min + tl_mpx - abs(tl_min - tl_mpx)) / 2
let tl_min = (tl_min + tl_mpy - abs(tl_min - tl_mpy)) / 2
let tl_min = (tl_min + tl_mpr - abs(tl_min - tl_mpr)) / 2
echo "tl_mna_v = $&tl_mna"
echo "tl_mnb_v = $&tl_mnb"
echo "tl_mpx_v = $&tl_mpx"
echo "tl_mpy_v = $&tl_mpy"
echo "tl_mpr_v = $&tl_mpr"
echo "tl_margin_v = $&tl_min"

* an offset between the ota output and the gates drives the ota output to either end of its range
dc vinject -0.9 0.9 5m
let vota = v(vota)
let error = v(xreplica.orep) - v(xreplica.vcm)
wrdata reach.txt vota error

ac dec 20 10 10e9
let tv = -v(vota) / v(vbp5)

alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 10 10e9
let ix = -i(vinject)
let ti = (1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata loop.txt t
.endc
.end
