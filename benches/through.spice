rigtune loop-through: gains, isolation, noise and condition with lten high, and the branch current with lten low

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

* each copy has a supply of its own, so that the power is read on one of them
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 0
vlten lten 0 {vdd}
.csparam vdd_level={vdd}

* loaded lna on ports 1 to 4, bare lna on ports 5 to 8, as in the sparam bench
vdd vdd 0 {vdd}
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
vport4 port4 0 dc 0 ac 0 portnum 4 z0 50
cblock1 port1 inp 10n
cblock2 port2 inn 10n
cblock3 outp port3 10n
cblock4 outn port4 10n
xdut inp inn outp outn ltp ltn en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload outp outn 0 mixer_load
xltload ltp ltn 0 through_load

vdd_u vdd_u 0 {vdd}
vport5 port5 0 dc 0 ac 0 portnum 5 z0 50
vport6 port6 0 dc 0 ac 0 portnum 6 z0 50
vport7 port7 0 dc 0 ac 0 portnum 7 z0 50
vport8 port8 0 dc 0 ac 0 portnum 8 z0 50
cblock5 port5 inp_u 10n
cblock6 port6 inn_u 10n
cblock7 outp_u port7 10n
cblock8 outn_u port8 10n
xbare inp_u inn_u outp_u outn_u ltp_u ltn_u en lg lten trim2 trim1 trim0 vdd_u 0 rigtune
xltload_u ltp_u ltn_u 0 through_load

* driven from the source for the gains, noise and power, with a current into the main outputs
* for the isolation
vdd_n vdd_n 0 {vdd}
vsource emf 0 dc 0 ac 0
xsource emf inp_n inn_n diff_source
xnoise inp_n inn_n outp_n outn_n ltp_n ltn_n en lg lten trim2 trim1 trim0 vdd_n 0 rigtune
xload_n outp_n outn_n 0 mixer_load
xltload_n ltp_n ltn_n 0 through_load
iiso outn_n outp_n dc 0 ac 0

* the cells, with the loop-through on a supply of its own: currents entered at y and then at x
* give both outputs' conditions, as in the null bench, and the ammeter reads the branch current
vdd_c vdd_c 0 {vdd}
vbranch vdd_c vdd_t 0
vnull emf_c 0 0
xsource_c emf_c inp_c inn_c diff_source
xmatch inp_c inn_c yp_c yn_c vbp2_c win_c winb_c vdd_c 0 lna_match
xcancel inp_c inn_c yp_c yn_c inp_c inn_c outp_c outn_c vbn3_c vbp5_c vbn4_c lg win_c winb_c vdd_c 0 lna_cancel
xthrough inp_c inn_c yp_c yn_c ltp_c ltn_c vbn3_c vbp5_c vbn4_c lten vdd_t 0 lna_through
xbias en trim0 trim1 trim2 ibp2_c ibn3_c vbn4_c ibota_c vdd_c 0 bias_ref
xreplica ibp2_c ibn3_c vbn4_c ibota_c en vbp2_c vbn3_c vbp5_c vbp5_c win_c winb_c vdd_c 0 replica_cm
xload_c outp_c outn_c 0 mixer_load
xltload_c ltp_c ltn_c 0 through_load
iyp 0 yp_c dc 0 ac 0
iyn 0 yn_c dc 0 ac 0
ixp 0 inp_c dc 0 ac 0
ixn 0 inn_c dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let supply_mw = -1e3 * v(vdd_n) * i(vdd_n)
let lt_cm = (v(ltp_n) + v(ltn_n)) / 2
let out_cm = (v(outp_n) + v(outn_n)) / 2
echo "supply_mw = $&supply_mw"
echo "lt_cm_v = $&lt_cm"
echo "out_cm_v = $&out_cm"
let outp_dc = v(outp)
let outn_dc = v(outn)
let outp_u_dc = v(outp_u)
let outn_u_dc = v(outn_u)
wrdata through_op.txt outp_dc outn_dc outp_u_dc outn_u_dc

sp dec 40 10e6 10e9
wrdata through_sp.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8

* gains from the pins, lten high
alter vsource acmag = 1
ac lin 82 50e6 860e6
let vin = v(inp_n) - v(inn_n)
let vout = v(outp_n) - v(outn_n)
let vlt = v(ltp_n) - v(ltn_n)
wrdata through_high.txt vin vout vlt

noise v(outp_n,outn_n) vsource lin 39 100e6 860e6
setplot previous
wrdata through_noise_main.txt inoise_spectrum
noise v(ltp_n,ltn_n) vsource lin 39 100e6 860e6
setplot previous
wrdata through_noise_lt.txt inoise_spectrum
alter vsource acmag = 0

* isolation: source at rest, a differential current into the main outputs
alter iiso acmag = 0.01
ac lin 82 50e6 860e6
let vout = v(outp_n) - v(outn_n)
let vlt = v(ltp_n) - v(ltn_n)
wrdata through_iso.txt vout vlt
alter iiso acmag = 0

* conditions at 100 MHz
alter iyp acmag = 0.5
alter iyn acmag = -0.5
ac lin 1 100e6 100e6
let x_y = v(inp_c) - v(inn_c)
let y_y = v(yp_c) - v(yn_c)
let o_y = (v(outp_c) - v(outn_c)) / x_y
let t_y = (v(ltp_c) - v(ltn_c)) / x_y
set at_y = $curplot
alter iyp acmag = 0
alter iyn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = -0.5
ac lin 1 100e6 100e6
let x_x = v(inp_c) - v(inn_c)
let y_x = (v(yp_c) - v(yn_c)) / x_x
let o_x = (v(outp_c) - v(outn_c)) / x_x
let t_x = (v(ltp_c) - v(ltn_c)) / x_x
let rf_ratio = mag({$at_y}.y_y / {$at_y}.x_y)
let gy = ({$at_y}.o_y - o_x) / ({$at_y}.y_y / {$at_y}.x_y - y_x)
let gx = o_x - gy * y_x
let main_condition_error = mag(-gx / gy) / rf_ratio - 1
let gy = ({$at_y}.t_y - t_x) / ({$at_y}.y_y / {$at_y}.x_y - y_x)
let gx = t_x - gy * y_x
let lt_cancel_ratio = mag(-gx / gy)
let lt_condition_error = lt_cancel_ratio / rf_ratio - 1
echo "main_condition_error = $&main_condition_error"
echo "lt_cancel_ratio = $&lt_cancel_ratio"
echo "lt_condition_error = $&lt_condition_error"
alter ixp acmag = 0
alter ixn acmag = 0

* lten low: the main path's gain again, and the branch current
alter vlten dc = 0
alter vsource acmag = 1
ac lin 82 50e6 860e6
let vin = v(inp_n) - v(inn_n)
let vout = v(outp_n) - v(outn_n)
wrdata through_low.txt vin vout
op
let branch_na = 1e9 * abs(i(vbranch))
echo "branch_na = $&branch_na"
.endc
.end
