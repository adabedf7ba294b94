v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=rfout}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vsetp}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vsetn}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vcm}
C {opin.sym} -600 -220 0 0 {name=p7 lab=vdet}
C {opin.sym} -600 -190 0 0 {name=p8 lab=vrep}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=ibias}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=t0}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=t1}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=t2}
C {ipin.sym} -600 -40 0 0 {name=p13 lab=t3}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=t4}
C {ipin.sym} -600 20 0 0 {name=p15 lab=t5}
C {ipin.sym} -600 50 0 0 {name=p16 lab=half}
C {detector.sym} 0 0 0 0 {name=xdet}
C {lab_pin.sym} -100 -40 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -100 -20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 0 0 0 {name=l3 lab=rfout}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=vsetp}
C {lab_pin.sym} -100 40 0 0 {name=l5 lab=vsetn}
C {lab_pin.sym} 100 -40 0 1 {name=l6 lab=vcm}
C {lab_pin.sym} 100 -20 0 1 {name=l7 lab=vdet}
C {lab_pin.sym} 100 0 0 1 {name=l8 lab=vrep}
C {trimdac.sym} 0 400 0 0 {name=xdac}
C {lab_pin.sym} -100 310 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -100 330 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -100 350 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} -100 370 0 0 {name=l12 lab=t0}
C {lab_pin.sym} -100 390 0 0 {name=l13 lab=t1}
C {lab_pin.sym} -100 410 0 0 {name=l14 lab=t2}
C {lab_pin.sym} -100 430 0 0 {name=l15 lab=t3}
C {lab_pin.sym} -100 450 0 0 {name=l16 lab=t4}
C {lab_pin.sym} -100 470 0 0 {name=l17 lab=t5}
C {lab_pin.sym} -100 490 0 0 {name=l18 lab=half}
C {lab_pin.sym} 100 310 0 1 {name=l19 lab=vdet}
C {lab_pin.sym} 100 330 0 1 {name=l20 lab=vrep}
