v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 1 {name=p1 lab=en}
C {ipin.sym} -400 -570 0 1 {name=p2 lab=trim0}
C {ipin.sym} -400 -540 0 1 {name=p3 lab=trim1}
C {ipin.sym} -400 -510 0 1 {name=p4 lab=trim2}
C {iopin.sym} -400 -480 0 1 {name=p5 lab=ibp2}
C {iopin.sym} -400 -450 0 1 {name=p6 lab=ibn3}
C {iopin.sym} -400 -420 0 1 {name=p7 lab=ibn4}
C {iopin.sym} -400 -390 0 1 {name=p8 lab=ibota}
C {iopin.sym} -400 -360 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 -330 0 1 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MP1
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {core mirror, moderate inversion} 160 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -600 0 0 {name=MP2
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {core mirror diode} 420 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -600 0 0 {name=MN1
l=2u
w=60u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {weak inversion, long channel} 680 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -600 0 0 {name=MN2
l=2u
w=480u
ng=48
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {k = 8 times mn1} 940 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -600 0 0 {name=MP3
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {copy of core current} 1200 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -600 0 0 {name=MN3
l=2u
w=25.2u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {diode for sinking outputs} 1460 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -600 0 0 {name=MP4
l=1u
w=96u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ibn3 fixed leg, 80 %, from the threshold-referenced source} 1720 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -600 0 0 {name=MP5
l=0.13u
w=19.2u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {switch, drop under 30 mv} 1980 -555 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MP6
l=1u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ibn3 trim0 leg, 5 %} 160 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -400 0 0 {name=MP7
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {switch scaled to leg} 420 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -400 0 0 {name=MP8
l=1u
w=12u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ibn3 trim1 leg, 10 %} 680 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -400 0 0 {name=MP9
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {switch scaled to leg} 940 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -400 0 0 {name=MP10
l=1u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ibn3 trim2 leg, 20 %} 1200 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MP11
l=0.13u
w=4.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {switch scaled to leg} 1460 -355 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -200 0 0 {name=MN12
l=2u
w=60u
ng=15
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {ibp2, 60 ua} 1720 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -200 0 0 {name=MN14
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch, blocks leakage when off} 1980 -155 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN13
l=2u
w=20u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {ibota, 20 ua} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=MN15
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {switch, blocks leakage when off} 420 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MS1
l=12u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak pull-up, 1 to 2 ua} 680 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=MS2
l=2u
w=30u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {senses core, half of mn1} 940 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=MS3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {injector, self-limiting} 1200 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPE1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {off: pmos gates to vdd} 1460 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MNE1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off: core nmos gates to vss} 1720 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 0 0 0 {name=MNE2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off: sink gates to vss} 1980 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNE3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off: start-up held low} 160 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 200 0 0 {name=MNE4
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {cuts mn2 leakage, about 1 % of r1} 420 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 200 0 0 {name=MPI0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {enable inverter} 680 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 200 0 0 {name=MNI0
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {enable inverter} 940 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 200 0 0 {name=MPA0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {trim0 and en, nand} 1200 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 200 0 0 {name=MPB0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {trim0 and en, nand} 1460 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 200 0 0 {name=MNA0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {trim0 and en, nand} 1720 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 200 0 0 {name=MNB0
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {trim0 and en, nand} 1980 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 400 0 0 {name=MPA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {trim1 and en, nand} 680 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 400 0 0 {name=MPB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {trim1 and en, nand} 940 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 400 0 0 {name=MNA1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {trim1 and en, nand} 1200 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MNB1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {trim1 and en, nand} 1460 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {trim2 and en, nand} 160 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 600 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {trim2 and en, nand} 420 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 600 0 0 {name=MNA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {trim2 and en, nand} 680 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 600 0 0 {name=MNB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {trim2 and en, nand} 940 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=R1
w=1u
l=13.95u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {3.7 kohm, sets gm = ln k / r} 160 845 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -630 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 220 -570 2 0 {name=l3 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 220 -600 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -630 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 -600 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -570 2 0 {name=l7 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 480 -600 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -630 2 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 700 -600 0 0 {name=l10 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 740 -570 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -600 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 -630 2 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 960 -600 0 0 {name=l14 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1000 -570 2 0 {name=l15 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 1000 -600 2 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -630 2 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -600 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1260 -570 2 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1260 -600 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -630 2 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1520 -570 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -600 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -630 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1740 -600 0 0 {name=l26 sig_type=std_logic lab=vty}
C {lab_pin.sym} 1780 -570 2 0 {name=l27 sig_type=std_logic lab=pn3f}
C {lab_pin.sym} 1780 -600 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2040 -630 2 0 {name=l29 sig_type=std_logic lab=pn3f}
C {lab_pin.sym} 2000 -600 0 0 {name=l30 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2040 -570 2 0 {name=l31 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 2040 -600 2 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -430 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l34 sig_type=std_logic lab=vty}
C {lab_pin.sym} 220 -370 2 0 {name=l35 sig_type=std_logic lab=pn3t0}
C {lab_pin.sym} 220 -400 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -430 2 0 {name=l37 sig_type=std_logic lab=pn3t0}
C {lab_pin.sym} 440 -400 0 0 {name=l38 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 480 -370 2 0 {name=l39 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 480 -400 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -430 2 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -400 0 0 {name=l42 sig_type=std_logic lab=vty}
C {lab_pin.sym} 740 -370 2 0 {name=l43 sig_type=std_logic lab=pn3t1}
C {lab_pin.sym} 740 -400 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -430 2 0 {name=l45 sig_type=std_logic lab=pn3t1}
C {lab_pin.sym} 960 -400 0 0 {name=l46 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1000 -370 2 0 {name=l47 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 1000 -400 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -430 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -400 0 0 {name=l50 sig_type=std_logic lab=vty}
C {lab_pin.sym} 1260 -370 2 0 {name=l51 sig_type=std_logic lab=pn3t2}
C {lab_pin.sym} 1260 -400 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -430 2 0 {name=l53 sig_type=std_logic lab=pn3t2}
C {lab_pin.sym} 1480 -400 0 0 {name=l54 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 1520 -370 2 0 {name=l55 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 1520 -400 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -230 2 0 {name=l89 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 1740 -200 0 0 {name=l90 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1780 -170 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -200 2 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -230 2 0 {name=l93 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} 2000 -200 0 0 {name=l94 sig_type=std_logic lab=en}
C {lab_pin.sym} 2040 -170 2 0 {name=l95 sig_type=std_logic lab=nn2}
C {lab_pin.sym} 2040 -200 2 0 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -30 2 0 {name=l97 sig_type=std_logic lab=nota}
C {lab_pin.sym} 180 0 0 0 {name=l98 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 30 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -30 2 0 {name=l101 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 440 0 0 0 {name=l102 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 30 2 0 {name=l103 sig_type=std_logic lab=nota}
C {lab_pin.sym} 480 0 2 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 -30 2 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 30 2 0 {name=l107 sig_type=std_logic lab=nst}
C {lab_pin.sym} 740 0 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -30 2 0 {name=l109 sig_type=std_logic lab=nst}
C {lab_pin.sym} 960 0 0 0 {name=l110 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1000 30 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 0 2 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -30 2 0 {name=l113 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 0 0 0 {name=l114 sig_type=std_logic lab=nst}
C {lab_pin.sym} 1260 30 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 0 2 0 {name=l116 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -30 2 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 0 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 30 2 0 {name=l119 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 0 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -30 2 0 {name=l121 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1740 0 0 0 {name=l122 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 30 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 2 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 -30 2 0 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 0 0 0 {name=l126 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2040 30 2 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 0 2 0 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 170 2 0 {name=l129 sig_type=std_logic lab=nst}
C {lab_pin.sym} 180 200 0 0 {name=l130 sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 230 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 170 2 0 {name=l133 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 440 200 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 230 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 200 2 0 {name=l136 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 170 2 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 200 0 0 {name=l138 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 230 2 0 {name=l139 sig_type=std_logic lab=enb}
C {lab_pin.sym} 740 200 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 170 2 0 {name=l141 sig_type=std_logic lab=enb}
C {lab_pin.sym} 960 200 0 0 {name=l142 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 230 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 200 2 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 170 2 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 0 {name=l146 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1260 230 2 0 {name=l147 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 1260 200 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 170 2 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l150 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 230 2 0 {name=l151 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 1520 200 2 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 170 2 0 {name=l153 sig_type=std_logic lab=tp0}
C {lab_pin.sym} 1740 200 0 0 {name=l154 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1780 230 2 0 {name=l155 sig_type=std_logic lab=ns0}
C {lab_pin.sym} 1780 200 2 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 170 2 0 {name=l157 sig_type=std_logic lab=ns0}
C {lab_pin.sym} 2000 200 0 0 {name=l158 sig_type=std_logic lab=en}
C {lab_pin.sym} 2040 230 2 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2040 200 2 0 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 370 2 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 400 0 0 {name=l170 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 740 430 2 0 {name=l171 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 740 400 2 0 {name=l172 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 370 2 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 400 0 0 {name=l174 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 430 2 0 {name=l175 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1000 400 2 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 370 2 0 {name=l177 sig_type=std_logic lab=tp1}
C {lab_pin.sym} 1220 400 0 0 {name=l178 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1260 430 2 0 {name=l179 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1260 400 2 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 370 2 0 {name=l181 sig_type=std_logic lab=ns1}
C {lab_pin.sym} 1480 400 0 0 {name=l182 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 430 2 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 2 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 570 2 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l194 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 220 630 2 0 {name=l195 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 220 600 2 0 {name=l196 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 570 2 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 600 0 0 {name=l198 sig_type=std_logic lab=en}
C {lab_pin.sym} 480 630 2 0 {name=l199 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 480 600 2 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 570 2 0 {name=l201 sig_type=std_logic lab=tp2}
C {lab_pin.sym} 700 600 0 0 {name=l202 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 740 630 2 0 {name=l203 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 740 600 2 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 570 2 0 {name=l205 sig_type=std_logic lab=ns2}
C {lab_pin.sym} 960 600 0 0 {name=l206 sig_type=std_logic lab=en}
C {lab_pin.sym} 1000 630 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 600 2 0 {name=l208 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 770 2 0 {name=l217 sig_type=std_logic lab=rsrc}
C {lab_pin.sym} 200 830 2 0 {name=l218 sig_type=std_logic lab=rtail}
T {threshold-referenced source for the cancelling stage: I = V_GS(mna) / rvt less the ptat injection} 160 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNA
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {m3 type and length, sets V_GS} 160 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1070 2 0 {name=lt1 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 180 1100 0 0 {name=lt2 sig_type=std_logic lab=vtg}
C {lab_pin.sym} 220 1130 2 0 {name=lt3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1100 2 0 {name=lt4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1100 0 0 {name=MNB
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {second stage, drives the loop diode; its v_gs leaves mna 0.3 v at ss_cold} 420 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1070 2 0 {name=lt5 sig_type=std_logic lab=vty}
C {lab_pin.sym} 440 1100 0 0 {name=lt6 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 480 1130 2 0 {name=lt7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1100 2 0 {name=lt8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 1100 0 0 {name=RVT
w=0.5u
l=35u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
T {18 kohm, V_GS / rvt near 25 ua} 680 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 720 1070 0 0 {name=lt9 sig_type=std_logic lab=vtg}
C {lab_pin.sym} 720 1130 0 0 {name=lt10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1100 0 0 {name=MPY
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {loop diode, 2/3 of a leg unit} 940 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1130 2 0 {name=lt11 sig_type=std_logic lab=vty}
C {lab_pin.sym} 960 1100 0 0 {name=lt12 sig_type=std_logic lab=vty}
C {lab_pin.sym} 1000 1070 2 0 {name=lt13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1100 2 0 {name=lt14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1100 0 0 {name=MPX
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {feeds mna, same unit as mpy} 1200 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1130 2 0 {name=lt15 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 1220 1100 0 0 {name=lt16 sig_type=std_logic lab=vty}
C {lab_pin.sym} 1260 1070 2 0 {name=lt17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 2 0 {name=lt18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1100 0 0 {name=MPINJ
l=1u
w=2.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ptat share taken from rvt, sized for iip3 at ss_hot against nf at ff_hot} 1460 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1520 1130 2 0 {name=lt19 sig_type=std_logic lab=vtg}
C {lab_pin.sym} 1480 1100 0 0 {name=lt20 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 1070 2 0 {name=lt21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1100 2 0 {name=lt22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1100 0 0 {name=MPU
l=3u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {pull-up, lifts the loop from its zero state within 0.2 us of en} 1720 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1780 1130 2 0 {name=lt23 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 1740 1100 0 0 {name=lt24 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1780 1070 2 0 {name=lt25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 1100 2 0 {name=lt26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1400 0 0 {name=MPEY
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {off when disabled} 680 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1430 2 0 {name=lt35 sig_type=std_logic lab=vty}
C {lab_pin.sym} 700 1400 0 0 {name=lt36 sig_type=std_logic lab=en}
C {lab_pin.sym} 740 1370 2 0 {name=lt37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1400 2 0 {name=lt38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1400 0 0 {name=MNEX
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {off when disabled} 940 1445 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1370 2 0 {name=lt39 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 960 1400 0 0 {name=lt40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1000 1430 2 0 {name=lt41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 1400 2 0 {name=lt42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MPR
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {feeds rvt, same unit as mpy} 160 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1330 0 1 {name=le1 sig_type=std_logic lab=vtg}
C {lab_pin.sym} 180 1300 0 0 {name=le2 sig_type=std_logic lab=vty}
C {lab_pin.sym} 220 1270 0 1 {name=le3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1300 0 1 {name=le4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 460 1300 0 0 {name=CM
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
T {1.35 pf miller across mna, loop settles in 0.3 us} 420 1345 0 0 0.15 0.15 {}
C {lab_pin.sym} 460 1270 0 1 {name=le5 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 460 1330 0 1 {name=le6 sig_type=std_logic lab=vtg}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1600 0 0 {name=MNS1
l=2u
w=9.6u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {2.4x the loop current into the m4 share} 160 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 1570 0 1 {name=le7 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 180 1600 0 0 {name=le8 sig_type=std_logic lab=vtx}
C {lab_pin.sym} 220 1630 0 1 {name=le9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1600 0 1 {name=le10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1600 0 0 {name=MNS2
l=2u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {0.27x the reference current, raises the share at ff and hot} 420 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 1570 0 1 {name=le11 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 440 1600 0 0 {name=le12 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 480 1630 0 1 {name=le13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 1600 0 1 {name=le14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1600 0 0 {name=MPD4
l=1u
w=200u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {weak inversion, so ibn4 runs 0.13 v under vdd} 680 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 1630 0 1 {name=le15 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 700 1600 0 0 {name=le16 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 740 1570 0 1 {name=le17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1600 0 1 {name=le18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1600 0 0 {name=MP4N
l=1u
w=400u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {ibn4 into the m4 diode, 2x mpd4} 940 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 1630 0 1 {name=le19 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} 960 1600 0 0 {name=le20 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 1000 1570 0 1 {name=le21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 1600 0 1 {name=le22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1600 0 0 {name=MPE4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {off with en low} 1200 1645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 1630 0 1 {name=le23 sig_type=std_logic lab=pd4}
C {lab_pin.sym} 1220 1600 0 0 {name=le24 sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 1570 0 1 {name=le25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1600 0 1 {name=le26 sig_type=std_logic lab=vdd}
