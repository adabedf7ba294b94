v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=vsetp}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=vsetn}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 -400 0 0 {name=p5 lab=byp1}
C {opin.sym} -400 -360 0 0 {name=p6 lab=byp1b}
C {opin.sym} -400 -320 0 0 {name=p7 lab=byp2}
C {opin.sym} -400 -280 0 0 {name=p8 lab=byp2b}
T {set-level ranges for the integrator gain: byp1 high below w = 0.215 V, byp2 high below w = 0.464 V} -400 -240 0 0 0.2 0.2 {}
T {taps at vcm +- w/4} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=RA1 W=1.41 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -90 0 1 {name=l1 lab=vsetp}
C {lab_pin.sym} 0 -30 0 1 {name=l2 lab=tp}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=vss}
T {25 kohm} 30 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 160 -60 0 0 {name=RA2 W=1.41 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 -90 0 1 {name=l4 lab=tp}
C {lab_pin.sym} 160 -30 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 140 -60 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 -60 0 0 {name=RA3 W=1.41 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 -90 0 1 {name=l7 lab=mid}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=tn}
C {lab_pin.sym} 300 -60 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -60 0 0 {name=RA4 W=1.41 L=107 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -90 0 1 {name=l10 lab=tn}
C {lab_pin.sym} 480 -30 0 1 {name=l11 lab=vsetn}
C {lab_pin.sym} 460 -60 0 0 {name=l12 lab=vss}
T {threshold 1 at w = 0.215 V, trips where the unbalance equals the 5 uA offset} 0 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=T1A L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 160 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 20 160 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l15 lab=s1a}
C {lab_pin.sym} 20 130 0 1 {name=l16 lab=vdd}
T {10 uA tail, mirrors the amplifier bias} 50 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 160 0 0 {name=T1B L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 160 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 340 160 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 340 190 0 1 {name=l19 lab=s1b}
C {lab_pin.sym} 340 130 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 640 160 0 0 {name=RD1 W=1.41 L=96 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 130 0 1 {name=l21 lab=s1a}
C {lab_pin.sym} 640 190 0 1 {name=l22 lab=s1b}
C {lab_pin.sym} 620 160 0 0 {name=l23 lab=vss}
T {degeneration sets the threshold} 670 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=P1A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=tp}
C {lab_pin.sym} 20 300 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=d1a}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=s1a}
T {lvt keeps the tails in saturation at +10 dBm} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 300 0 0 {name=P1B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 300 0 0 {name=l28 lab=tn}
C {lab_pin.sym} 340 300 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 340 330 0 1 {name=l30 lab=d1b}
C {lab_pin.sym} 340 270 0 1 {name=l31 lab=s1b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=N1A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l32 lab=d1b}
C {lab_pin.sym} 20 440 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=d1a}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=vss}
T {low-vgs mirror leaves the pair its headroom} 50 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 440 0 0 {name=N1B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 440 0 0 {name=l36 lab=d1b}
C {lab_pin.sym} 340 440 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 340 410 0 1 {name=l38 lab=d1b}
C {lab_pin.sym} 340 470 0 1 {name=l39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 300 0 0 {name=O1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=pbias}
C {lab_pin.sym} 660 300 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 660 330 0 1 {name=l42 lab=d1a}
C {lab_pin.sym} 660 270 0 1 {name=l43 lab=vdd}
T {5 uA offset} 690 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 300 0 0 {name=I1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 300 0 0 {name=l44 lab=d1a}
C {lab_pin.sym} 980 300 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 980 270 0 1 {name=l46 lab=byp1b}
C {lab_pin.sym} 980 330 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 300 0 0 {name=I1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 300 0 0 {name=l48 lab=d1a}
C {lab_pin.sym} 1300 300 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1300 330 0 1 {name=l50 lab=byp1b}
C {lab_pin.sym} 1300 270 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=J1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 440 0 0 {name=l52 lab=byp1b}
C {lab_pin.sym} 980 440 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 980 410 0 1 {name=l54 lab=byp1}
C {lab_pin.sym} 980 470 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=J1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 440 0 0 {name=l56 lab=byp1b}
C {lab_pin.sym} 1300 440 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1300 470 0 1 {name=l58 lab=byp1}
C {lab_pin.sym} 1300 410 0 1 {name=l59 lab=vdd}
T {threshold 2 at w = 0.464 V, trips where the unbalance equals the 5 uA offset} 0 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 580 0 0 {name=T2A L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l60 lab=pbias}
C {lab_pin.sym} 20 580 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 610 0 1 {name=l62 lab=s2a}
C {lab_pin.sym} 20 550 0 1 {name=l63 lab=vdd}
T {10 uA tail, mirrors the amplifier bias} 50 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 580 0 0 {name=T2B L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 580 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 340 580 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 340 610 0 1 {name=l66 lab=s2b}
C {lab_pin.sym} 340 550 0 1 {name=l67 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 640 580 0 0 {name=RD2 W=1.41 L=272 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 550 0 1 {name=l68 lab=s2a}
C {lab_pin.sym} 640 610 0 1 {name=l69 lab=s2b}
C {lab_pin.sym} 620 580 0 0 {name=l70 lab=vss}
T {degeneration sets the threshold} 670 570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 720 0 0 {name=P2A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 720 0 0 {name=l71 lab=tp}
C {lab_pin.sym} 20 720 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l73 lab=d2a}
C {lab_pin.sym} 20 690 0 1 {name=l74 lab=s2a}
T {lvt keeps the tails in saturation at +10 dBm} 50 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 720 0 0 {name=P2B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 720 0 0 {name=l75 lab=tn}
C {lab_pin.sym} 340 720 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 340 750 0 1 {name=l77 lab=d2b}
C {lab_pin.sym} 340 690 0 1 {name=l78 lab=s2b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 860 0 0 {name=N2A L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 860 0 0 {name=l79 lab=d2b}
C {lab_pin.sym} 20 860 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 20 830 0 1 {name=l81 lab=d2a}
C {lab_pin.sym} 20 890 0 1 {name=l82 lab=vss}
T {low-vgs mirror leaves the pair its headroom} 50 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 860 0 0 {name=N2B L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 860 0 0 {name=l83 lab=d2b}
C {lab_pin.sym} 340 860 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 340 830 0 1 {name=l85 lab=d2b}
C {lab_pin.sym} 340 890 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 720 0 0 {name=O2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l87 lab=pbias}
C {lab_pin.sym} 660 720 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} 660 750 0 1 {name=l89 lab=d2a}
C {lab_pin.sym} 660 690 0 1 {name=l90 lab=vdd}
T {5 uA offset} 690 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 720 0 0 {name=I2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 720 0 0 {name=l91 lab=d2a}
C {lab_pin.sym} 980 720 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 980 690 0 1 {name=l93 lab=byp2b}
C {lab_pin.sym} 980 750 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 720 0 0 {name=I2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 720 0 0 {name=l95 lab=d2a}
C {lab_pin.sym} 1300 720 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1300 750 0 1 {name=l97 lab=byp2b}
C {lab_pin.sym} 1300 690 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 860 0 0 {name=J2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 860 0 0 {name=l99 lab=byp2b}
C {lab_pin.sym} 980 860 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 980 830 0 1 {name=l101 lab=byp2}
C {lab_pin.sym} 980 890 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 860 0 0 {name=J2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 860 0 0 {name=l103 lab=byp2b}
C {lab_pin.sym} 1300 860 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 1300 890 0 1 {name=l105 lab=byp2}
C {lab_pin.sym} 1300 830 0 1 {name=l106 lab=vdd}
C {capa.sym} 1600 200 0 0 {name=Cwire_byp1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 170 0 1 {name=l107 lab=byp1}
C {lab_pin.sym} 1600 230 0 1 {name=l108 lab=vss}
T {estimated wire load} 1630 190 0 0 0.2 0.2 {}
C {capa.sym} 1600 400 0 0 {name=Cwire_byp2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 370 0 1 {name=l109 lab=byp2}
C {lab_pin.sym} 1600 430 0 1 {name=l110 lab=vss}
T {estimated wire load} 1630 390 0 0 0.2 0.2 {}
