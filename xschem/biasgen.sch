v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vbat}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ictl}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=ibias}
C {opin.sym} -400 -280 0 0 {name=p5 lab=gp}
C {opin.sym} -400 -250 0 0 {name=p6 lab=gn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ictl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {replica, 1:67 of the driver input device} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 0 0 0 {name=M2 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vbat}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=ictl}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=g}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=g}
T {follower closes the replica diode, body tied to source in an isolated p-well for headroom at 3.0 V} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=1.41 L=17.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=g}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=gs}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=vss}
T {0.33 V shift, driver peak current tracks the replica} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l12 lab=g}
C {lab_pin.sym} 900 30 0 1 {name=l13 lab=gs}
T {bypasses the shift above 13 MHz} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=ibias}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l17 lab=vss}
T {ibias diode} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 L=2 W=2 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=gs}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=ibias}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l21 lab=vss}
T {75 uA standing current} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M5 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l22 lab=ictl}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=ibias}
C {lab_pin.sym} 20 280 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l25 lab=vss}
T {0.3 uA bleed, discharges ictl at zero control current} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R1 W=1.41 L=32.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l26 lab=gs}
C {lab_pin.sym} 300 280 0 1 {name=l27 lab=gp}
C {lab_pin.sym} 280 250 0 0 {name=l28 lab=vss}
T {RF isolation, 8 kohm} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R2 W=1.41 L=32.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l29 lab=gs}
C {lab_pin.sym} 600 280 0 1 {name=l30 lab=gn}
C {lab_pin.sym} 580 250 0 0 {name=l31 lab=vss}
T {RF isolation, 8 kohm} 640 290 0 0 0.2 0.2 {}
C {capa.sym} 900 250 0 0 {name=Cwire_gs value=50f m=1}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=gs}
C {lab_pin.sym} 900 280 0 1 {name=l33 lab=vss}
T {estimated wire load} 940 290 0 0 0.2 0.2 {}
