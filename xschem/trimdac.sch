v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=vdet}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=vrep}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=ibias}
C {ipin.sym} -600 -250 0 0 {name=p6 lab=t0}
C {ipin.sym} -600 -220 0 0 {name=p7 lab=t1}
C {ipin.sym} -600 -190 0 0 {name=p8 lab=t2}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=t3}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=t4}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=t5}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=half}
T {unit current about 1/110 of ibias} -400 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=PI L=2 W=14 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -470 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} -420 -500 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -380 -500 0 1 {name=l4 lab=vdd}
T {diode for the 10 uA sink} -340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=PR L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -180 -470 0 1 {name=l6 lab=nref}
C {lab_pin.sym} -220 -500 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} -180 -500 0 1 {name=l8 lab=vdd}
T {1/7 of ibias} -140 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=NR L=8 W=1 nf=1 mult=14 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l9 lab=nref}
C {lab_pin.sym} 20 -470 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 -500 0 0 {name=l11 lab=nref}
C {lab_pin.sym} 20 -500 0 1 {name=l12 lab=vss}
T {14 units centre the step between ff_cold and ss_hot} 60 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=NS0 L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l13 lab=s0}
C {lab_pin.sym} -380 -170 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -420 -200 0 0 {name=l15 lab=nref}
C {lab_pin.sym} -380 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=ND0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -30 0 1 {name=l17 lab=vdet}
C {lab_pin.sym} -380 30 0 1 {name=l18 lab=s0}
C {lab_pin.sym} -420 0 0 0 {name=l19 lab=t0}
C {lab_pin.sym} -380 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=NP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l21 lab=vrep}
C {lab_pin.sym} -280 30 0 1 {name=l22 lab=s0}
C {lab_pin.sym} -320 0 0 0 {name=l23 lab=tb0}
C {lab_pin.sym} -280 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 250 0 0 {name=PV0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 220 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -380 280 0 1 {name=l26 lab=tb0}
C {lab_pin.sym} -420 250 0 0 {name=l27 lab=t0}
C {lab_pin.sym} -380 250 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=NV0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l29 lab=tb0}
C {lab_pin.sym} -380 430 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -420 400 0 0 {name=l31 lab=t0}
C {lab_pin.sym} -380 400 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=NS1 L=8 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l33 lab=s1}
C {lab_pin.sym} -180 -170 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -220 -200 0 0 {name=l35 lab=nref}
C {lab_pin.sym} -180 -200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=ND1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 1 {name=l37 lab=vdet}
C {lab_pin.sym} -180 30 0 1 {name=l38 lab=s1}
C {lab_pin.sym} -220 0 0 0 {name=l39 lab=t1}
C {lab_pin.sym} -180 0 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=NP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l41 lab=vrep}
C {lab_pin.sym} -80 30 0 1 {name=l42 lab=s1}
C {lab_pin.sym} -120 0 0 0 {name=l43 lab=tb1}
C {lab_pin.sym} -80 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 250 0 0 {name=PV1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} -180 280 0 1 {name=l46 lab=tb1}
C {lab_pin.sym} -220 250 0 0 {name=l47 lab=t1}
C {lab_pin.sym} -180 250 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=NV1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 370 0 1 {name=l49 lab=tb1}
C {lab_pin.sym} -180 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -220 400 0 0 {name=l51 lab=t1}
C {lab_pin.sym} -180 400 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=NS2 L=8 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l53 lab=s2}
C {lab_pin.sym} 20 -170 0 1 {name=l54 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l55 lab=nref}
C {lab_pin.sym} 20 -200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=ND2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l57 lab=vdet}
C {lab_pin.sym} 20 30 0 1 {name=l58 lab=s2}
C {lab_pin.sym} -20 0 0 0 {name=l59 lab=t2}
C {lab_pin.sym} 20 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=NP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l61 lab=vrep}
C {lab_pin.sym} 120 30 0 1 {name=l62 lab=s2}
C {lab_pin.sym} 80 0 0 0 {name=l63 lab=tb2}
C {lab_pin.sym} 120 0 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=PV2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 280 0 1 {name=l66 lab=tb2}
C {lab_pin.sym} -20 250 0 0 {name=l67 lab=t2}
C {lab_pin.sym} 20 250 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=NV2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l69 lab=tb2}
C {lab_pin.sym} 20 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l71 lab=t2}
C {lab_pin.sym} 20 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=NS3 L=8 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l73 lab=s3}
C {lab_pin.sym} 220 -170 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 180 -200 0 0 {name=l75 lab=nref}
C {lab_pin.sym} 220 -200 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=ND3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l77 lab=vdet}
C {lab_pin.sym} 220 30 0 1 {name=l78 lab=s3}
C {lab_pin.sym} 180 0 0 0 {name=l79 lab=t3}
C {lab_pin.sym} 220 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=NP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l81 lab=vrep}
C {lab_pin.sym} 320 30 0 1 {name=l82 lab=s3}
C {lab_pin.sym} 280 0 0 0 {name=l83 lab=tb3}
C {lab_pin.sym} 320 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=PV3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 220 280 0 1 {name=l86 lab=tb3}
C {lab_pin.sym} 180 250 0 0 {name=l87 lab=t3}
C {lab_pin.sym} 220 250 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=NV3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l89 lab=tb3}
C {lab_pin.sym} 220 430 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l91 lab=t3}
C {lab_pin.sym} 220 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=NS4 L=8 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l93 lab=s4}
C {lab_pin.sym} 420 -170 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 380 -200 0 0 {name=l95 lab=nref}
C {lab_pin.sym} 420 -200 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=ND4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l97 lab=vdet}
C {lab_pin.sym} 420 30 0 1 {name=l98 lab=s4}
C {lab_pin.sym} 380 0 0 0 {name=l99 lab=t4}
C {lab_pin.sym} 420 0 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=NP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l101 lab=vrep}
C {lab_pin.sym} 520 30 0 1 {name=l102 lab=s4}
C {lab_pin.sym} 480 0 0 0 {name=l103 lab=tb4}
C {lab_pin.sym} 520 0 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=PV4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 420 280 0 1 {name=l106 lab=tb4}
C {lab_pin.sym} 380 250 0 0 {name=l107 lab=t4}
C {lab_pin.sym} 420 250 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=NV4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l109 lab=tb4}
C {lab_pin.sym} 420 430 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l111 lab=t4}
C {lab_pin.sym} 420 400 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=NS5 L=8 W=1 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l113 lab=s5}
C {lab_pin.sym} 620 -170 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 580 -200 0 0 {name=l115 lab=nref}
C {lab_pin.sym} 620 -200 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=ND5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l117 lab=vdet}
C {lab_pin.sym} 620 30 0 1 {name=l118 lab=s5}
C {lab_pin.sym} 580 0 0 0 {name=l119 lab=t5}
C {lab_pin.sym} 620 0 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=NP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l121 lab=vrep}
C {lab_pin.sym} 720 30 0 1 {name=l122 lab=s5}
C {lab_pin.sym} 680 0 0 0 {name=l123 lab=tb5}
C {lab_pin.sym} 720 0 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=PV5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 620 280 0 1 {name=l126 lab=tb5}
C {lab_pin.sym} 580 250 0 0 {name=l127 lab=t5}
C {lab_pin.sym} 620 250 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=NV5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l129 lab=tb5}
C {lab_pin.sym} 620 430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l131 lab=t5}
C {lab_pin.sym} 620 400 0 1 {name=l132 lab=vss}
T {unit W 1 L 8, long for matching and output resistance; bits are unit multiples because the kit bins W 4 and W 8 differently from W 1} -400 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=NSH L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l133 lab=sh}
C {lab_pin.sym} 820 -170 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 780 -200 0 0 {name=l135 lab=nref}
C {lab_pin.sym} 820 -200 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=NH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l137 lab=vrep}
C {lab_pin.sym} 820 30 0 1 {name=l138 lab=sh}
C {lab_pin.sym} 780 0 0 0 {name=l139 lab=half}
C {lab_pin.sym} 820 0 0 1 {name=l140 lab=vss}
T {half step against the code} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=NHD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l142 lab=sh}
C {lab_pin.sym} 880 0 0 0 {name=l143 lab=halfb}
C {lab_pin.sym} 920 0 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 250 0 0 {name=PVH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 220 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 820 280 0 1 {name=l146 lab=halfb}
C {lab_pin.sym} 780 250 0 0 {name=l147 lab=half}
C {lab_pin.sym} 820 250 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=NVH L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l149 lab=halfb}
C {lab_pin.sym} 820 430 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l151 lab=half}
C {lab_pin.sym} 820 400 0 1 {name=l152 lab=vss}
