v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=in}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=outp dir=out}
L 4 80 0 100 0 {}
T {outp} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 4 80 20 100 20 {}
T {outn} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ibias dir=inout}
L 4 -100 40 -80 40 {}
T {ibias} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=cal dir=in}
L 4 -100 60 -80 60 {}
T {cal} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=calb dir=in}
L 4 -100 80 -80 80 {}
T {calb} -75 74 0 0 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vdd dir=inout}
L 4 80 40 100 40 {}
T {vdd} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=vss dir=inout}
L 4 80 60 100 60 {}
T {vss} 75 54 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.2 0.2 {hcenter=true}
