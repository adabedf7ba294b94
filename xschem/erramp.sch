v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=vdet}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=vrep}
C {opin.sym} -400 -440 0 0 {name=p4 lab=vctrl}
C {opin.sym} -400 -400 0 0 {name=p5 lab=vref}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=rst}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=park}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=vpark}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ibias}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=vsetp}
C {ipin.sym} -400 -160 0 0 {name=p11 lab=vsetn}
C {erramp_ota.sym} 200 0 0 0 {name=xamp}
C {lab_pin.sym} 100 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 100 20 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 100 40 0 0 {name=l3 lab=vref}
C {lab_pin.sym} 100 60 0 0 {name=l4 lab=summ}
C {lab_pin.sym} 100 80 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 100 100 0 0 {name=l6 lab=vpark}
C {lab_pin.sym} 100 120 0 0 {name=l7 lab=park}
C {lab_pin.sym} 100 140 0 0 {name=l8 lab=ibias}
C {erramp_integrator.sym} 600 0 0 0 {name=xrc}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 20 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 500 40 0 0 {name=l11 lab=vdet}
C {lab_pin.sym} 500 60 0 0 {name=l12 lab=vrep}
C {lab_pin.sym} 500 80 0 0 {name=l13 lab=vref}
C {lab_pin.sym} 500 100 0 0 {name=l14 lab=summ}
C {lab_pin.sym} 500 120 0 0 {name=l15 lab=vctrl}
C {lab_pin.sym} 500 140 0 0 {name=l16 lab=rst}
C {lab_pin.sym} 500 160 0 0 {name=l17 lab=byp1}
C {lab_pin.sym} 500 180 0 0 {name=l18 lab=byp1b}
C {lab_pin.sym} 500 200 0 0 {name=l19 lab=byp2}
C {lab_pin.sym} 500 220 0 0 {name=l20 lab=byp2b}
C {setrange.sym} 1000 0 0 0 {name=xrange}
C {lab_pin.sym} 900 0 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 900 20 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 900 40 0 0 {name=l23 lab=vsetp}
C {lab_pin.sym} 900 60 0 0 {name=l24 lab=vsetn}
C {lab_pin.sym} 900 80 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 900 100 0 0 {name=l26 lab=byp1}
C {lab_pin.sym} 900 120 0 0 {name=l27 lab=byp1b}
C {lab_pin.sym} 900 140 0 0 {name=l28 lab=byp2}
C {lab_pin.sym} 900 160 0 0 {name=l29 lab=byp2b}
