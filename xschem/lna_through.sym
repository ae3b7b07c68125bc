v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 100 80 100 {}
L 4 -80 -120 -80 100 {}
L 4 80 -120 80 100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=inp dir=inout}
L 7 -100 -100 -80 -100 {}
T {inp} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=inn dir=inout}
L 7 -100 -80 -80 -80 {}
T {inn} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=yp dir=inout}
L 7 -100 -60 -80 -60 {}
T {yp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=yn dir=inout}
L 7 -100 -40 -80 -40 {}
T {yn} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=ltp dir=inout}
L 7 100 -100 80 -100 {}
T {ltp} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ltn dir=inout}
L 7 100 -80 80 -80 {}
T {ltn} 75 -86 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vbn3 dir=inout}
L 7 -100 -20 -80 -20 {}
T {vbn3} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vbp5 dir=inout}
L 7 -100 0 -80 0 {}
T {vbp5} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn4 dir=inout}
L 7 -100 20 -80 20 {}
T {vbn4} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=lten dir=inout}
L 7 -100 40 -80 40 {}
T {lten} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vdd dir=inout}
L 7 -100 60 -80 60 {}
T {vdd} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vss dir=inout}
L 7 -100 80 -80 80 {}
T {vss} -75 74 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} -40 10 0 0 0.2 0.2 {}
