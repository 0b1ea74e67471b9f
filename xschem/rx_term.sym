v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 50 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inp dir=inout}
L 4 -100 0 -80 0 {}
T {inp} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=inout}
L 4 -100 20 -80 20 {}
T {inn} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcm dir=inout}
L 4 80 0 100 0 {}
T {vcm} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
