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
B 5 -82.5 -52.5 -77.5 -47.5 {name=lo dir=in}
L 4 -80 -50 -60 -50 {}
T {lo} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=lob dir=in}
L 4 -80 -30 -60 -30 {}
T {lob} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=mid dir=in}
L 4 -80 -10 -60 -10 {}
T {mid} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=midb dir=in}
L 4 -80 10 -60 10 {}
T {midb} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=hi dir=in}
L 4 -80 30 -60 30 {}
T {hi} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=hib dir=in}
L 4 -80 50 -60 50 {}
T {hib} -55 44 0 0 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=msb dir=out}
L 4 60 -30 80 -30 {}
T {msb} 55 -36 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=lsb dir=out}
L 4 60 -10 80 -10 {}
T {lsb} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vdd dir=inout}
L 4 60 10 80 10 {}
T {vdd} 55 4 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
L 4 60 30 80 30 {}
T {vss} 55 24 0 1 0.2 0.2 {}
