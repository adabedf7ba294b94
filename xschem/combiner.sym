v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -60 145 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbat dir=inout}
L 4 -100 0 -80 0 {}
T {vbat} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dpa dir=inout}
L 4 -100 40 -80 40 {}
T {dpa} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=dna dir=inout}
L 4 -100 60 -80 60 {}
T {dna} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=dpb dir=inout}
L 4 -100 80 -80 80 {}
T {dpb} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dnb dir=inout}
L 4 -100 100 -80 100 {}
T {dnb} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=rfout dir=out}
L 4 -100 120 -80 120 {}
T {rfout} -75 114 0 0 0.15 0.15 {}
