v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 4 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 4 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=rfout dir=in}
L 4 -100 0 -80 0 {}
T {rfout} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vsetp dir=in}
L 4 -100 20 -80 20 {}
T {vsetp} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vsetn dir=in}
L 4 -100 40 -80 40 {}
T {vsetn} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vcm dir=out}
L 4 100 -40 80 -40 {}
T {vcm} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vdet dir=out}
L 4 100 -20 80 -20 {}
T {vdet} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vrep dir=out}
L 4 100 0 80 0 {}
T {vrep} 75 -6 0 1 0.2 0.2 {}
