v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 200 120 200 {}
L 4 -120 -20 -120 200 {}
L 4 120 -20 120 200 {}
T {@symname} -40 -40 0 0 0.3 0.3 {}
T {@name} 125 -40 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=en dir=in}
L 4 -140 0 -120 0 {}
T {en} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=trim0 dir=in}
L 4 -140 20 -120 20 {}
T {trim0} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=trim1 dir=in}
L 4 -140 40 -120 40 {}
T {trim1} -115 34 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=trim2 dir=in}
L 4 -140 60 -120 60 {}
T {trim2} -115 54 0 0 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=ibp2 dir=inout}
L 4 120 80 140 80 {}
T {ibp2} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=ibn3 dir=inout}
L 4 120 100 140 100 {}
T {ibn3} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=ibn4 dir=inout}
L 4 120 120 140 120 {}
T {ibn4} 115 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=ibota dir=inout}
L 4 120 140 140 140 {}
T {ibota} 115 134 0 1 0.2 0.2 {}
B 5 -142.5 157.5 -137.5 162.5 {name=vdd dir=inout}
L 4 -140 160 -120 160 {}
T {vdd} -115 154 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=vss dir=inout}
L 4 -140 180 -120 180 {}
T {vss} -115 174 0 0 0.2 0.2 {}
