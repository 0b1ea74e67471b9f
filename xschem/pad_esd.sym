v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 70 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=pad dir=inout}
L 4 -100 0 -80 0 {}
T {pad} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=core dir=inout}
L 4 80 0 100 0 {}
T {core} 75 -6 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vdd dir=inout}
L 4 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
