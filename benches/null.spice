rigtune noise-cancelling null, drain current of the matching stage against the signal

.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

vsource emf 0 0
xsource emf inp inn diff_source
xmatch inp inn yp yn vbp2 win winb vdd 0 lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vbn4 lg win winb vdd 0 lna_cancel
xthrough inp inn yp yn ltp ltn vbn3 vbp5 vbn4 lten vdd 0 lna_through
xbias en trim0 trim1 trim2 ibp2 ibn3 vbn4 ibota vdd 0 bias_ref
xreplica ibp2 ibn3 vbn4 ibota en vbp2 vbn3 vbp5 vbp5 win winb vdd 0 replica_cm
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

* a differential drain current of m1 enters y and flows back to x through r_f;
* the same current entered at x stands for the signal
iyp 0 yp dc 0 ac 0.5
iyn 0 yn dc 0 ac -0.5
ixp 0 inp dc 0 ac 0
ixn 0 inn dc 0 ac 0

* copies of the replica stack and the m4 diode at their originals' terminal voltages, for their currents
* and transconductances, because a drawn replica_cm renumbers its devices
erep rep 0 xreplica.orep 0 1
eg3 g3 0 vbn3 0 1
eg5 g5 0 vbp5 0 1
eg4 g4 0 xreplica.g4r 0 1
ed4 d4 0 vbn4 0 1
etd td 0 vdd 0 1
xm3r rep g3 0 0 sg13_lv_nmos w=30u l=0.13u ng=3 m=1
xm5r rep g5 td td sg13_lv_pmos w=30u l=0.13u ng=3 m=1
xm4r td g4 rep 0 sg13_lv_nmos w=8.6u l=1u ng=1 m=1
xm4d d4 d4 rep 0 sg13_lv_nmos w=8.6u l=1u ng=1 m=1

.control
* currents and transconductances from the 1:10 replica, which runs at the core's own gate
* voltages and output level; the extracted core renumbers its devices
op
let i3_ma = 10e3 * @n.xm3r.nsg13_lv_nmos[ids]
let i5_ma = 10e3 * @n.xm5r.nsg13_lv_pmos[ids]
let i4_ma = 10e3 * (@n.xm4r.nsg13_lv_nmos[ids] + @n.xm4d.nsg13_lv_nmos[ids])
let share = i4_ma / i3_ma
let gm3_ms = 10e3 * @n.xm3r.nsg13_lv_nmos[gm]
let gm5_ms = 10e3 * @n.xm5r.nsg13_lv_pmos[gm]
let gm4_ms = 10e3 * (@n.xm4r.nsg13_lv_nmos[gm] + @n.xm4d.nsg13_lv_nmos[gm])
let gmb4_ms = 10e3 * (@n.xm4r.nsg13_lv_nmos[gmb] + @n.xm4d.nsg13_lv_nmos[gmb])
echo "i3_ma = $&i3_ma"
echo "i5_ma = $&i5_ma"
echo "i4_ma = $&i4_ma"
echo "i4_share = $&share"
echo "gm3_ms = $&gm3_ms"
echo "gm5_ms = $&gm5_ms"
echo "gm4_ms = $&gm4_ms"
echo "gmb4_ms = $&gmb4_ms"

ac lin 87 50e6 910e6
let out_y = v(outp) - v(outn)
let y_y = v(yp) - v(yn)
let x_y = v(inp) - v(inn)
let o_y = out_y / x_y

alter iyp acmag = 0
alter iyn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = -0.5
ac lin 87 50e6 910e6
let out_x = v(outp) - v(outn)
let x_x = v(inp) - v(inn)
let o_x = out_x / x_x
let y_x = (v(yp) - v(yn)) / x_x
let k3 = mag((v(xcancel.g3p) - v(xcancel.g3n)) / x_x)
let k5 = mag((v(xcancel.g5p) - v(xcancel.g5n)) / x_x)
let k4 = mag((v(xcancel.g4p) - v(xcancel.g4n)) / (v(yp) - v(yn)))

* the output is gx v_x + gy v_y in both runs, so the two runs give the effective
* (k3 gm3 + k5 gm5) / (k4 gm4) as -gx / gy, with the coupling losses and gmb included
let gy = (ac1.o_y - o_x) / (ac1.y_y / ac1.x_y - y_x)
let gx = o_x - gy * y_x
let condition = mag(-gx / gy)
let rf_ratio = mag(ac1.y_y / ac1.x_y)
let at_mhz = real(frequency[5]) / 1e6
let condition_at = condition[5]
let rf_ratio_at = rf_ratio[5]
let k3_at = k3[5]
let k5_at = k5[5]
let k4_at = k4[5]
echo "condition_mhz = $&at_mhz"
echo "k3 = $&k3_at"
echo "k5 = $&k5_at"
echo "k4 = $&k4_at"
echo "cancel_ratio = $&condition_at"
let condition_error = condition_at / rf_ratio_at - 1
echo "rf_rs_ratio = $&rf_ratio_at"
echo "condition_error = $&condition_error"

let null = ac1.out_y / out_x
let ratio = ac1.y_y / ac1.x_y
set wr_singlescale
set wr_vecnames
wrdata null.txt null ratio
.endc
.end
