rigtune gain step: S-parameters in both states of lg, noise and the cancellation condition with lg high

.include spice/rigtune.spice
.include benches/mixer_load.spice
.include benches/source.spice

* enable on, trim at mid code; lg starts low and is raised between the runs
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vlg lg 0 0
vlten lten 0 0
.csparam vdd_level={vdd}

* loaded lna on ports 1 to 4, bare lna on ports 5 to 8, as in the sparam bench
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

vport5 port5 0 dc 0 ac 0 portnum 5 z0 50
vport6 port6 0 dc 0 ac 0 portnum 6 z0 50
vport7 port7 0 dc 0 ac 0 portnum 7 z0 50
vport8 port8 0 dc 0 ac 0 portnum 8 z0 50
cblock5 port5 inp_u 10n
cblock6 port6 inn_u 10n
cblock7 outp_u port7 10n
cblock8 outn_u port8 10n
xbare inp_u inn_u outp_u outn_u ltp_u ltn_u en lg lten trim2 trim1 trim0 vdd 0 rigtune

* noise from the 100 ohm source
vsource emf 0 dc 0 ac 0
xsource emf inp_n inn_n diff_source
xnoise inp_n inn_n outp_n outn_n ltp_n ltn_n en lg lten trim2 trim1 trim0 vdd 0 rigtune
xload_n outp_n outn_n 0 mixer_load
xltload_n ltp_n ltn_n 0 through_load

* the null bench's condition, from currents entered at y and then at x
vnull emf_c 0 0
xsource_c emf_c inp_c inn_c diff_source
xmatch inp_c inn_c yp_c yn_c vbp2_c win_c winb_c vdd 0 lna_match
xcancel inp_c inn_c yp_c yn_c inp_c inn_c outp_c outn_c vbn3_c vbp5_c vbn4_c lg win_c winb_c vdd 0 lna_cancel
xthrough_c inp_c inn_c yp_c yn_c ltp_c ltn_c vbn3_c vbp5_c vbn4_c lten vdd 0 lna_through
xbias en trim0 trim1 trim2 ibp2_c ibn3_c vbn4_c ibota_c vdd 0 bias_ref
xreplica ibp2_c ibn3_c vbn4_c ibota_c en vbp2_c vbn3_c vbp5_c vbp5_c win_c winb_c vdd 0 replica_cm
xload_c outp_c outn_c 0 mixer_load
xltload_c ltp_c ltn_c 0 through_load
iyp 0 yp_c dc 0 ac 0
iyn 0 yn_c dc 0 ac 0
ixp 0 inp_c dc 0 ac 0
ixn 0 inn_c dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* lg low: the band only
sp lin 82 50e6 860e6
wrdata step_low.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4

* lg high
alter vlg dc = $&vdd_level
op
let outp_dc = v(outp)
let outn_dc = v(outn)
let outp_u_dc = v(outp_u)
let outn_u_dc = v(outn_u)
wrdata step_op.txt outp_dc outn_dc outp_u_dc outn_u_dc
sp dec 40 10e6 10e9
wrdata step_high.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8

alter vsource acmag = 1
noise v(outp_n,outn_n) vsource lin 39 100e6 860e6
* the sweep leaves its totals current and its spectra in the plot before
setplot previous
wrdata step_noise.txt inoise_spectrum
alter vsource acmag = 0

* condition at 100 MHz with lg high, as in the null bench
alter iyp acmag = 0.5
alter iyn acmag = -0.5
ac lin 1 100e6 100e6
let out_y = v(outp_c) - v(outn_c)
let y_y = v(yp_c) - v(yn_c)
let x_y = v(inp_c) - v(inn_c)
let o_y = out_y / x_y
set at_y = $curplot
alter iyp acmag = 0
alter iyn acmag = 0
alter ixp acmag = 0.5
alter ixn acmag = -0.5
ac lin 1 100e6 100e6
let x_x = v(inp_c) - v(inn_c)
let o_x = (v(outp_c) - v(outn_c)) / x_x
let y_x = (v(yp_c) - v(yn_c)) / x_x
let gy = ({$at_y}.o_y - o_x) / ({$at_y}.y_y / {$at_y}.x_y - y_x)
let gx = o_x - gy * y_x
let condition = mag(-gx / gy)
let rf_ratio = mag({$at_y}.y_y / {$at_y}.x_y)
let condition_error_high = condition / rf_ratio - 1
echo "condition_error_high = $&condition_error_high"
.endc
.end
