v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=ibp2}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=ibn3}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=ibn4}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=ibota}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=en}
C {opin.sym} -400 -450 0 0 {name=p6 lab=vbp2}
C {opin.sym} -400 -420 0 0 {name=p7 lab=vbn3}
C {opin.sym} -400 -390 0 0 {name=p8 lab=win}
C {opin.sym} -400 -360 0 0 {name=p9 lab=vota}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=vg5r}
C {opin.sym} -400 -240 0 0 {name=p13 lab=winb}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2D
w=8u
l=0.2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {m2 diode, 1:20 of 160u/0.2u} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3D
w=13.8u
l=0.13u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {m3 diode, 1:21.7 of 300u/0.13u, narrow because it sits at higher vds than m3} 340 60 0 0 0.2 0.2 {}
T {m5 diode, 1:17.4 of 300u/0.13u, width set by run so that m4 keeps 1.8 ma of m3's 5 ma} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MBIAS
w=20u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 1 {name=l13 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {ota bias diode, 20 ua, long for matching} 1140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 0 0 0 {name=R2
w=0.5e-6
l=5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} 1600 30 0 0 {name=l18 sig_type=std_logic lab=vbp2}
T {18k, so that the gates behind it settle in 0.25 us} 1540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C2
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -30 0 0 {name=l19 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 2000 30 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {about 2 pf to vdd} 1940 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=R3
w=0.5e-6
l=5e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 -30 0 0 {name=l21 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 2400 30 0 0 {name=l22 sig_type=std_logic lab=vbn3}
T {18k, so that the gates behind it settle in 0.25 us} 2340 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 0 0 0 {name=C3
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 -30 0 0 {name=l23 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 2800 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {about 2 pf to vss} 2740 60 0 0 0.2 0.2 {}
T {18k, so that the gates behind it settle in 0.25 us} -60 310 0 0 0.2 0.2 {}
T {about 2 pf to vdd} 340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=M3R
w=30u
l=0.13u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 220 0 1 {name=l29 sig_type=std_logic lab=orep}
C {lab_pin.sym} 780 250 0 0 {name=l30 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 820 280 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 250 0 1 {name=l32 sig_type=std_logic lab=vss}
T {m3 replica, 1:10 of 300u/0.13u, 500 ua} 740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M5R
w=30u
l=0.13u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 280 0 1 {name=l33 sig_type=std_logic lab=orep}
C {lab_pin.sym} 1180 250 0 0 {name=l34 sig_type=std_logic lab=vg5r}
C {lab_pin.sym} 1220 220 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 250 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {m5 replica, 1:10 of 300u/0.13u, 320 ua} 1140 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=M4R
w=8.6u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 220 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 250 0 0 {name=l38 sig_type=std_logic lab=g4r}
C {lab_pin.sym} 1620 280 0 1 {name=l39 sig_type=std_logic lab=orep}
C {lab_pin.sym} 1620 250 0 1 {name=l40 sig_type=std_logic lab=vss}
T {m4 replica, 1:10 of 172u/1u, 8.6u fingers as in m4} 1540 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RD1
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 220 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 280 0 0 {name=l42 sig_type=std_logic lab=div1}
T {unit of 7:13 divider, 0.35 vdd} 1940 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=RD2
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 220 0 0 {name=l43 sig_type=std_logic lab=div1}
C {lab_pin.sym} 2400 280 0 0 {name=l44 sig_type=std_logic lab=div2}
T {divider unit} 2340 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 250 0 0 {name=RD3
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 220 0 0 {name=l45 sig_type=std_logic lab=div2}
C {lab_pin.sym} 2800 280 0 0 {name=l46 sig_type=std_logic lab=div3}
T {divider unit} 2740 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RD4
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 470 0 0 {name=l47 sig_type=std_logic lab=div3}
C {lab_pin.sym} 0 530 0 0 {name=l48 sig_type=std_logic lab=div4}
T {divider unit} -60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 500 0 0 {name=RD5
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 470 0 0 {name=l49 sig_type=std_logic lab=div4}
C {lab_pin.sym} 400 530 0 0 {name=l50 sig_type=std_logic lab=div5}
T {divider unit} 340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 500 0 0 {name=RD6
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 470 0 0 {name=l51 sig_type=std_logic lab=div5}
C {lab_pin.sym} 800 530 0 0 {name=l52 sig_type=std_logic lab=div6}
T {divider unit} 740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 500 0 0 {name=RD7
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 470 0 0 {name=l53 sig_type=std_logic lab=div6}
C {lab_pin.sym} 1200 530 0 0 {name=l54 sig_type=std_logic lab=div7}
T {divider unit} 1140 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 500 0 0 {name=RD8
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 470 0 0 {name=l55 sig_type=std_logic lab=div7}
C {lab_pin.sym} 1600 530 0 0 {name=l56 sig_type=std_logic lab=div8}
T {divider unit} 1540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RD9
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 470 0 0 {name=l57 sig_type=std_logic lab=div8}
C {lab_pin.sym} 2000 530 0 0 {name=l58 sig_type=std_logic lab=div9}
T {divider unit} 1940 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=RD10
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 470 0 0 {name=l59 sig_type=std_logic lab=div9}
C {lab_pin.sym} 2400 530 0 0 {name=l60 sig_type=std_logic lab=div10}
T {divider unit} 2340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 500 0 0 {name=RD11
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 470 0 0 {name=l61 sig_type=std_logic lab=div10}
C {lab_pin.sym} 2800 530 0 0 {name=l62 sig_type=std_logic lab=div11}
T {divider unit} 2740 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 750 0 0 {name=RD12
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 720 0 0 {name=l63 sig_type=std_logic lab=div11}
C {lab_pin.sym} 0 780 0 0 {name=l64 sig_type=std_logic lab=div12}
T {divider unit} -60 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 750 0 0 {name=RD13
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 720 0 0 {name=l65 sig_type=std_logic lab=div12}
C {lab_pin.sym} 400 780 0 0 {name=l66 sig_type=std_logic lab=vcm}
T {divider unit} 340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 750 0 0 {name=RD14
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 720 0 0 {name=l67 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 800 780 0 0 {name=l68 sig_type=std_logic lab=div14}
T {unit of 7:13 divider, 0.35 vdd} 740 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=RD15
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 720 0 0 {name=l69 sig_type=std_logic lab=div14}
C {lab_pin.sym} 1200 780 0 0 {name=l70 sig_type=std_logic lab=div15}
T {divider unit} 1140 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 750 0 0 {name=RD16
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 720 0 0 {name=l71 sig_type=std_logic lab=div15}
C {lab_pin.sym} 1600 780 0 0 {name=l72 sig_type=std_logic lab=div16}
T {divider unit} 1540 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 750 0 0 {name=RD17
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 720 0 0 {name=l73 sig_type=std_logic lab=div16}
C {lab_pin.sym} 2000 780 0 0 {name=l74 sig_type=std_logic lab=div17}
T {divider unit} 1940 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 750 0 0 {name=RD18
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 720 0 0 {name=l75 sig_type=std_logic lab=div17}
C {lab_pin.sym} 2400 780 0 0 {name=l76 sig_type=std_logic lab=div18}
T {divider unit} 2340 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 750 0 0 {name=RD19
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 720 0 0 {name=l77 sig_type=std_logic lab=div18}
C {lab_pin.sym} 2800 780 0 0 {name=l78 sig_type=std_logic lab=div19}
T {divider unit} 2740 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RD20
w=1e-6
l=46e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 970 0 0 {name=l79 sig_type=std_logic lab=div19}
C {lab_pin.sym} 0 1030 0 0 {name=l80 sig_type=std_logic lab=divlow}
T {divider unit} -60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MDIV
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 970 0 1 {name=l81 sig_type=std_logic lab=divlow}
C {lab_pin.sym} 380 1000 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 1030 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l84 sig_type=std_logic lab=vss}
T {divider switch, ron far below 240k} 340 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MTAIL
w=20u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 1030 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 1000 0 0 {name=l86 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 820 970 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {tail 20 ua, 1:1 of bias diode} 740 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MINN
w=36u
l=3u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1030 0 1 {name=l89 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1180 1000 0 0 {name=l90 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 970 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1220 1000 0 1 {name=l92 sig_type=std_logic lab=tail}
T {input pair, weak inversion, own well, long for first-stage gain} 1140 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MINP
w=36u
l=3u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1030 0 1 {name=l93 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1580 1000 0 0 {name=l94 sig_type=std_logic lab=orep}
C {lab_pin.sym} 1620 970 0 1 {name=l95 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 1000 0 1 {name=l96 sig_type=std_logic lab=tail}
T {input pair, weak inversion, own well, long for first-stage gain} 1540 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MLD0
w=16u
l=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 970 0 1 {name=l97 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1980 1000 0 0 {name=l98 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2020 1030 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l100 sig_type=std_logic lab=vss}
T {mirror load, 10 ua, long so that vota reaches 40 mv of vdd at ss_hot} 1940 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MLD1
w=16u
l=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 970 0 1 {name=l101 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2380 1000 0 0 {name=l102 sig_type=std_logic lab=x0}
C {lab_pin.sym} 2420 1030 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l104 sig_type=std_logic lab=vss}
T {mirror load, 10 ua, long so that vota reaches 40 mv of vdd at ss_hot} 2340 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1000 0 0 {name=M6
w=8u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 970 0 1 {name=l105 sig_type=std_logic lab=vota}
C {lab_pin.sym} 2780 1000 0 0 {name=l106 sig_type=std_logic lab=x1}
C {lab_pin.sym} 2820 1030 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 1000 0 1 {name=l108 sig_type=std_logic lab=vss}
T {gain stage, twice the load} 2740 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=M7
w=20u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 1280 0 1 {name=l109 sig_type=std_logic lab=vota}
C {lab_pin.sym} -20 1250 0 0 {name=l110 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 20 1220 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1250 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {20 ua source, low vdsat for swing} -60 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1250 0 0 {name=RZ
w=1e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 1220 0 0 {name=l113 sig_type=std_logic lab=x1}
C {lab_pin.sym} 400 1280 0 0 {name=l114 sig_type=std_logic lab=xz}
T {5.2k, above 1/gm6 so the zero is in the lhp} 340 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1250 0 0 {name=CC
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 1220 0 0 {name=l115 sig_type=std_logic lab=xz}
C {lab_pin.sym} 800 1280 0 0 {name=l116 sig_type=std_logic lab=vota}
T {miller cap, about 3.8 pf, pm near 60 deg with the long first stage} 740 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MENP
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1280 0 1 {name=l117 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1180 1250 0 0 {name=l118 sig_type=std_logic lab=en}
C {lab_pin.sym} 1220 1220 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1250 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {enable inverter} 1140 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=MENN
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1220 0 1 {name=l121 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1580 1250 0 0 {name=l122 sig_type=std_logic lab=en}
C {lab_pin.sym} 1620 1280 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1250 0 1 {name=l124 sig_type=std_logic lab=vss}
T {enable inverter} 1540 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1250 0 0 {name=MOFF2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2020 1280 0 1 {name=l125 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 1980 1250 0 0 {name=l126 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 1220 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1250 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {off pull-up} 1940 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1250 0 0 {name=MOFF5
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2420 1280 0 1 {name=l129 sig_type=std_logic lab=vota}
C {lab_pin.sym} 2380 1250 0 0 {name=l130 sig_type=std_logic lab=en}
C {lab_pin.sym} 2420 1220 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1250 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {off pull-up} 2340 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1250 0 0 {name=MOFFB
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2820 1280 0 1 {name=l133 sig_type=std_logic lab=ibota}
C {lab_pin.sym} 2780 1250 0 0 {name=l134 sig_type=std_logic lab=en}
C {lab_pin.sym} 2820 1220 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1250 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {ota off pull-up} 2740 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MOFF3
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l137 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} -20 1500 0 0 {name=l138 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1530 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l140 sig_type=std_logic lab=vss}
T {off pull-down} -60 1560 0 0 0.2 0.2 {}
T {off pull-down} 340 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M4D
l=1u
w=8.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {m4 diode, other half of the 1:10 replica, sets i4 = 20 ibn4} -40 2645 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2570 0 1 {name=le1 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} -20 2600 0 0 {name=le2 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} 20 2630 0 1 {name=le3 sig_type=std_logic lab=orep}
C {lab_pin.sym} 20 2600 0 1 {name=le4 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 400 2600 0 0 {name=R4F
w=0.5e-6
l=40e-6
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
T {109k} 360 2645 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 2570 0 1 {name=le5 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} 400 2630 0 1 {name=le6 sig_type=std_logic lab=g4r}
C {sg13g2_pr/cap_cmim.sym} 800 2600 0 0 {name=C4F
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
T {1.35 pf, holds the follower gate above 1 mhz} 760 2645 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 2570 0 1 {name=le7 sig_type=std_logic lab=g4r}
C {lab_pin.sym} 800 2630 0 1 {name=le8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 2600 0 0 {name=RK1
w=0.5e-6
l=81e-6
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
T {220k, parks vbn4 near 0.78 vdd with en low} 1160 2645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1200 2570 0 1 {name=le9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 2630 0 1 {name=le10 sig_type=std_logic lab=ibn4}
C {sg13g2_pr/rhigh.sym} 1600 2600 0 0 {name=RK2
w=0.5e-6
l=287e-6
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
T {780k} 1560 2645 0 0 0.15 0.15 {}
C {lab_pin.sym} 1600 2570 0 1 {name=le11 sig_type=std_logic lab=ibn4}
C {lab_pin.sym} 1600 2630 0 1 {name=le12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2850 0 0 {name=MW2N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {window switch across the filter} -40 2895 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 2820 0 1 {name=le15 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} -20 2850 0 0 {name=le16 sig_type=std_logic lab=win}
C {lab_pin.sym} 20 2880 0 1 {name=le17 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 20 2850 0 1 {name=le18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2850 0 0 {name=MW2P
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {window switch across the filter} 360 2895 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 2880 0 1 {name=le19 sig_type=std_logic lab=ibp2}
C {lab_pin.sym} 380 2850 0 0 {name=le20 sig_type=std_logic lab=winb}
C {lab_pin.sym} 420 2820 0 1 {name=le21 sig_type=std_logic lab=vbp2}
C {lab_pin.sym} 420 2850 0 1 {name=le22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2850 0 0 {name=MW3N
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {window switch across the filter} 760 2895 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 2820 0 1 {name=le23 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 780 2850 0 0 {name=le24 sig_type=std_logic lab=win}
C {lab_pin.sym} 820 2880 0 1 {name=le25 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 820 2850 0 1 {name=le26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2850 0 0 {name=MW3P
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {window switch across the filter} 1160 2895 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 2880 0 1 {name=le27 sig_type=std_logic lab=ibn3}
C {lab_pin.sym} 1180 2850 0 0 {name=le28 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1220 2820 0 1 {name=le29 sig_type=std_logic lab=vbn3}
C {lab_pin.sym} 1220 2850 0 1 {name=le30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 3100 0 0 {name=RW
w=0.5e-6
l=320e-6
model=rhigh
body=vss
b=0
m=1
spiceprefix=X
}
T {870k} -40 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 3070 0 1 {name=le31 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 3130 0 1 {name=le32 sig_type=std_logic lab=wd}
C {sg13g2_pr/cap_cmim.sym} 400 3100 0 0 {name=CWD
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
T {1.35 pf, window near 0.8 us at tt and 1.1 us at ss_cold} 360 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 400 3070 0 1 {name=le33 sig_type=std_logic lab=wd}
C {lab_pin.sym} 400 3130 0 1 {name=le34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3100 0 0 {name=MWDP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {window timer} 760 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 3130 0 1 {name=le35 sig_type=std_logic lab=wdb}
C {lab_pin.sym} 780 3100 0 0 {name=le36 sig_type=std_logic lab=wd}
C {lab_pin.sym} 820 3070 0 1 {name=le37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 3100 0 1 {name=le38 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3100 0 0 {name=MWDN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {window timer} 1060 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1120 3070 0 1 {name=le39 sig_type=std_logic lab=wdb}
C {lab_pin.sym} 1080 3100 0 0 {name=le40 sig_type=std_logic lab=wd}
C {lab_pin.sym} 1120 3130 0 1 {name=le41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 3100 0 1 {name=le42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3100 0 0 {name=MWAP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {en and not delayed en} 1360 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1420 3130 0 1 {name=le43 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1380 3100 0 0 {name=le44 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 3070 0 1 {name=le45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 3100 0 1 {name=le46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3100 0 0 {name=MWAP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {nand} 1660 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1720 3130 0 1 {name=le47 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1680 3100 0 0 {name=le48 sig_type=std_logic lab=wdb}
C {lab_pin.sym} 1720 3070 0 1 {name=le49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 3100 0 1 {name=le50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3100 0 0 {name=MWAN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {nand} 1960 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 3070 0 1 {name=le51 sig_type=std_logic lab=winb}
C {lab_pin.sym} 1980 3100 0 0 {name=le52 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 3130 0 1 {name=le53 sig_type=std_logic lab=nw}
C {lab_pin.sym} 2020 3100 0 1 {name=le54 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 3100 0 0 {name=MWAN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {nand} 2260 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2320 3070 0 1 {name=le55 sig_type=std_logic lab=nw}
C {lab_pin.sym} 2280 3100 0 0 {name=le56 sig_type=std_logic lab=wdb}
C {lab_pin.sym} 2320 3130 0 1 {name=le57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 3100 0 1 {name=le58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 3100 0 0 {name=MWIP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {window driver} 2560 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2620 3130 0 1 {name=le59 sig_type=std_logic lab=win}
C {lab_pin.sym} 2580 3100 0 0 {name=le60 sig_type=std_logic lab=winb}
C {lab_pin.sym} 2620 3070 0 1 {name=le61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 3100 0 1 {name=le62 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 3100 0 0 {name=MWIN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {window driver} 2860 3145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2920 3070 0 1 {name=le63 sig_type=std_logic lab=win}
C {lab_pin.sym} 2880 3100 0 0 {name=le64 sig_type=std_logic lab=winb}
C {lab_pin.sym} 2920 3130 0 1 {name=le65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 3100 0 1 {name=le66 sig_type=std_logic lab=vss}
