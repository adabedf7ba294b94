v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=rfout}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=vsetp}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=vsetn}
C {opin.sym} -600 -250 0 0 {name=p6 lab=vcm}
C {opin.sym} -600 -220 0 0 {name=p7 lab=vdet}
C {opin.sym} -600 -190 0 0 {name=p8 lab=vrep}
T {constant-gm bias} -400 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=MB1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -430 0 1 {name=l1 lab=nb1}
C {lab_pin.sym} -380 -370 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -420 -400 0 0 {name=l3 lab=nb1}
C {lab_pin.sym} -380 -400 0 1 {name=l4 lab=vss}
T {core reference device} -340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=MB2 L=1 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -180 -370 0 1 {name=l6 lab=ns}
C {lab_pin.sym} -220 -400 0 0 {name=l7 lab=nb1}
C {lab_pin.sym} -180 -400 0 1 {name=l8 lab=vss}
T {8:1 core} -140 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 -250 0 0 {name=RS W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -280 0 1 {name=l9 lab=ns}
C {lab_pin.sym} -200 -220 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -220 -250 0 0 {name=l11 lab=vss}
T {sets the pair overdrive} -180 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -700 0 0 {name=PB1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 -730 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} -380 -670 0 1 {name=l13 lab=nb1}
C {lab_pin.sym} -420 -700 0 0 {name=l14 lab=pb}
C {lab_pin.sym} -380 -700 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -700 0 0 {name=PB2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -730 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} -180 -670 0 1 {name=l17 lab=pb}
C {lab_pin.sym} -220 -700 0 0 {name=l18 lab=pb}
C {lab_pin.sym} -180 -700 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=PB3 L=2 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 20 -670 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} -20 -700 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 20 -700 0 1 {name=l23 lab=vdd}
T {6x core current} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MD L=1 W=50 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l24 lab=vcm}
C {lab_pin.sym} 20 -370 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -20 -400 0 0 {name=l26 lab=vcm}
C {lab_pin.sym} 20 -400 0 1 {name=l27 lab=vss}
T {half a pair device, same density} 60 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=PS1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 220 -670 0 1 {name=l29 lab=su}
C {lab_pin.sym} 180 -700 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 220 -700 0 1 {name=l31 lab=vdd}
T {weak start-up pull-up} 260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=MS1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l32 lab=su}
C {lab_pin.sym} 220 -370 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 180 -400 0 0 {name=l34 lab=nb1}
C {lab_pin.sym} 220 -400 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l36 lab=pb}
C {lab_pin.sym} 420 -370 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 380 -400 0 0 {name=l38 lab=su}
C {lab_pin.sym} 420 -400 0 1 {name=l39 lab=vss}
T {off once nb1 is up} 460 -420 0 0 0.2 0.2 {}
T {replica network, r = 1/4 from equal units} -400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 0 0 0 {name=RA1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 -30 0 1 {name=l40 lab=vsetp}
C {lab_pin.sym} -400 30 0 1 {name=l41 lab=ra1}
C {lab_pin.sym} -420 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 0 0 0 {name=RA2 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -30 0 1 {name=l43 lab=ra1}
C {lab_pin.sym} -300 30 0 1 {name=l44 lab=ra2}
C {lab_pin.sym} -320 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 0 0 0 {name=RA3 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -30 0 1 {name=l46 lab=ra2}
C {lab_pin.sym} -200 30 0 1 {name=l47 lab=gp}
C {lab_pin.sym} -220 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 0 0 0 {name=RB1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -30 0 1 {name=l49 lab=gp}
C {lab_pin.sym} -100 30 0 1 {name=l50 lab=vcm}
C {lab_pin.sym} -120 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RB2 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l52 lab=vcm}
C {lab_pin.sym} 0 30 0 1 {name=l53 lab=gn}
C {lab_pin.sym} -20 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RA4 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 1 {name=l55 lab=gn}
C {lab_pin.sym} 100 30 0 1 {name=l56 lab=ra3}
C {lab_pin.sym} 80 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RA5 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l58 lab=ra3}
C {lab_pin.sym} 200 30 0 1 {name=l59 lab=ra4}
C {lab_pin.sym} 180 0 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RA6 W=1.41 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l61 lab=ra4}
C {lab_pin.sym} 300 30 0 1 {name=l62 lab=vsetn}
C {lab_pin.sym} 280 0 0 0 {name=l63 lab=vss}
T {detector gate network from the set-level midpoint, same ratio as the replica network} -400 150 0 0 0.2 0.2 {}
T {quarter-value units keep the rf gate dc resistance near 3k, because a high one turns the simulator charge error on the gate into a detector offset} -400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 250 0 0 {name=RDP1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -400 220 0 1 {name=l64 lab=vsetp}
C {lab_pin.sym} -400 280 0 1 {name=l65 lab=dp0}
C {lab_pin.sym} -420 250 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 250 0 0 {name=RDP2 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -300 220 0 1 {name=l67 lab=dp0}
C {lab_pin.sym} -300 280 0 1 {name=l68 lab=dp1}
C {lab_pin.sym} -320 250 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 250 0 0 {name=RDP3 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -200 220 0 1 {name=l70 lab=dp1}
C {lab_pin.sym} -200 280 0 1 {name=l71 lab=dp2}
C {lab_pin.sym} -220 250 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 250 0 0 {name=RDP4 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -100 220 0 1 {name=l73 lab=dp2}
C {lab_pin.sym} -100 280 0 1 {name=l74 lab=dp3}
C {lab_pin.sym} -120 250 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 250 0 0 {name=RDP5 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 220 0 1 {name=l76 lab=dp3}
C {lab_pin.sym} 0 280 0 1 {name=l77 lab=dp4}
C {lab_pin.sym} -20 250 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 250 0 0 {name=RDP6 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 100 220 0 1 {name=l79 lab=dp4}
C {lab_pin.sym} 100 280 0 1 {name=l80 lab=gd}
C {lab_pin.sym} 80 250 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 400 0 0 {name=RDN1 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -400 370 0 1 {name=l82 lab=vsetn}
C {lab_pin.sym} -400 430 0 1 {name=l83 lab=dn0}
C {lab_pin.sym} -420 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -300 400 0 0 {name=RDN2 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -300 370 0 1 {name=l85 lab=dn0}
C {lab_pin.sym} -300 430 0 1 {name=l86 lab=dn1}
C {lab_pin.sym} -320 400 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 400 0 0 {name=RDN3 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -200 370 0 1 {name=l88 lab=dn1}
C {lab_pin.sym} -200 430 0 1 {name=l89 lab=dn2}
C {lab_pin.sym} -220 400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 400 0 0 {name=RDN4 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} -100 370 0 1 {name=l91 lab=dn2}
C {lab_pin.sym} -100 430 0 1 {name=l92 lab=dn3}
C {lab_pin.sym} -120 400 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 400 0 0 {name=RDN5 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 0 370 0 1 {name=l94 lab=dn3}
C {lab_pin.sym} 0 430 0 1 {name=l95 lab=dn4}
C {lab_pin.sym} -20 400 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=RDN6 W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 100 370 0 1 {name=l97 lab=dn4}
C {lab_pin.sym} 100 430 0 1 {name=l98 lab=gd}
C {lab_pin.sym} 80 400 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 250 0 0 {name=RDB W=1.41 L=20 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 300 220 0 1 {name=l100 lab=gd}
C {lab_pin.sym} 300 280 0 1 {name=l101 lab=vcm}
C {lab_pin.sym} 280 250 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 250 0 0 {name=RI1 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 1 {name=l103 lab=gd}
C {lab_pin.sym} 400 280 0 1 {name=l104 lab=grf}
C {lab_pin.sym} 380 250 0 0 {name=l105 lab=vss}
T {dc path of the rf gate} 420 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 250 0 0 {name=RI2 W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 220 0 1 {name=l106 lab=gd}
C {lab_pin.sym} 500 280 0 1 {name=l107 lab=gref}
C {lab_pin.sym} 480 250 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 250 0 0 {name=CD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l109 lab=gd}
C {lab_pin.sym} 600 280 0 1 {name=l110 lab=vss}
T {rf ground of gd} 620 230 0 0 0.2 0.2 {}
T {divider a = 0.25 with the gate capacitance, from equal 8.05 um units, 6 to 14 as drawn} -400 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 700 0 0 {name=C1 model=cap_mim_m3_1 W=8.05 L=8.05 MF=6 spiceprefix=X}
C {lab_pin.sym} -400 670 0 1 {name=l111 lab=rfout}
C {lab_pin.sym} -400 730 0 1 {name=l112 lab=grf}
C {sky130_fd_pr/cap_mim_m3_1.sym} -250 700 0 0 {name=C2 model=cap_mim_m3_1 W=8.05 L=8.05 MF=14 spiceprefix=X}
C {lab_pin.sym} -250 670 0 1 {name=l113 lab=grf}
C {lab_pin.sym} -250 730 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 700 0 0 {name=C3 model=cap_mim_m3_1 W=8.05 L=8.05 MF=6 spiceprefix=X}
C {lab_pin.sym} -100 670 0 1 {name=l115 lab=vss}
C {lab_pin.sym} -100 730 0 1 {name=l116 lab=gref}
T {equal to C1, top plate grounded} -80 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 700 0 0 {name=C4 model=cap_mim_m3_1 W=8.05 L=8.05 MF=14 spiceprefix=X}
C {lab_pin.sym} 50 670 0 1 {name=l117 lab=gref}
C {lab_pin.sym} 50 730 0 1 {name=l118 lab=vss}
T {pairs: W L for offset sigma, density for the square law} -400 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 1000 0 0 {name=M1 L=1 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 970 0 1 {name=l119 lab=vdet}
C {lab_pin.sym} -380 1030 0 1 {name=l120 lab=vss}
C {lab_pin.sym} -420 1000 0 0 {name=l121 lab=grf}
C {lab_pin.sym} -380 1000 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 1000 0 0 {name=M2 L=1 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 970 0 1 {name=l123 lab=vdet}
C {lab_pin.sym} -180 1030 0 1 {name=l124 lab=vss}
C {lab_pin.sym} -220 1000 0 0 {name=l125 lab=gref}
C {lab_pin.sym} -180 1000 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M3 L=1 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l127 lab=vrep}
C {lab_pin.sym} 20 1030 0 1 {name=l128 lab=vss}
C {lab_pin.sym} -20 1000 0 0 {name=l129 lab=gp}
C {lab_pin.sym} 20 1000 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=M4 L=1 W=100 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l131 lab=vrep}
C {lab_pin.sym} 220 1030 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 180 1000 0 0 {name=l133 lab=gn}
C {lab_pin.sym} 220 1000 0 1 {name=l134 lab=vss}
T {loads: RX raises the drop to 0.33 V without more pair current} -400 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -400 1300 0 0 {name=RL1 W=5.73 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -400 1270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} -400 1330 0 1 {name=l136 lab=vdet}
C {lab_pin.sym} -420 1300 0 0 {name=l137 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -250 1300 0 0 {name=RL2 W=5.73 L=35 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 1270 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} -250 1330 0 1 {name=l139 lab=vrep}
C {lab_pin.sym} -270 1300 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 1300 0 0 {name=RX1 W=1.41 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 1270 0 1 {name=l141 lab=vdet}
C {lab_pin.sym} -100 1330 0 1 {name=l142 lab=vss}
C {lab_pin.sym} -120 1300 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 50 1300 0 0 {name=RX2 W=1.41 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 1270 0 1 {name=l144 lab=vrep}
C {lab_pin.sym} 50 1330 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 30 1300 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1300 0 0 {name=CF1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1270 0 1 {name=l147 lab=vdet}
C {lab_pin.sym} 200 1330 0 1 {name=l148 lab=vss}
T {pole near 55 MHz} 220 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 1300 0 0 {name=CF2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 350 1270 0 1 {name=l149 lab=vrep}
C {lab_pin.sym} 350 1330 0 1 {name=l150 lab=vss}
