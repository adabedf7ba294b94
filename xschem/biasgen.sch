v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vbat}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=rfinp}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=rfinn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ictl}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=off}
C {opin.sym} -400 -190 0 0 {name=p8 lab=gp}
C {opin.sym} -400 -160 0 0 {name=p9 lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.96 L=2.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=rfinp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=grp}
T {driver coupling unit, 6% larger for the loss in R1} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.96 L=2.96 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=rfinn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=grn}
T {matches C1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M1 L=0.5 W=3.125 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=ictl}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=grp}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {replica, one driver finger: 1/112 of each input device} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M2 L=0.5 W=3.125 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=ictl}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=grn}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {replica pair, so the ripple on ictl is at twice the carrier} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=grp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=off}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {clamp share, 1/112 of the driver clamp} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=grn}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=off}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
T {clamp share} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=R1 W=0.35 L=32.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 1 {name=l21 lab=gsr}
C {lab_pin.sym} 0 280 0 1 {name=l22 lab=grp}
C {lab_pin.sym} -20 250 0 0 {name=l23 lab=vss}
T {34 kohm, replica gate pole near 200 MHz} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=R2 W=0.35 L=32.75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 220 0 1 {name=l24 lab=gsr}
C {lab_pin.sym} 300 280 0 1 {name=l25 lab=grn}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=vss}
T {narrow, for little parasitic capacitance} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 250 0 0 {name=M5 L=0.5 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l27 lab=vbat}
C {lab_pin.sym} 580 250 0 0 {name=l28 lab=ictl}
C {lab_pin.sym} 620 280 0 1 {name=l29 lab=gsr}
C {lab_pin.sym} 620 250 0 1 {name=l30 lab=gsr}
T {replica follower, body at source in an isolated p-well} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 250 0 0 {name=M6 L=0.5 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 220 0 1 {name=l31 lab=vbat}
C {lab_pin.sym} 880 250 0 0 {name=l32 lab=ictl}
C {lab_pin.sym} 920 280 0 1 {name=l33 lab=gs}
C {lab_pin.sym} 920 250 0 1 {name=l34 lab=gs}
T {driver follower, twice M5 at twice its current, so no shift between them} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=M7 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 1 {name=l35 lab=ibias}
C {lab_pin.sym} 1180 250 0 0 {name=l36 lab=ibias}
C {lab_pin.sym} 1220 280 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1220 250 0 1 {name=l38 lab=vss}
T {ibias diode} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 250 0 0 {name=M8 L=2 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 220 0 1 {name=l39 lab=gsr}
C {lab_pin.sym} 1480 250 0 0 {name=l40 lab=ibias}
C {lab_pin.sym} 1520 280 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1520 250 0 1 {name=l42 lab=vss}
T {50 uA} 1540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M9 L=2 W=2 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l43 lab=gs}
C {lab_pin.sym} -20 500 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 20 530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l46 lab=vss}
T {100 uA, gate pole above 20 MHz at -15 dBm} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 500 0 0 {name=M10 L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l47 lab=ictl}
C {lab_pin.sym} 280 500 0 0 {name=l48 lab=ibias}
C {lab_pin.sym} 320 530 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 320 500 0 1 {name=l50 lab=vss}
T {0.3 uA bleed, discharges ictl at zero control current} 340 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 500 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l51 lab=ictl}
C {lab_pin.sym} 580 500 0 0 {name=l52 lab=off}
C {lab_pin.sym} 620 530 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 620 500 0 1 {name=l54 lab=vss}
T {empties ictl while fwd_en is low, so the follower does not drive the clamped gates} 640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=R3 W=1.41 L=16.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 470 0 1 {name=l55 lab=gs}
C {lab_pin.sym} 900 530 0 1 {name=l56 lab=gp}
C {lab_pin.sym} 880 500 0 0 {name=l57 lab=vss}
T {4 kohm, 0.4 dB of RF loss from the 200 ohm input} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 500 0 0 {name=R4 W=1.41 L=16.15 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 1 {name=l58 lab=gs}
C {lab_pin.sym} 1200 530 0 1 {name=l59 lab=gn}
C {lab_pin.sym} 1180 500 0 0 {name=l60 lab=vss}
T {matches R3} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 500 0 0 {name=C3 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 470 0 1 {name=l61 lab=cz}
C {lab_pin.sym} 1500 530 0 1 {name=l62 lab=vss}
T {replica loop compensation} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=R5 W=1.41 L=20.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 1 {name=l63 lab=ictl}
C {lab_pin.sym} 0 780 0 1 {name=l64 lab=cz}
C {lab_pin.sym} -20 750 0 0 {name=l65 lab=vss}
T {5 kohm lead zero, phase margin at full scale} 40 790 0 0 0.2 0.2 {}
C {capa.sym} 300 750 0 0 {name=Cwire_ictl value=30f m=1}
C {lab_pin.sym} 300 720 0 1 {name=l66 lab=ictl}
C {lab_pin.sym} 300 780 0 1 {name=l67 lab=vss}
T {estimated wire load} 340 790 0 0 0.2 0.2 {}
C {capa.sym} 600 750 0 0 {name=Cwire_gs value=50f m=1}
C {lab_pin.sym} 600 720 0 1 {name=l68 lab=gs}
C {lab_pin.sym} 600 780 0 1 {name=l69 lab=vss}
T {estimated wire load} 640 790 0 0 0.2 0.2 {}
C {capa.sym} 900 750 0 0 {name=Cwire_gsr value=20f m=1}
C {lab_pin.sym} 900 720 0 1 {name=l70 lab=gsr}
C {lab_pin.sym} 900 780 0 1 {name=l71 lab=vss}
T {estimated wire load} 940 790 0 0 0.2 0.2 {}
