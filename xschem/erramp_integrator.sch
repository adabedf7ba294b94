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
C {ipin.sym} -400 -280 0 0 {name=p8 lab=byp1}
C {ipin.sym} -400 -240 0 0 {name=p9 lab=byp1b}
C {ipin.sym} -400 -200 0 0 {name=p10 lab=byp2}
C {ipin.sym} -400 -160 0 0 {name=p11 lab=byp2b}
T {integrating resistor in three set-level ranges of 1, 2.15 and 4.64 times, both sides alike: the detector slope grows with the set level and the range takes it back out of the loop gain} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RA1 W=1.41 L=55.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdet}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=r1a}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {13 kohm, with the two bypass switches 14 kohm in the lowest range} 30 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=RB1 W=1.41 L=73.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=r1a}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=r1b}
C {lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
T {range 2 totals 2.15 times range 1} 350 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=RC1 W=1.41 L=154.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=r1b}
C {lab_pin.sym} 640 30 0 1 {name=l8 lab=vref}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=vss}
T {range 3 totals 4.64 times range 1} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=SB1N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=byp1}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 170 0 1 {name=l12 lab=r1a}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=r1b}
T {bypass, 0.7 kohm} 50 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=SB1P L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 200 0 0 {name=l14 lab=byp1b}
C {lab_pin.sym} 340 200 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 340 230 0 1 {name=l16 lab=r1a}
C {lab_pin.sym} 340 170 0 1 {name=l17 lab=r1b}
C {sky130_fd_pr/nfet_01v8.sym} 640 200 0 0 {name=SC1N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 200 0 0 {name=l18 lab=byp2}
C {lab_pin.sym} 660 200 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 660 170 0 1 {name=l20 lab=r1b}
C {lab_pin.sym} 660 230 0 1 {name=l21 lab=vref}
T {bypass, 0.7 kohm} 690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=SC1P L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 200 0 0 {name=l22 lab=byp2b}
C {lab_pin.sym} 980 200 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 980 230 0 1 {name=l24 lab=r1b}
C {lab_pin.sym} 980 170 0 1 {name=l25 lab=vref}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RA2 W=1.41 L=55.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l26 lab=vrep}
C {lab_pin.sym} 0 630 0 1 {name=l27 lab=r2a}
C {lab_pin.sym} -20 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 600 0 0 {name=RB2 W=1.41 L=73.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 570 0 1 {name=l29 lab=r2a}
C {lab_pin.sym} 320 630 0 1 {name=l30 lab=r2b}
C {lab_pin.sym} 300 600 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 600 0 0 {name=RC2 W=1.41 L=154.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 570 0 1 {name=l32 lab=r2b}
C {lab_pin.sym} 640 630 0 1 {name=l33 lab=summ}
C {lab_pin.sym} 620 600 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=SB2N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l35 lab=byp1}
C {lab_pin.sym} 20 800 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 20 770 0 1 {name=l37 lab=r2a}
C {lab_pin.sym} 20 830 0 1 {name=l38 lab=r2b}
C {sky130_fd_pr/pfet_01v8.sym} 320 800 0 0 {name=SB2P L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 800 0 0 {name=l39 lab=byp1b}
C {lab_pin.sym} 340 800 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 340 830 0 1 {name=l41 lab=r2a}
C {lab_pin.sym} 340 770 0 1 {name=l42 lab=r2b}
C {sky130_fd_pr/nfet_01v8.sym} 640 800 0 0 {name=SC2N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 800 0 0 {name=l43 lab=byp2}
C {lab_pin.sym} 660 800 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 660 770 0 1 {name=l45 lab=r2b}
C {lab_pin.sym} 660 830 0 1 {name=l46 lab=summ}
C {sky130_fd_pr/pfet_01v8.sym} 960 800 0 0 {name=SC2P L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 800 0 0 {name=l47 lab=byp2b}
C {lab_pin.sym} 980 800 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 980 830 0 1 {name=l49 lab=r2b}
C {lab_pin.sym} 980 770 0 1 {name=l50 lab=summ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C1 model=cap_mim_m3_1 W=28.0 L=28.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 1 {name=l51 lab=vref}
C {lab_pin.sym} 960 30 0 1 {name=l52 lab=vss}
T {matches C2} 990 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 600 0 0 {name=C2 model=cap_mim_m3_1 W=28.0 L=28.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 570 0 1 {name=l53 lab=summ}
C {lab_pin.sym} 1280 630 0 1 {name=l54 lab=vctrl}
T {bottom plate on vctrl} 1310 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=S5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=summ}
C {lab_pin.sym} 20 1230 0 1 {name=l58 lab=vctrl}
T {reset across C2} 50 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1200 0 0 {name=S5P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1200 0 0 {name=l59 lab=rstb}
C {lab_pin.sym} 340 1200 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 340 1230 0 1 {name=l61 lab=vctrl}
C {lab_pin.sym} 340 1170 0 1 {name=l62 lab=summ}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MIR0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1200 0 0 {name=l63 lab=rst}
C {lab_pin.sym} 660 1200 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 660 1170 0 1 {name=l65 lab=rstb}
C {lab_pin.sym} 660 1230 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 1200 0 0 {name=MIR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1200 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 980 1200 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 980 1230 0 1 {name=l69 lab=rstb}
C {lab_pin.sym} 980 1170 0 1 {name=l70 lab=vdd}
C {capa.sym} 0 1500 0 0 {name=Cwire_vctrl m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1470 0 1 {name=l71 lab=vctrl}
C {lab_pin.sym} 0 1530 0 1 {name=l72 lab=vss}
T {estimated wire load} 30 1490 0 0 0.2 0.2 {}
C {capa.sym} 320 1500 0 0 {name=Cwire_summ m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 320 1470 0 1 {name=l73 lab=summ}
C {lab_pin.sym} 320 1530 0 1 {name=l74 lab=vss}
T {estimated wire load} 350 1490 0 0 0.2 0.2 {}
C {capa.sym} 640 1500 0 0 {name=Cwire_vref m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1470 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 640 1530 0 1 {name=l76 lab=vss}
T {estimated wire load} 670 1490 0 0 0.2 0.2 {}
