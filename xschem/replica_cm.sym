v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 140 -100 140 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ibp2 dir=inout}
L 4 -120 0 -100 0 {}
T {ibp2} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=ibn3 dir=inout}
L 4 -120 20 -100 20 {}
T {ibn3} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=ibn4 dir=inout}
L 4 -120 40 -100 40 {}
T {ibn4} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=ibota dir=inout}
L 4 -120 60 -100 60 {}
T {ibota} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=en dir=in}
L 4 -120 80 -100 80 {}
T {en} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=vbp2 dir=out}
L 4 -120 100 -100 100 {}
T {vbp2} -95 94 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=vbn3 dir=out}
L 4 100 0 120 0 {}
T {vbn3} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=vota dir=out}
L 4 100 20 120 20 {}
T {vota} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=vg5r dir=in}
L 4 100 40 120 40 {}
T {vg5r} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=win dir=out}
L 4 100 60 120 60 {}
T {win} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=winb dir=out}
L 4 100 80 120 80 {}
T {winb} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=vdd dir=inout}
L 4 100 100 120 100 {}
T {vdd} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=vss dir=inout}
L 4 100 120 120 120 {}
T {vss} 95 114 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 145 0 0 0.2 0.2 {}
