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
C {ipin.sym} -400 -280 0 0 {name=p5 lab=gp}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=gn}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=off}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=dp}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=dn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.87 L=2.87 MF=112 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=rfinp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=gp}
T {input coupling, 112 units, one a finger} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.87 L=2.87 MF=112 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=rfinn}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=gn}
T {matches C1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=M1 L=0.5 W=350 nf=112 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l5 lab=sp}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 620 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {input pair, 112 fingers, +12.1 dBm at ss_hot and 3.0 V at full-scale current} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 0 0 0 {name=M2 L=0.5 W=350 nf=112 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=sn}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {matches M1} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=M3 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vcas}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=sp}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {cascode} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=M4 L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l17 lab=dn}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 1520 30 0 1 {name=l19 lab=sn}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=vss}
T {matches M3} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 250 0 0 {name=M5 L=0.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l21 lab=gp}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=clamp_gate}
C {lab_pin.sym} 20 280 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 250 0 1 {name=l24 lab=vss}
T {gate clamp while fwd_en is low} 40 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 250 0 0 {name=M6 L=0.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 220 0 1 {name=l25 lab=gn}
C {lab_pin.sym} 280 250 0 0 {name=l26 lab=clamp_gate}
C {lab_pin.sym} 320 280 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 250 0 1 {name=l28 lab=vss}
T {matches M5} 340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 250 0 0 {name=R1 W=0.69 L=16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 1 {name=l29 lab=vbat}
C {lab_pin.sym} 600 280 0 1 {name=l30 lab=vcas}
C {lab_pin.sym} 580 250 0 0 {name=l31 lab=vss}
T {cascode gate 0.92 vbat, input devices out of triode at 3.0 V} 640 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 250 0 0 {name=R2 W=0.69 L=194 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 220 0 1 {name=l32 lab=vcas}
C {lab_pin.sym} 900 280 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 880 250 0 0 {name=l34 lab=vss}
T {divider about 100 kohm, 36 uA} 940 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=C3 model=cap_mim_m3_1 W=32 L=32 MF=2 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l35 lab=vcas}
C {lab_pin.sym} 1200 280 0 1 {name=l36 lab=vss}
T {4 pF cascode gate decoupling} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 250 0 0 {name=C4 model=cap_mim_m3_1 W=11.0 L=11.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l37 lab=dp}
C {lab_pin.sym} 1500 280 0 1 {name=l38 lab=dn}
T {drain tuning} 1540 290 0 0 0.2 0.2 {}
C {capa.sym} 0 500 0 0 {name=Cwire_dp value=50f m=1}
C {lab_pin.sym} 0 470 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 0 530 0 1 {name=l40 lab=vss}
T {estimated wire load} 40 540 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cwire_dn value=50f m=1}
C {lab_pin.sym} 300 470 0 1 {name=l41 lab=dn}
C {lab_pin.sym} 300 530 0 1 {name=l42 lab=vss}
T {estimated wire load} 340 540 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cwire_gp value=20f m=1}
C {lab_pin.sym} 600 470 0 1 {name=l43 lab=gp}
C {lab_pin.sym} 600 530 0 1 {name=l44 lab=vss}
T {estimated wire load} 640 540 0 0 0.2 0.2 {}
C {capa.sym} 900 500 0 0 {name=Cwire_gn value=20f m=1}
C {lab_pin.sym} 900 470 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 900 530 0 1 {name=l46 lab=vss}
T {estimated wire load} 940 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 750 0 0 {name=M10 L=0.5 W=56 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l48 lab=gp}
C {lab_pin.sym} -20 750 0 0 {name=l49 lab=shunt_gate}
C {lab_pin.sym} 20 780 0 1 {name=l50 lab=gn}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=vss}
T {gate-to-gate shunt. It conducts alike in both directions, so unlike a half-on clamp to vss it does not pump the gates up on the carrier} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 750 0 0 {name=R3 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 720 0 1 {name=l52 lab=off}
C {lab_pin.sym} 300 780 0 1 {name=l53 lab=shunt_gate}
C {lab_pin.sym} 280 750 0 0 {name=l54 lab=vss}
T {the shunt closes over about 10 ns, so the drive fades over several carrier periods. Clamps that close within one period cut the drive mid-cycle and kick the tank} 340 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 750 0 0 {name=R4 W=0.35 L=130 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 720 0 1 {name=l55 lab=shunt_gate}
C {lab_pin.sym} 600 780 0 1 {name=l56 lab=clamp_gate}
C {lab_pin.sym} 580 750 0 0 {name=l57 lab=vss}
T {clamps to vss close after the shunt} 640 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=M7 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l58 lab=vbat}
C {lab_pin.sym} -20 1000 0 0 {name=l59 lab=off}
C {lab_pin.sym} 20 1030 0 1 {name=l60 lab=offb}
C {lab_pin.sym} 20 1000 0 1 {name=l61 lab=vbat}
T {off inverted} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 1000 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 970 0 1 {name=l62 lab=offb}
C {lab_pin.sym} 280 1000 0 0 {name=l63 lab=off}
C {lab_pin.sym} 320 1030 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 320 1000 0 1 {name=l65 lab=vss}
T {matches M7} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1000 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l66 lab=shunt_gate}
C {lab_pin.sym} 580 1000 0 0 {name=l67 lab=offb}
C {lab_pin.sym} 620 1030 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l69 lab=vss}
T {fast release when fwd_en rises} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 1000 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 920 970 0 1 {name=l70 lab=clamp_gate}
C {lab_pin.sym} 880 1000 0 0 {name=l71 lab=offb}
C {lab_pin.sym} 920 1030 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 920 1000 0 1 {name=l73 lab=vss}
T {matches M9} 940 1040 0 0 0.2 0.2 {}
