v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=yp}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=yn}
C {iopin.sym} -300 20 0 0 {name=p5 lab=ltp}
C {iopin.sym} -300 50 0 0 {name=p6 lab=ltn}
C {iopin.sym} -300 80 0 0 {name=p7 lab=vbn3}
C {iopin.sym} -300 110 0 0 {name=p8 lab=vbp5}
C {iopin.sym} -300 140 0 0 {name=p9 lab=vbn4}
C {iopin.sym} -300 170 0 0 {name=p10 lab=lten}
C {iopin.sym} -300 200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 230 0 0 {name=p12 lab=vss}
T {loop-through copy, positive half} 0 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M3TP l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.4 of m3 at its density: nf 4.8 db at tt for 3.9 mw of the 6.8 mw left under 24 mw} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ltp}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=g3tp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=foot}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3TP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF, 0.4 of c3} 260 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=g3tp}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=inp}
C {sg13g2_pr/rhigh.sym} 460 0 0 0 {name=R3TP w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {78k, keeps c3's corner} 420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -30 0 1 {name=l7 lab=g3tp}
C {lab_pin.sym} 460 30 0 1 {name=l8 lab=vbn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 0 0 0 {name=M5TP l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.4 of m5} 620 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 1 {name=l9 lab=head5}
C {lab_pin.sym} 660 0 0 0 {name=l10 lab=g5tp}
C {lab_pin.sym} 700 30 0 1 {name=l11 lab=ltp}
C {lab_pin.sym} 700 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 880 0 0 0 {name=C5TP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF, from the pin as drv is} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 -30 0 1 {name=l13 lab=g5tp}
C {lab_pin.sym} 880 30 0 1 {name=l14 lab=inp}
C {sg13g2_pr/rhigh.sym} 1040 0 0 0 {name=R5TP w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {78k} 1000 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 -30 0 1 {name=l15 lab=g5tp}
C {lab_pin.sym} 1040 30 0 1 {name=l16 lab=vbp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M4TP l=1u w=51.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 0.3 of m4: the 50 ohm load cuts the miller at m3 and m5, so k3 and k5 rise and the copy is centred with less gm4} 1200 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -30 0 1 {name=l17 lab=head4}
C {lab_pin.sym} 1240 0 0 0 {name=l18 lab=g4tp}
C {lab_pin.sym} 1280 30 0 1 {name=l19 lab=ltp}
C {lab_pin.sym} 1280 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 0 0 0 {name=C4TP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF} 1420 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=g4tp}
C {lab_pin.sym} 1460 30 0 1 {name=l22 lab=yp}
C {sg13g2_pr/rhigh.sym} 1620 0 0 0 {name=R4TP w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {78k} 1580 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=g4tp}
C {lab_pin.sym} 1620 30 0 1 {name=l24 lab=vbn4}
T {loop-through copy, negative half} 0 360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M3TN l=0.13u w=120u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.4 of m3 at its density: nf 4.8 db at tt for 3.9 mw of the 6.8 mw left under 24 mw} 40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 470 0 1 {name=l25 lab=ltn}
C {lab_pin.sym} 80 500 0 0 {name=l26 lab=g3tn}
C {lab_pin.sym} 120 530 0 1 {name=l27 lab=foot}
C {lab_pin.sym} 120 500 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=C3TN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF, 0.4 of c3} 260 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 470 0 1 {name=l29 lab=g3tn}
C {lab_pin.sym} 300 530 0 1 {name=l30 lab=inn}
C {sg13g2_pr/rhigh.sym} 460 500 0 0 {name=R3TN w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {78k, keeps c3's corner} 420 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 470 0 1 {name=l31 lab=g3tn}
C {lab_pin.sym} 460 530 0 1 {name=l32 lab=vbn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 500 0 0 {name=M5TN l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
T {0.4 of m5} 620 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 470 0 1 {name=l33 lab=head5}
C {lab_pin.sym} 660 500 0 0 {name=l34 lab=g5tn}
C {lab_pin.sym} 700 530 0 1 {name=l35 lab=ltn}
C {lab_pin.sym} 700 500 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 880 500 0 0 {name=C5TN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF, from the pin as drv is} 840 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 470 0 1 {name=l37 lab=g5tn}
C {lab_pin.sym} 880 530 0 1 {name=l38 lab=inn}
C {sg13g2_pr/rhigh.sym} 1040 500 0 0 {name=R5TN w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {78k} 1000 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1040 470 0 1 {name=l39 lab=g5tn}
C {lab_pin.sym} 1040 530 0 1 {name=l40 lab=vbp5}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 500 0 0 {name=M4TN l=1u w=51.6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower, 0.3 of m4: the 50 ohm load cuts the miller at m3 and m5, so k3 and k5 rise and the copy is centred with less gm4} 1200 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 470 0 1 {name=l41 lab=head4}
C {lab_pin.sym} 1240 500 0 0 {name=l42 lab=g4tn}
C {lab_pin.sym} 1280 530 0 1 {name=l43 lab=ltn}
C {lab_pin.sym} 1280 500 0 1 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1460 500 0 0 {name=C4TN model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {2.4 pF} 1420 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 470 0 1 {name=l45 lab=g4tn}
C {lab_pin.sym} 1460 530 0 1 {name=l46 lab=yn}
C {sg13g2_pr/rhigh.sym} 1620 500 0 0 {name=R4TN w=0.5u l=25u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {78k} 1580 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 470 0 1 {name=l47 lab=g4tn}
C {lab_pin.sym} 1620 530 0 1 {name=l48 lab=vbn4}
T {rail switches} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1000 0 0 {name=MFT l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer, both halves; 20 mV at tt, and 0.8 uA off at ff_hot} 40 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 970 0 1 {name=l49 lab=foot}
C {lab_pin.sym} 80 1000 0 0 {name=l50 lab=ltenn}
C {lab_pin.sym} 120 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 120 1000 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MH5 l=0.2u w=180u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header of m5; 1.6x the footer drop, so i3 and i5 fall alike and i4 holds; 0.2 um for its leakage} 340 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 970 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l54 lab=ltenb}
C {lab_pin.sym} 420 1030 0 1 {name=l55 lab=head5}
C {lab_pin.sym} 420 1000 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1000 0 0 {name=MH4 l=0.2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header of the follower drains, whose drop only takes v_ds4} 640 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 680 1000 0 0 {name=l58 lab=ltenb}
C {lab_pin.sym} 720 1030 0 1 {name=l59 lab=head4}
C {lab_pin.sym} 720 1000 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1300 0 0 {name=MIP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the header gates} 40 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 80 1300 0 0 {name=l62 lab=lten}
C {lab_pin.sym} 120 1330 0 1 {name=l63 lab=ltenb}
C {lab_pin.sym} 120 1300 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MIN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {} 340 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1270 0 1 {name=l65 lab=ltenb}
C {lab_pin.sym} 380 1300 0 0 {name=l66 lab=lten}
C {lab_pin.sym} 420 1330 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 420 1300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1300 0 0 {name=MIP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the footer gate} 640 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 680 1300 0 0 {name=l70 lab=ltenb}
C {lab_pin.sym} 720 1330 0 1 {name=l71 lab=ltenn}
C {lab_pin.sym} 720 1300 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1300 0 0 {name=MIN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {} 940 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1270 0 1 {name=l73 lab=ltenn}
C {lab_pin.sym} 980 1300 0 0 {name=l74 lab=ltenb}
C {lab_pin.sym} 1020 1330 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 1300 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1300 0 0 {name=MPUP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds ltp at vdd with lten low, so that m4t has no channel and its gates barely load y} 1240 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1270 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1280 1300 0 0 {name=l78 lab=ltenn}
C {lab_pin.sym} 1320 1330 0 1 {name=l79 lab=ltp}
C {lab_pin.sym} 1320 1300 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPUN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 1300 0 0 {name=l82 lab=ltenn}
C {lab_pin.sym} 1620 1330 0 1 {name=l83 lab=ltn}
C {lab_pin.sym} 1620 1300 0 1 {name=l84 lab=vdd}
