v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
T {@symname} -30 -70 0 0 0.25 0.25 {}
T {@name} -30 55 0 0 0.25 0.25 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk0 dir=in}
L 4 -80 -20 -60 -20 {}
T {clk0} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk180 dir=in}
L 4 -80 0 -60 0 {}
T {clk180} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=rst dir=in}
L 4 -80 20 -60 20 {}
T {rst} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=clk250 dir=out}
L 4 60 -30 80 -30 {}
T {clk250} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=load0 dir=out}
L 4 60 -10 80 -10 {}
T {load0} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 60 10 80 10 {}
T {vdd} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 60 30 80 30 {}
T {vss} 55 24 0 1 0.2 0.2 {}
