v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} -40 145 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
L 4 -100 -120 -80 -120 {}
T {vdd} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
L 4 -100 -100 -80 -100 {}
T {vss} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=rfout dir=in}
L 4 -100 -80 -80 -80 {}
T {rfout} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vsetp dir=in}
L 4 -100 -60 -80 -60 {}
T {vsetp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vsetn dir=in}
L 4 -100 -40 -80 -40 {}
T {vsetn} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=vcm dir=out}
L 4 100 -120 80 -120 {}
T {vcm} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=vdet dir=out}
L 4 100 -100 80 -100 {}
T {vdet} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=vrep dir=out}
L 4 100 -80 80 -80 {}
T {vrep} 75 -86 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=inout}
L 4 -100 -20 -80 -20 {}
T {ibias} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=t0 dir=in}
L 4 -100 0 -80 0 {}
T {t0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t1 dir=in}
L 4 -100 20 -80 20 {}
T {t1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t2 dir=in}
L 4 -100 40 -80 40 {}
T {t2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=t3 dir=in}
L 4 -100 60 -80 60 {}
T {t3} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=t4 dir=in}
L 4 -100 80 -80 80 {}
T {t4} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=t5 dir=in}
L 4 -100 100 -80 100 {}
T {t5} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=half dir=in}
L 4 -100 120 -80 120 {}
T {half} -75 114 0 0 0.2 0.2 {}
