rigtune noise-cancelling null, drain current of the matching stage against the signal

.include benches/mixer_load.spice
.include benches/source.spice

.include benches/supply.spice

vsource emf 0 0
xsource emf inp inn diff_source
xmatch inp inn yp yn vbp2 vdd 0 lna_match
xcancel inp inn yp yn inp inn outp outn vbn3 vbp5 vbn4 vdd 0 lna_cancel
xbias en trim0 trim1 trim2 ibp2 ibn3 ibp5 ibota vdd 0 bias_ref
xreplica ibp2 ibn3 ibp5 ibota en vbp2 vbn3 vbp5 vbn4 vbn4 vdd 0 replica_cm
xload outp outn 0 mixer_load

* a differential drain current of m1 enters y and flows back to x through r_f;
* the same current entered at x stands for the signal
iyp 0 yp dc 0 ac 0.5
iyn 0 yn dc 0 ac -0.5
ixp 0 inp dc 0 ac 0
ixn 0 inn dc 0 ac 0

.control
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

* the output is gx v_x + gy v_y in both runs, so the two runs give the effective
* (k3 gm3 + k5 gm5) / (k4 gm4) as -gx / gy, with the coupling losses and gmb included
let gy = (ac1.o_y - o_x) / (ac1.y_y / ac1.x_y - y_x)
let gx = o_x - gy * y_x
let condition = mag(-gx / gy)
let rf_ratio = mag(ac1.y_y / ac1.x_y)
let at_mhz = real(frequency[5]) / 1e6
let condition_at = condition[5]
let rf_ratio_at = rf_ratio[5]
echo "condition_mhz = $&at_mhz"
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
