v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
T {@symname} -30 -90 0 0 0.25 0.25 {}
T {@name} -30 75 0 0 0.25 0.25 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=d dir=in}
L 4 -80 -30 -60 -30 {}
T {d} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=clk dir=in}
L 4 -80 -10 -60 -10 {}
T {clk} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=load dir=in}
L 4 -80 10 -60 10 {}
T {load} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=clk250 dir=in}
L 4 -80 30 -60 30 {}
T {clk250} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=q0 dir=out}
L 4 60 -50 80 -50 {}
T {q0} 55 -56 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=q1 dir=out}
L 4 60 -30 80 -30 {}
T {q1} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=q2 dir=out}
L 4 60 -10 80 -10 {}
T {q2} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=q3 dir=out}
L 4 60 10 80 10 {}
T {q3} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
L 4 60 30 80 30 {}
T {vdd} 55 24 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
L 4 60 50 80 50 {}
T {vss} 55 44 0 1 0.2 0.2 {}
