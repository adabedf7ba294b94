v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -110 80 -110 {}
L 4 -80 110 80 110 {}
L 4 -80 -110 -80 110 {}
L 4 80 -110 80 110 {}
T {@symname} -40 -130 0 0 0.3 0.3 {}
T {@name} -40 115 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=vdd dir=inout}
L 4 -100 -90 -80 -90 {}
T {vdd} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=vss dir=inout}
L 4 -100 -70 -80 -70 {}
T {vss} -75 -76 0 0 0.2 0.2 {}
B 5 97.5 -92.5 102.5 -87.5 {name=vdet dir=inout}
L 4 100 -90 80 -90 {}
T {vdet} 75 -96 0 1 0.2 0.2 {}
B 5 97.5 -72.5 102.5 -67.5 {name=vrep dir=inout}
L 4 100 -70 80 -70 {}
T {vrep} 75 -76 0 1 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ibias dir=inout}
L 4 -100 -50 -80 -50 {}
T {ibias} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=t0 dir=in}
L 4 -100 -30 -80 -30 {}
T {t0} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=t1 dir=in}
L 4 -100 -10 -80 -10 {}
T {t1} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=t2 dir=in}
L 4 -100 10 -80 10 {}
T {t2} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=t3 dir=in}
L 4 -100 30 -80 30 {}
T {t3} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=t4 dir=in}
L 4 -100 50 -80 50 {}
T {t4} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=t5 dir=in}
L 4 -100 70 -80 70 {}
T {t5} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=half dir=in}
L 4 -100 90 -80 90 {}
T {half} -75 84 0 0 0.2 0.2 {}
