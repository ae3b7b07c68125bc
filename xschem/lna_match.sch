v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matching stage, positive half} 0 -140 0 0 0.4 0.4 {}
T {matching stage, negative half} 0 360 0 0 0.4 0.4 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=yp}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=yn}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vbp2}
C {iopin.sym} -300 50 0 0 {name=p6 lab=win}
C {iopin.sym} -300 80 0 0 {name=p7 lab=winb}
C {iopin.sym} -300 110 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=M1P l=0.2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm1 11 mS at 1.2 mA, l 0.2u for gm ro} 40 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=yp}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 0 0 0 {name=M2P l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm2 11 mS, mirror sets 1.2 mA} 280 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=g2p}
C {lab_pin.sym} 360 30 0 1 {name=l7 lab=yp}
C {lab_pin.sym} 360 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/rppd.sym} 560 0 0 0 {name=RFP w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=2}
T {r_f 303 ohm as two 2u units in parallel, interleaved abba with rfn between end dummies for matching} 520 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -30 0 1 {name=l9 lab=yp}
C {lab_pin.sym} 560 30 0 1 {name=l10 lab=inp}
C {sg13g2_pr/cap_cmim.sym} 760 0 0 0 {name=C2P model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {3.0 pF, 5.2x the m2 gate with miller} 720 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -30 0 1 {name=l11 lab=g2p}
C {lab_pin.sym} 760 30 0 1 {name=l12 lab=inp}
C {sg13g2_pr/rhigh.sym} 960 0 0 0 {name=R2P w=0.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {48k, corner 0.87 MHz with c2p} 920 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -30 0 1 {name=l13 lab=g2p}
C {lab_pin.sym} 960 30 0 1 {name=l14 lab=vbp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 500 0 0 {name=M1N l=0.2u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm1 11 mS at 1.2 mA, l 0.2u for gm ro} 40 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 470 0 1 {name=l21 lab=yn}
C {lab_pin.sym} 80 500 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 120 530 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 500 0 0 {name=M2N l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gm2 11 mS, mirror sets 1.2 mA} 280 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 360 470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l26 lab=g2n}
C {lab_pin.sym} 360 530 0 1 {name=l27 lab=yn}
C {lab_pin.sym} 360 500 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/rppd.sym} 560 500 0 0 {name=RFN w=2u l=4.4u model=rppd body=vss spiceprefix=X b=0 m=2}
T {r_f 303 ohm as two 2u units in parallel, interleaved abba with rfp between end dummies for matching} 520 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 470 0 1 {name=l29 lab=yn}
C {lab_pin.sym} 560 530 0 1 {name=l30 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 760 500 0 0 {name=C2N model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
T {3.0 pF, 5.2x the m2 gate with miller} 720 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 470 0 1 {name=l31 lab=g2n}
C {lab_pin.sym} 760 530 0 1 {name=l32 lab=inn}
C {sg13g2_pr/rhigh.sym} 960 500 0 0 {name=R2N w=0.5u l=16u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {48k, corner 0.45 MHz with c2n} 920 550 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 470 0 1 {name=l33 lab=g2n}
C {lab_pin.sym} 960 530 0 1 {name=l34 lab=vbp2}
T {input damping} 0 860 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 100 1000 0 0 {name=RDP w=4u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm, loads the input above 2 GHz only} 60 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 970 0 1 {name=l41 lab=inp}
C {lab_pin.sym} 100 1030 0 1 {name=l42 lab=dmp}
C {sg13g2_pr/cap_cmim.sym} 300 1000 0 0 {name=CDP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, 600 ohm at 860 MHz} 260 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 970 0 1 {name=l43 lab=dmp}
C {lab_pin.sym} 300 1030 0 1 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=RDN w=4u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm, loads the input above 2 GHz only} 560 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 970 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 600 1030 0 1 {name=l46 lab=dmn}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=CDN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
T {0.3 pF, 600 ohm at 860 MHz} 760 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 970 0 1 {name=l47 lab=dmn}
C {lab_pin.sym} 800 1030 0 1 {name=l48 lab=vss}
T {readiness switches} 0 1360 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1500 0 0 {name=MW2PN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window switch, gate node on the middle drain} 40 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1470 0 1 {name=l201 lab=g2p}
C {lab_pin.sym} 80 1500 0 0 {name=l202 lab=win}
C {lab_pin.sym} 120 1530 0 1 {name=l203 lab=vbp2}
C {lab_pin.sym} 120 1500 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MW2PP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos side, wide for readiness at ss_cold} 340 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=l205 lab=vbp2}
C {lab_pin.sym} 380 1500 0 0 {name=l206 lab=winb}
C {lab_pin.sym} 420 1530 0 1 {name=l207 lab=g2p}
C {lab_pin.sym} 420 1500 0 1 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1500 0 0 {name=MW2NN l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window switch, gate node on the middle drain} 640 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1470 0 1 {name=l211 lab=g2n}
C {lab_pin.sym} 680 1500 0 0 {name=l212 lab=win}
C {lab_pin.sym} 720 1530 0 1 {name=l213 lab=vbp2}
C {lab_pin.sym} 720 1500 0 1 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1500 0 0 {name=MW2NP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pmos side, wide for readiness at ss_cold} 940 1550 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1470 0 1 {name=l215 lab=vbp2}
C {lab_pin.sym} 980 1500 0 0 {name=l216 lab=winb}
C {lab_pin.sym} 1020 1530 0 1 {name=l217 lab=g2n}
C {lab_pin.sym} 1020 1500 0 1 {name=l218 lab=vdd}
