v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vbat}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=vss}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=fwd_en}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=iref}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=ibdet}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=ibamp}
C {opin.sym} -400 -160 0 0 {name=p9 lab=vth}
C {opin.sym} -400 -130 0 0 {name=p10 lab=ictla}
C {opin.sym} -400 -100 0 0 {name=p11 lab=ictlb}
C {opin.sym} -400 -70 0 0 {name=p12 lab=ibiasa}
C {opin.sym} -400 -40 0 0 {name=p13 lab=ibiasb}
C {opin.sym} -400 -10 0 0 {name=p14 lab=off}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias master diode} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=ibdet}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {10 uA sink, matches M0} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=ibamp}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
T {10 uA sink, matches M0} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vpb}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
T {feeds the pfet master} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vcasp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=iref}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {cascode bias current} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=M5 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vbat}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vpb}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=vpb}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=vbat}
T {unit 10 uA, Vov about 0.3 V for headroom at 3.0 V} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 250 0 0 {name=M6 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=vbat}
C {lab_pin.sym} -20 250 0 0 {name=l26 lab=vcasp}
C {lab_pin.sym} 20 280 0 1 {name=l27 lab=vcasp}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=vbat}
T {cascode bias, output compliance vbat - 0.6 V} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 250 0 0 {name=M7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l29 lab=vbat}
C {lab_pin.sym} 280 250 0 0 {name=l30 lab=vpb}
C {lab_pin.sym} 320 280 0 1 {name=l31 lab=vth}
C {lab_pin.sym} 320 250 0 1 {name=l32 lab=vbat}
T {unit copy into R1} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R1 W=1.41 L=200.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l33 lab=vth}
C {lab_pin.sym} 600 280 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 580 250 0 0 {name=l35 lab=vss}
T {vth = ibias x R1} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 250 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l36 lab=vth}
C {lab_pin.sym} 900 280 0 1 {name=l37 lab=vss}
T {0.8 pF, quiets vth} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 250 0 0 {name=M8 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l38 lab=vbat}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=vpb}
C {lab_pin.sym} 1220 280 0 1 {name=l40 lab=ibiasa}
C {lab_pin.sym} 1220 250 0 1 {name=l41 lab=vbat}
T {10 uA to biasgen a} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 250 0 0 {name=M9 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l42 lab=vbat}
C {lab_pin.sym} 1480 250 0 0 {name=l43 lab=vpb}
C {lab_pin.sym} 1520 280 0 1 {name=l44 lab=ibiasb}
C {lab_pin.sym} 1520 250 0 1 {name=l45 lab=vbat}
T {10 uA to biasgen b} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 500 0 0 {name=M10 L=2 W=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l46 lab=vbat}
C {lab_pin.sym} -20 500 0 0 {name=l47 lab=vpb}
C {lab_pin.sym} 20 530 0 1 {name=l48 lab=s1}
C {lab_pin.sym} 20 500 0 1 {name=l49 lab=vbat}
T {10 x ibias, full-scale clamp} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 500 0 0 {name=M11 L=2 W=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l50 lab=vbat}
C {lab_pin.sym} 280 500 0 0 {name=l51 lab=vpb}
C {lab_pin.sym} 320 530 0 1 {name=l52 lab=s2}
C {lab_pin.sym} 320 500 0 1 {name=l53 lab=vbat}
T {matches M10} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=M12 L=2 W=8 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l54 lab=vbat}
C {lab_pin.sym} 580 500 0 0 {name=l55 lab=vpb}
C {lab_pin.sym} 620 530 0 1 {name=l56 lab=x}
C {lab_pin.sym} 620 500 0 1 {name=l57 lab=vbat}
T {subtracts the pair standing current} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 500 0 0 {name=M13 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l58 lab=vbat}
C {lab_pin.sym} 880 500 0 0 {name=l59 lab=vpb}
C {lab_pin.sym} 920 530 0 1 {name=l60 lab=x}
C {lab_pin.sym} 920 500 0 1 {name=l61 lab=vbat}
T {5 uA dead band, keeps zero at vth under mismatch} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R2 W=1.41 L=16.8 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 1 {name=l62 lab=s1}
C {lab_pin.sym} 1200 530 0 1 {name=l63 lab=s2}
C {lab_pin.sym} 1180 500 0 0 {name=l64 lab=vss}
T {V-to-I gain resistor} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 500 0 0 {name=M14 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=s1}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 1520 530 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=s1}
T {wide for low Vgs, s1 headroom at 3.0 V} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 750 0 0 {name=M15 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l69 lab=s2}
C {lab_pin.sym} -20 750 0 0 {name=l70 lab=vth}
C {lab_pin.sym} 20 780 0 1 {name=l71 lab=nd}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=s2}
T {matches M14} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 750 0 0 {name=M16 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 720 0 1 {name=l73 lab=nd}
C {lab_pin.sym} 280 750 0 0 {name=l74 lab=nd}
C {lab_pin.sym} 320 780 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 320 750 0 1 {name=l76 lab=vss}
T {up to 2 x full scale} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 750 0 0 {name=M17 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l77 lab=x}
C {lab_pin.sym} 580 750 0 0 {name=l78 lab=nd}
C {lab_pin.sym} 620 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 750 0 1 {name=l80 lab=vss}
T {matches M16} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 750 0 0 {name=M18 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=l81 lab=vbat}
C {lab_pin.sym} 880 750 0 0 {name=l82 lab=x}
C {lab_pin.sym} 920 780 0 1 {name=l83 lab=yo}
C {lab_pin.sym} 920 750 0 1 {name=l84 lab=vbat}
T {output master, 1:1 to each path} 940 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=M19 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 720 0 1 {name=l85 lab=yo}
C {lab_pin.sym} 1180 750 0 0 {name=l86 lab=vcasp}
C {lab_pin.sym} 1220 780 0 1 {name=l87 lab=x}
C {lab_pin.sym} 1220 750 0 1 {name=l88 lab=vbat}
T {cascode} 1240 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 750 0 0 {name=M20 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 720 0 1 {name=l89 lab=vbat}
C {lab_pin.sym} 1480 750 0 0 {name=l90 lab=x}
C {lab_pin.sym} 1520 780 0 1 {name=l91 lab=ya}
C {lab_pin.sym} 1520 750 0 1 {name=l92 lab=vbat}
T {matches M18, I_A} 1540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M21 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=ya}
C {lab_pin.sym} -20 1000 0 0 {name=l94 lab=vcasp}
C {lab_pin.sym} 20 1030 0 1 {name=l95 lab=ictla}
C {lab_pin.sym} 20 1000 0 1 {name=l96 lab=vbat}
T {cascode} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1000 0 0 {name=M22 L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l97 lab=vbat}
C {lab_pin.sym} 280 1000 0 0 {name=l98 lab=x}
C {lab_pin.sym} 320 1030 0 1 {name=l99 lab=yb}
C {lab_pin.sym} 320 1000 0 1 {name=l100 lab=vbat}
T {matches M18, I_B} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=M23 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l101 lab=yb}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=vcasp}
C {lab_pin.sym} 620 1030 0 1 {name=l103 lab=ictlb}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=vbat}
T {cascode} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l105 lab=enb}
C {lab_pin.sym} 880 1000 0 0 {name=l106 lab=fwd_en}
C {lab_pin.sym} 920 1030 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l108 lab=vss}
T {fwd_en inverter on vdd} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=fwd_en}
C {lab_pin.sym} 1220 1030 0 1 {name=l111 lab=enb}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=vdd}
T {fwd_en inverter on vdd} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1000 0 0 {name=M26 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l113 lab=onb}
C {lab_pin.sym} 1480 1000 0 0 {name=l114 lab=fwd_en}
C {lab_pin.sym} 1520 1030 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l116 lab=vss}
T {level shifter to vbat} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1250 0 0 {name=M27 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l117 lab=on}
C {lab_pin.sym} -20 1250 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 20 1280 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l120 lab=vss}
T {matches M26} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1250 0 0 {name=M28 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1220 0 1 {name=l121 lab=vbat}
C {lab_pin.sym} 280 1250 0 0 {name=l122 lab=on}
C {lab_pin.sym} 320 1280 0 1 {name=l123 lab=onb}
C {lab_pin.sym} 320 1250 0 1 {name=l124 lab=vbat}
T {weak latch, M26 wins at 1.8 V} 340 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1250 0 0 {name=M29 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l125 lab=vbat}
C {lab_pin.sym} 580 1250 0 0 {name=l126 lab=onb}
C {lab_pin.sym} 620 1280 0 1 {name=l127 lab=on}
C {lab_pin.sym} 620 1250 0 1 {name=l128 lab=vbat}
T {weak latch, M27 wins at 1.8 V} 640 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 1250 0 0 {name=M30 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 1220 0 1 {name=l129 lab=vbat}
C {lab_pin.sym} 880 1250 0 0 {name=l130 lab=on}
C {lab_pin.sym} 920 1280 0 1 {name=l131 lab=x}
C {lab_pin.sym} 920 1250 0 1 {name=l132 lab=vbat}
T {fwd_en low pulls x to vbat, zero output} 940 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1250 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 1 {name=l201 lab=vbat}
C {lab_pin.sym} 1180 1250 0 0 {name=l202 lab=on}
C {lab_pin.sym} 1220 1280 0 1 {name=l203 lab=off}
C {lab_pin.sym} 1220 1250 0 1 {name=l204 lab=vbat}
T {clamp driver, off is high while fwd_en is low} 1240 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 1250 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 1 {name=l205 lab=off}
C {lab_pin.sym} 1480 1250 0 0 {name=l206 lab=on}
C {lab_pin.sym} 1520 1280 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1520 1250 0 1 {name=l208 lab=vss}
T {clamp driver} 1540 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=M33 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l209 lab=vbat}
C {lab_pin.sym} -20 1500 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 20 1530 0 1 {name=l211 lab=pu}
C {lab_pin.sym} 20 1500 0 1 {name=l212 lab=vbat}
T {weak pull of onb to vbat: the latch falls to off whenever fwd_en and enb are both low, as with vdd absent; 0.5 to 2 uA, drawn only while fwd_en is high} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 1500 0 0 {name=M34 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 1 {name=l213 lab=pu}
C {lab_pin.sym} 280 1500 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 320 1530 0 1 {name=l215 lab=onb}
C {lab_pin.sym} 320 1500 0 1 {name=l216 lab=vbat}
T {in series with M33: one 0.42/20 alone takes 4 uA at ff -40 C 4.2 V, two still set off by vbat 1.3 to 1.5 V} 340 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=M35 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l217 lab=on}
C {lab_pin.sym} 580 1500 0 0 {name=l218 lab=onb}
C {lab_pin.sym} 620 1530 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l220 lab=vss}
T {pulls on to vss once onb rises, against the M30/M31 gates that lift on with vbat; no current in either state, 0.15 ns on the fwd_en rise} 640 1540 0 0 0.2 0.2 {}
