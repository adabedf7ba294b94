v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=summ}
C {opin.sym} -400 -440 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -400 0 0 {name=p5 lab=vpark}
C {ipin.sym} -400 -360 0 0 {name=p6 lab=park}
C {iopin.sym} -400 -320 0 0 {name=p7 lab=ibias}
T {bias} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=ibias}
T {10 uA diode, unit 8/2} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MB1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 340 30 0 1 {name=l8 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=nbias}
C {lab_pin.sym} 660 30 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=MB3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 980 30 0 1 {name=l16 lab=vcn}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=MB4 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=vcn}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=vcn}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=cascn}
T {density of the bottom cascodes} 1330 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RB1 W=0.69 L=104 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l21 lab=cascn}
C {lab_pin.sym} 1600 30 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l23 lab=vss}
T {50 kohm, 0.5 V under the cascodes, room for RM1 and RM2} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MB5 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 20 220 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 190 0 1 {name=l26 lab=vcp}
C {lab_pin.sym} 20 250 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=MB6 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l28 lab=vcp}
C {lab_pin.sym} 340 220 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 340 190 0 1 {name=l30 lab=cascp}
C {lab_pin.sym} 340 250 0 1 {name=l31 lab=vcp}
T {density of the top cascodes} 370 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 220 0 0 {name=RB2 W=0.69 L=152 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 190 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 640 250 0 1 {name=l33 lab=cascp}
C {lab_pin.sym} 620 220 0 0 {name=l34 lab=vss}
T {73 kohm, 0.73 V over the cascodes, room for RT1 and RT2} 670 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=MB7 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 220 0 0 {name=l35 lab=ibias}
C {lab_pin.sym} 980 220 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 980 190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 980 250 0 1 {name=l38 lab=vswitch}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=MB8 L=2 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 220 0 0 {name=l39 lab=vswitch}
C {lab_pin.sym} 1300 220 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1300 190 0 1 {name=l41 lab=vswitch}
C {lab_pin.sym} 1300 250 0 1 {name=l42 lab=swdrop}
T {n pair replica at its own density} 1330 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 220 0 0 {name=RB3 W=0.69 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 190 0 1 {name=l43 lab=swdrop}
C {lab_pin.sym} 1600 250 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l45 lab=vss}
T {6 kohm} 1630 210 0 0 0.2 0.2 {}
T {complementary input pair} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MNT L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 440 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 340 440 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 340 410 0 1 {name=l48 lab=tailn}
C {lab_pin.sym} 340 470 0 1 {name=l49 lab=vss}
T {40 uA} 370 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=MN1 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 440 0 0 {name=l50 lab=inm}
C {lab_pin.sym} 660 440 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 660 410 0 1 {name=l52 lab=fold1}
C {lab_pin.sym} 660 470 0 1 {name=l53 lab=tailn}
T {area for offset: 32/2 halves the pair's share of the loop offset at the 1.45 V of calibration; carries the input above 0.9 V; four fingers share their drains} 690 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MN2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 440 0 0 {name=l54 lab=inp}
C {lab_pin.sym} 980 440 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 980 410 0 1 {name=l56 lab=fold2}
C {lab_pin.sym} 980 470 0 1 {name=l57 lab=tailn}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=MPT L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 440 0 0 {name=l58 lab=ibias}
C {lab_pin.sym} 1300 440 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1300 410 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1300 470 0 1 {name=l61 lab=tailp}
T {40 uA} 1330 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 440 0 0 {name=MP1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 440 0 0 {name=l62 lab=inm}
C {lab_pin.sym} 1620 440 0 1 {name=l63 lab=tailp}
C {lab_pin.sym} 1620 410 0 1 {name=l64 lab=tailp}
C {lab_pin.sym} 1620 470 0 1 {name=l65 lab=sink1}
T {lvt so that a 0.6 V input fits at ss -40 C; two fingers halve the drain junction} 1650 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 660 0 0 {name=MP2 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l66 lab=inp}
C {lab_pin.sym} 20 660 0 1 {name=l67 lab=tailp}
C {lab_pin.sym} 20 630 0 1 {name=l68 lab=tailp}
C {lab_pin.sym} 20 690 0 1 {name=l69 lab=sink2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 660 0 0 {name=MPD L=2 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 660 0 0 {name=l70 lab=vswitch}
C {lab_pin.sym} 340 660 0 1 {name=l71 lab=tailp}
C {lab_pin.sym} 340 630 0 1 {name=l72 lab=tailp}
C {lab_pin.sym} 340 690 0 1 {name=l73 lab=vss}
T {steers the p tail away once the n pair is on, holding gm within 1.5:1} 370 650 0 0 0.2 0.2 {}
T {folded cascode} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=MT1 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 880 0 0 {name=l74 lab=pbiast}
C {lab_pin.sym} 340 880 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 340 850 0 1 {name=l76 lab=st1}
C {lab_pin.sym} 340 910 0 1 {name=l77 lab=fold1}
T {50 uA; RT1 and RT2 drop 0.15 V and halve its share of the offset} 370 870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=MT2 L=2 W=40 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 880 0 0 {name=l78 lab=pbiast}
C {lab_pin.sym} 660 880 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 660 850 0 1 {name=l80 lab=st2}
C {lab_pin.sym} 660 910 0 1 {name=l81 lab=fold2}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=MTC1 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 880 0 0 {name=l82 lab=vcp}
C {lab_pin.sym} 980 880 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 980 850 0 1 {name=l84 lab=fold1}
C {lab_pin.sym} 980 910 0 1 {name=l85 lab=mirror}
C {sky130_fd_pr/pfet_01v8.sym} 1280 880 0 0 {name=MTC2 L=0.35 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 880 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 1300 880 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1300 850 0 1 {name=l88 lab=fold2}
C {lab_pin.sym} 1300 910 0 1 {name=l89 lab=stage1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 880 0 0 {name=MBC1 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 880 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1620 880 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1620 850 0 1 {name=l92 lab=mirror}
C {lab_pin.sym} 1620 910 0 1 {name=l93 lab=sink1}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MBC2 L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 20 1100 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 20 1070 0 1 {name=l96 lab=stage1}
C {lab_pin.sym} 20 1130 0 1 {name=l97 lab=sink2}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=MM1 L=1.4 W=11.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1100 0 0 {name=l98 lab=mirror}
C {lab_pin.sym} 340 1100 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 340 1070 0 1 {name=l100 lab=sink1}
C {lab_pin.sym} 340 1130 0 1 {name=l101 lab=sm1}
T {RM1 and RM2 take most of its offset; CM1 and CM2 bypass them so that the mirror pole stays} 370 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=MM2 L=1.4 W=11.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1100 0 0 {name=l102 lab=mirror}
C {lab_pin.sym} 660 1100 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 660 1070 0 1 {name=l104 lab=sink2}
C {lab_pin.sym} 660 1130 0 1 {name=l105 lab=sm2}
T {output stage} 0 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1320 0 0 {name=MO L=0.3 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1320 0 0 {name=l106 lab=stage1}
C {lab_pin.sym} 340 1320 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 340 1290 0 1 {name=l108 lab=vctrl}
C {lab_pin.sym} 340 1350 0 1 {name=l109 lab=vss}
T {gm sets the second pole} 370 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1320 0 0 {name=MOL L=2 W=128 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 0 {name=l110 lab=ibias}
C {lab_pin.sym} 660 1320 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 660 1290 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 660 1350 0 1 {name=l113 lab=vctrl}
T {160 uA} 690 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1320 0 0 {name=RZ W=1.41 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1290 0 1 {name=l114 lab=stage1}
C {lab_pin.sym} 960 1350 0 1 {name=l115 lab=zero}
C {lab_pin.sym} 940 1320 0 0 {name=l116 lab=vss}
T {2.8 kohm, zero in the left half plane for the larger CC} 990 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 1320 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l117 lab=zero}
C {lab_pin.sym} 1280 1350 0 1 {name=l118 lab=vctrl}
T {Miller, 0.53 pF: the 32/2 pair raises the first stage gm, and with 0.3 pF and 3.7 kohm it had 43 degrees at ss_cold} 1310 1310 0 0 0.2 0.2 {}
T {park switches} 0 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1540 0 0 {name=S1N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1540 0 0 {name=l119 lab=parkb}
C {lab_pin.sym} 340 1540 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 340 1510 0 1 {name=l121 lab=vref}
C {lab_pin.sym} 340 1570 0 1 {name=l122 lab=inp}
T {lvt and wide, in the loop; must stay low ohm at mid rail at ss -40 C} 370 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1540 0 0 {name=S1P L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1540 0 0 {name=l123 lab=park}
C {lab_pin.sym} 660 1540 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 660 1510 0 1 {name=l125 lab=inp}
C {lab_pin.sym} 660 1570 0 1 {name=l126 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1540 0 0 {name=S3N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1540 0 0 {name=l127 lab=parkb}
C {lab_pin.sym} 980 1540 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 980 1510 0 1 {name=l129 lab=summ}
C {lab_pin.sym} 980 1570 0 1 {name=l130 lab=inm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1540 0 0 {name=S3P L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1540 0 0 {name=l131 lab=park}
C {lab_pin.sym} 1300 1540 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 1300 1510 0 1 {name=l133 lab=inm}
C {lab_pin.sym} 1300 1570 0 1 {name=l134 lab=summ}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1540 0 0 {name=S2N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1540 0 0 {name=l135 lab=park}
C {lab_pin.sym} 1620 1540 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1620 1510 0 1 {name=l137 lab=vpark}
C {lab_pin.sym} 1620 1570 0 1 {name=l138 lab=inp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1760 0 0 {name=S2P L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1760 0 0 {name=l139 lab=parkb}
C {lab_pin.sym} 20 1760 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 20 1730 0 1 {name=l141 lab=inp}
C {lab_pin.sym} 20 1790 0 1 {name=l142 lab=vpark}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1760 0 0 {name=S4N L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 1760 0 0 {name=l143 lab=park}
C {lab_pin.sym} 340 1760 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 340 1730 0 1 {name=l145 lab=vctrl}
C {lab_pin.sym} 340 1790 0 1 {name=l146 lab=inm}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 1760 0 0 {name=S4P L=0.35 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1760 0 0 {name=l147 lab=parkb}
C {lab_pin.sym} 660 1760 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 660 1730 0 1 {name=l149 lab=inm}
C {lab_pin.sym} 660 1790 0 1 {name=l150 lab=vctrl}
C {sky130_fd_pr/nfet_01v8.sym} 960 1760 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1760 0 0 {name=l151 lab=park}
C {lab_pin.sym} 980 1760 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 980 1730 0 1 {name=l153 lab=parkb}
C {lab_pin.sym} 980 1790 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1760 0 0 {name=MIP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1760 0 0 {name=l155 lab=park}
C {lab_pin.sym} 1300 1760 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 1300 1730 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1300 1790 0 1 {name=l158 lab=parkb}
T {source degeneration} 0 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MBT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1980 0 0 {name=l159 lab=pbiast}
C {lab_pin.sym} 20 1980 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l161 lab=sbt}
C {lab_pin.sym} 20 2010 0 1 {name=l162 lab=pbiast}
T {diode for MT1 and MT2, at their density} 50 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 1980 0 0 {name=RBT W=1.41 L=71.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1950 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 320 2010 0 1 {name=l164 lab=sbt}
C {lab_pin.sym} 300 1980 0 0 {name=l165 lab=vss}
T {17 kohm, five times RT1} 350 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1980 0 0 {name=MB9 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1980 0 0 {name=l166 lab=nbias}
C {lab_pin.sym} 660 1980 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 660 1950 0 1 {name=l168 lab=pbiast}
C {lab_pin.sym} 660 2010 0 1 {name=l169 lab=vss}
T {10 uA} 690 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 1980 0 0 {name=RT1 W=5.73 L=58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 1950 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 960 2010 0 1 {name=l171 lab=st1}
C {lab_pin.sym} 940 1980 0 0 {name=l172 lab=vss}
T {3.3 kohm, wide so that its own mismatch stays small} 990 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1280 1980 0 0 {name=RT2 W=5.73 L=58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 1950 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1280 2010 0 1 {name=l174 lab=st2}
C {lab_pin.sym} 1260 1980 0 0 {name=l175 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RM1 W=2.85 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 1 {name=l176 lab=sm1}
C {lab_pin.sym} 0 2230 0 1 {name=l177 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l178 lab=vss}
T {3.5 kohm, 0.2 V at the 60 uA of a 0.6 V input} 30 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 2200 0 0 {name=RM2 W=2.85 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 2170 0 1 {name=l179 lab=sm2}
C {lab_pin.sym} 320 2230 0 1 {name=l180 lab=vss}
C {lab_pin.sym} 300 2200 0 0 {name=l181 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 2200 0 0 {name=CM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 2170 0 1 {name=l182 lab=sm1}
C {lab_pin.sym} 640 2230 0 1 {name=l183 lab=vss}
T {1.8 pF, corner near 25 MHz} 670 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2200 0 0 {name=CM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 2170 0 1 {name=l184 lab=sm2}
C {lab_pin.sym} 960 2230 0 1 {name=l185 lab=vss}
