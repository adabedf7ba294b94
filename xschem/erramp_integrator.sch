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
C {opin.sym} -400 -440 0 0 {name=p4 lab=vref}
C {iopin.sym} -400 -400 0 0 {name=p5 lab=summ}
C {iopin.sym} -400 -360 0 0 {name=p6 lab=vctrl}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=rst}
T {time constant R1 C1 = R2 C2 = 80 ns} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdet}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vref}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {50 kohm} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C1 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vref}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=vss}
T {1.6 pF, matches C2} 350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R2 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l6 lab=vrep}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=summ}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {50 kohm} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l9 lab=summ}
C {lab_pin.sym} 960 30 0 1 {name=l10 lab=vctrl}
T {1.6 pF, bottom plate on vctrl} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=S5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 340 220 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 340 190 0 1 {name=l13 lab=summ}
C {lab_pin.sym} 340 250 0 1 {name=l14 lab=vctrl}
T {reset across C2} 370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=S5P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} 660 220 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 660 190 0 1 {name=l17 lab=vctrl}
C {lab_pin.sym} 660 250 0 1 {name=l18 lab=summ}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MIR0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 220 0 0 {name=l19 lab=rst}
C {lab_pin.sym} 980 220 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 980 190 0 1 {name=l21 lab=rstb}
C {lab_pin.sym} 980 250 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MIR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 220 0 0 {name=l23 lab=rst}
C {lab_pin.sym} 1300 220 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1300 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1300 250 0 1 {name=l26 lab=rstb}
C {capa.sym} 320 440 0 0 {name=Cwire_vctrl m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 410 0 1 {name=l27 lab=vctrl}
C {lab_pin.sym} 320 470 0 1 {name=l28 lab=vss}
T {estimated wire load} 350 430 0 0 0.2 0.2 {}
C {capa.sym} 640 440 0 0 {name=Cwire_summ m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 410 0 1 {name=l29 lab=summ}
C {lab_pin.sym} 640 470 0 1 {name=l30 lab=vss}
T {estimated wire load} 670 430 0 0 0.2 0.2 {}
C {capa.sym} 960 440 0 0 {name=Cwire_vref m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 410 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 960 470 0 1 {name=l32 lab=vss}
T {estimated wire load} 990 430 0 0 0.2 0.2 {}
