v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
T {@symname} -60 285 0 0 0.3 0.3 {}
T {@name} -60 -40 0 0 0.3 0.3 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vbat dir=inout}
L 4 -100 0 -80 0 {}
T {vbat} -75 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -100 20 -80 20 {}
T {vdd} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -100 40 -80 40 {}
T {vss} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vctrl dir=in}
L 4 -100 60 -80 60 {}
T {vctrl} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=fwd_en dir=in}
L 4 -100 80 -80 80 {}
T {fwd_en} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=iref dir=in}
L 4 -100 100 -80 100 {}
T {iref} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ibdet dir=inout}
L 4 -100 120 -80 120 {}
T {ibdet} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ibamp dir=inout}
L 4 -100 140 -80 140 {}
T {ibamp} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vth dir=out}
L 4 -100 160 -80 160 {}
T {vth} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=ictla dir=out}
L 4 -100 180 -80 180 {}
T {ictla} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=ictlb dir=out}
L 4 -100 200 -80 200 {}
T {ictlb} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=ibiasa dir=out}
L 4 -100 220 -80 220 {}
T {ibiasa} -75 214 0 0 0.15 0.15 {}
B 5 -82.5 237.5 -77.5 242.5 {name=ibiasb dir=out}
L 4 -100 240 -80 240 {}
T {ibiasb} -75 234 0 0 0.15 0.15 {}
B 5 -82.5 257.5 -77.5 262.5 {name=off dir=out}
L 4 -100 260 -80 260 {}
T {off} -75 254 0 0 0.15 0.15 {}
