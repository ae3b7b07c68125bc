rigtune S-parameters, with and without the mixer load

.include spice/rigtune.spice
.include benches/mixer_load.spice

.include benches/supply.spice

* loaded lna on ports 1 to 4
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

* bare lna on ports 5 to 8
vport5 port5 0 dc 0 ac 0 portnum 5 z0 50
vport6 port6 0 dc 0 ac 0 portnum 6 z0 50
vport7 port7 0 dc 0 ac 0 portnum 7 z0 50
vport8 port8 0 dc 0 ac 0 portnum 8 z0 50
cblock5 port5 inp_u 10n
cblock6 port6 inn_u 10n
cblock7 outp_u port7 10n
cblock8 outn_u port8 10n
xbare inp_u inn_u outp_u outn_u ltp_u ltn_u en lg lten trim2 trim1 trim0 vdd 0 rigtune

.control
op
let outp_dc = v(outp)
let outn_dc = v(outn)
let outp_u_dc = v(outp_u)
let outn_u_dc = v(outn_u)
set wr_singlescale
set wr_vecnames
wrdata op.txt outp_dc outn_dc outp_u_dc outn_u_dc

sp dec 40 10e6 10e9
wrdata sp.txt s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4 s_5_5 s_5_6 s_5_7 s_5_8 s_6_5 s_6_6 s_6_7 s_6_8 s_7_5 s_7_6 s_7_7 s_7_8 s_8_5 s_8_6 s_8_7 s_8_8
.endc
.end
