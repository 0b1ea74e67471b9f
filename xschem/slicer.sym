v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 110 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
T {inp} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
T {inn} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=refp dir=in}
T {refp} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=refn dir=in}
T {refn} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=clk dir=in}
T {clk} -95 84 0 0 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=q dir=out}
T {q} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=qb dir=out}
T {qb} 95 24 0 1 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vdd dir=inout}
T {vdd} 95 44 0 1 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vss dir=inout}
T {vss} 95 64 0 1 0.2 0.2 {}
T {@symname} -40 115 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
