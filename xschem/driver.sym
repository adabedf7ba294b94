v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 180 {}
T {@symname} -60 185 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbat dir=inout}
L 4 -100 0 -80 0 {}
T {vbat} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=rfinp dir=in}
L 4 -100 40 -80 40 {}
T {rfinp} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rfinn dir=in}
L 4 -100 60 -80 60 {}
T {rfinn} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=gp dir=in}
L 4 -100 80 -80 80 {}
T {gp} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=gn dir=in}
L 4 -100 100 -80 100 {}
T {gn} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=off dir=in}
L 4 -100 120 -80 120 {}
T {off} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=dp dir=inout}
L 4 -100 140 -80 140 {}
T {dp} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=dn dir=inout}
L 4 -100 160 -80 160 {}
T {dn} -75 154 0 0 0.15 0.15 {}
