v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 170 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=code6 dir=in}
T {code6} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=code5 dir=in}
T {code5} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=code4 dir=in}
T {code4} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=code3 dir=in}
T {code3} -95 64 0 0 0.2 0.2 {}
L 4 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=code2 dir=in}
T {code2} -95 84 0 0 0.2 0.2 {}
L 4 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=code1 dir=in}
T {code1} -95 104 0 0 0.2 0.2 {}
L 4 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=code0 dir=in}
T {code0} -95 124 0 0 0.2 0.2 {}
L 4 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=ibias dir=in}
T {ibias} -95 144 0 0 0.2 0.2 {}
L 4 120 10 100 10 {}
B 5 117.5 7.5 122.5 12.5 {name=refp dir=out}
T {refp} 95 4 0 1 0.2 0.2 {}
L 4 120 30 100 30 {}
B 5 117.5 27.5 122.5 32.5 {name=refn dir=out}
T {refn} 95 24 0 1 0.2 0.2 {}
L 4 120 50 100 50 {}
B 5 117.5 47.5 122.5 52.5 {name=vdd dir=inout}
T {vdd} 95 44 0 1 0.2 0.2 {}
L 4 120 70 100 70 {}
B 5 117.5 67.5 122.5 72.5 {name=vss dir=inout}
T {vss} 95 64 0 1 0.2 0.2 {}
T {@symname} -40 175 0 0 0.25 0.25 {}
T {@name} -40 -30 0 0 0.25 0.25 {}
