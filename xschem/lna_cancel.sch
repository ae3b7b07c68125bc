v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cancelling stage, positive half} 0 -140 0 0 0.4 0.4 {}
T {cancelling stage, negative half} 0 360 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=yp}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=yn}
C {iopin.sym} -300 20 0 0 {name=p5 lab=drvp}
C {iopin.sym} -300 50 0 0 {name=p6 lab=drvn}
C {iopin.sym} -300 80 0 0 {name=p7 lab=outp}
C {iopin.sym} -300 110 0 0 {name=p8 lab=outn}
C {iopin.sym} -300 140 0 0 {name=p9 lab=vbn3}
C {iopin.sym} -300 170 0 0 {name=p10 lab=vbp5}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vbn4}
C {iopin.sym} -300 230 0 0 {name=p12 lab=win}
C {iopin.sym} -300 260 0 0 {name=p13 lab=winb}
C {iopin.sym} -300 290 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p15 lab=vss}
C {iopin.sym} -300 350 0 0 {name=p16 lab=lg}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3P l=0.13u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm3 57 mS at 5 mA, vov 134 mV for the third-order sweet spot} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=outp}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=g3p}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3P model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {6.1 pF, 4.9x the m3 gate with miller} 260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=g3p}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=inp}
C {sg13g2_pr/rhigh.sym} 460 0 0 0 {name=R3P w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {31k, corner 0.64 MHz at the m3 gate} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -30 0 1 {name=l7 lab=g3p}
C {lab_pin.sym} 460 30 0 1 {name=l8 lab=vbn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=M5P l=0.13u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm5 33 mS at 3.4 mA} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=g5p}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C5P model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {6.1 pF, 5.7x the m5 gate with miller} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -30 0 1 {name=l13 lab=g5p}
C {lab_pin.sym} 880 30 0 1 {name=l14 lab=drvp}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R5P w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {31k, corner 0.66 MHz at the m5 gate} 1000 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 lab=g5p}
C {lab_pin.sym} 1040 30 0 1 {name=l16 lab=vbp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4P l=1u w=172u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm4 14 mS at 1.8 mA for (gm3 + gm5)/gm4 = 7, narrow for its own linearity, as wide as the ota's reach allows at ss_hot} 1200 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=g4p}
C {lab_pin.sym} 1280 30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=C4P model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {6.1 pF, 5.4x the m4 cgs} 1420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=g4p}
C {lab_pin.sym} 1460 30 0 1 {name=l22 lab=yp}
C {sg13g2_pr/rhigh.sym} 1620 0 0 0 {name=R4P w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {31k, corner 0.73 MHz at the m4 gate} 1580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=g4p}
C {lab_pin.sym} 1620 30 0 1 {name=l24 lab=vbn4}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M3N l=0.13u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm3 57 mS at 5 mA, vov 134 mV for the third-order sweet spot} 40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 470 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 80 500 0 0 {name=l34 lab=g3n}
C {lab_pin.sym} 120 530 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C3N model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {6.1 pF, 4.9x the m3 gate with miller} 260 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 1 {name=l37 lab=g3n}
C {lab_pin.sym} 300 530 0 1 {name=l38 lab=inn}
C {sg13g2_pr/rhigh.sym} 460 500 0 0 {name=R3N w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {31k, corner 0.64 MHz at the m3 gate} 420 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 470 0 1 {name=l39 lab=g3n}
C {lab_pin.sym} 460 530 0 1 {name=l40 lab=vbn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 500 0 0 {name=M5N l=0.13u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm5 33 mS at 3.4 mA} 620 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 660 500 0 0 {name=l42 lab=g5n}
C {lab_pin.sym} 700 530 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 700 500 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 880 500 0 0 {name=C5N model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {6.1 pF, 5.7x the m5 gate with miller} 840 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 470 0 1 {name=l45 lab=g5n}
C {lab_pin.sym} 880 530 0 1 {name=l46 lab=drvn}
C {sg13g2_pr/rhigh.sym} 1040 500 0 0 {name=R5N w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {31k, corner 0.66 MHz at the m5 gate} 1000 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 470 0 1 {name=l47 lab=g5n}
C {lab_pin.sym} 1040 530 0 1 {name=l48 lab=vbp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=M4N l=1u w=172u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm4 14 mS at 1.8 mA for (gm3 + gm5)/gm4 = 7, narrow for its own linearity, as wide as the ota's reach allows at ss_hot} 1200 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1240 500 0 0 {name=l50 lab=g4n}
C {lab_pin.sym} 1280 530 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1280 500 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 500 0 0 {name=C4N model=cap_cmim w=45u l=45u m=2 spiceprefix=X}
T {6.1 pF, 5.4x the m4 cgs} 1420 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 470 0 1 {name=l53 lab=g4n}
C {lab_pin.sym} 1460 530 0 1 {name=l54 lab=yn}
C {sg13g2_pr/rhigh.sym} 1620 500 0 0 {name=R4N w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {31k, corner 0.73 MHz at the m4 gate} 1580 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 470 0 1 {name=l55 lab=g4n}
C {lab_pin.sym} 1620 530 0 1 {name=l56 lab=vbn4}
T {cross-coupled neutralisation} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CNP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, near cgd3 + cgd5, k at least 1.5 from 13 to 15u sides} 60 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 970 0 1 {name=l121 lab=outn}
C {lab_pin.sym} 100 1030 0 1 {name=l122 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=CNN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, near cgd3 + cgd5, k at least 1.5 from 13 to 15u sides} 360 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 970 0 1 {name=l123 lab=outp}
C {lab_pin.sym} 400 1030 0 1 {name=l124 lab=inn}
T {readiness switches} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=MW3PN l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window switch, small to keep s11 within 0.05 db} 40 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1470 0 1 {name=l201 lab=g3p}
C {lab_pin.sym} 80 1500 0 0 {name=l202 lab=win}
C {lab_pin.sym} 120 1530 0 1 {name=l203 lab=vbn3}
C {lab_pin.sym} 120 1500 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MW3PP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos side, gate node on the middle drain} 340 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=l205 lab=vbn3}
C {lab_pin.sym} 380 1500 0 0 {name=l206 lab=winb}
C {lab_pin.sym} 420 1530 0 1 {name=l207 lab=g3p}
C {lab_pin.sym} 420 1500 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MW3NN l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window switch, small to keep s11 within 0.05 db} 640 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1470 0 1 {name=l211 lab=g3n}
C {lab_pin.sym} 680 1500 0 0 {name=l212 lab=win}
C {lab_pin.sym} 720 1530 0 1 {name=l213 lab=vbn3}
C {lab_pin.sym} 720 1500 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MW3NP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos side, gate node on the middle drain} 940 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1470 0 1 {name=l215 lab=vbn3}
C {lab_pin.sym} 980 1500 0 0 {name=l216 lab=winb}
C {lab_pin.sym} 1020 1530 0 1 {name=l217 lab=g3n}
C {lab_pin.sym} 1020 1500 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1700 0 0 {name=MW5PN l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window switch, small to keep s11 within 0.05 db} 40 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1670 0 1 {name=l221 lab=g5p}
C {lab_pin.sym} 80 1700 0 0 {name=l222 lab=win}
C {lab_pin.sym} 120 1730 0 1 {name=l223 lab=vbp5}
C {lab_pin.sym} 120 1700 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1700 0 0 {name=MW5PP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos side, gate node on the middle drain} 340 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1670 0 1 {name=l225 lab=vbp5}
C {lab_pin.sym} 380 1700 0 0 {name=l226 lab=winb}
C {lab_pin.sym} 420 1730 0 1 {name=l227 lab=g5p}
C {lab_pin.sym} 420 1700 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1700 0 0 {name=MW5NN l=0.13u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window switch, small to keep s11 within 0.05 db} 640 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1670 0 1 {name=l231 lab=g5n}
C {lab_pin.sym} 680 1700 0 0 {name=l232 lab=win}
C {lab_pin.sym} 720 1730 0 1 {name=l233 lab=vbp5}
C {lab_pin.sym} 720 1700 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1700 0 0 {name=MW5NP l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos side, gate node on the middle drain} 940 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1670 0 1 {name=l235 lab=vbp5}
C {lab_pin.sym} 980 1700 0 0 {name=l236 lab=winb}
C {lab_pin.sym} 1020 1730 0 1 {name=l237 lab=g5n}
C {lab_pin.sym} 1020 1700 0 1 {name=l238 lab=vdd}
T {gain step} 0 1860 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 2000 0 0 {name=RSP
w=20u
l=0.8u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
T {ballast, keeps the shunt linear at the switch} 60 2045 0 0 0.15 0.15 {}
C {lab_pin.sym} 100 1970 0 1 {name=le1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 2030 0 1 {name=le2 sig_type=std_logic lab=shp}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MSW
l=0.5u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {gate at vbn4, so it sees v_gs4; at 0.5 um its triode conductance tracks the node over the corners and its im3 is least} 360 2045 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1970 0 1 {name=le3 sig_type=std_logic lab=shp}
C {lab_pin.sym} 380 2000 0 0 {name=le4 sig_type=std_logic lab=lgd}
C {lab_pin.sym} 420 2030 0 1 {name=le5 sig_type=std_logic lab=shn}
C {lab_pin.sym} 420 2000 0 1 {name=le6 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 700 2000 0 0 {name=RSN
w=20u
l=0.8u
model=rppd
body=vss
b=0
m=1
spiceprefix=X
}
T {ballast, keeps the shunt linear at the switch} 660 2045 0 0 0.15 0.15 {}
C {lab_pin.sym} 700 1970 0 1 {name=le7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 700 2030 0 1 {name=le8 sig_type=std_logic lab=shn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2200 0 0 {name=MIP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2230 0 1 {name=le9 sig_type=std_logic lab=lgb}
C {lab_pin.sym} 80 2200 0 0 {name=le10 sig_type=std_logic lab=lg}
C {lab_pin.sym} 120 2170 0 1 {name=le11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 2200 0 1 {name=le12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2200 0 0 {name=MIN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 2170 0 1 {name=le13 sig_type=std_logic lab=lgb}
C {lab_pin.sym} 380 2200 0 0 {name=le14 sig_type=std_logic lab=lg}
C {lab_pin.sym} 420 2230 0 1 {name=le15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=le16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 2200 0 0 {name=MDP
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {high level is vbn4, so the switch sees m4 gate-source voltage} 660 2245 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 2230 0 1 {name=le17 sig_type=std_logic lab=lgd}
C {lab_pin.sym} 680 2200 0 0 {name=le18 sig_type=std_logic lab=lgb}
C {lab_pin.sym} 720 2170 0 1 {name=le19 sig_type=std_logic lab=vbn4}
C {lab_pin.sym} 720 2200 0 1 {name=le20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2200 0 0 {name=MDN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 2170 0 1 {name=le21 sig_type=std_logic lab=lgd}
C {lab_pin.sym} 980 2200 0 0 {name=le22 sig_type=std_logic lab=lgb}
C {lab_pin.sym} 1020 2230 0 1 {name=le23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2200 0 1 {name=le24 sig_type=std_logic lab=vss}
