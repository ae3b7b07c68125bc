* a small extracted netlist with known capacitance on each pair
.subckt lna_cancel inp inn yp yn drvp drvn outp outn vbn3 vbp5 vbn4 vdd vss
X0 outp g3p vss vss sg13_lv_nmos w=10u l=0.13u
X1 g3p inp cap_cmim l=45u w=45u
Cw0 outp vss 100f
Cw1 outp outn 8e-15
Cw2 outn vss 1.2e-13
Cw3 g3p vss 3e-14
Cw4 g3n vss 27f
Cw5 g3p outp 2f
Cw6 g3n outn 2.5e-15
Cw7 inp vss 4e-14
Cw8 vss vss 1p
.ends lna_cancel
