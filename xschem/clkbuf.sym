v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 40 -60 40 -60 -60 {}
T {@symname} -30 -80 0 0 0.25 0.25 {}
T {@name} -30 45 0 0 0.25 0.25 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
L 4 60 -20 80 -20 {}
T {out} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=sout dir=out}
L 4 60 -40 80 -40 {}
T {sout} 55 -46 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=vdd dir=inout}
L 4 60 0 80 0 {}
T {vdd} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.2 0.2 {}
