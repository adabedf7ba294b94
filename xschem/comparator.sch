v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -480 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -440 0 0 {name=p4 lab=clk}
C {opin.sym} -400 -400 0 0 {name=p5 lab=q}
T {strongarm latch, evaluates while clk is high} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 340 0 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 340 -30 0 1 {name=l7 lab=di1}
C {lab_pin.sym} 340 30 0 1 {name=l8 lab=tail}
T {area for offset, nfet pair strongest near the 1.4 V reset level} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 660 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 660 -30 0 1 {name=l11 lab=di2}
C {lab_pin.sym} 660 30 0 1 {name=l12 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l13 lab=outp}
C {lab_pin.sym} 980 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 980 -30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 980 30 0 1 {name=l16 lab=di1}
T {longer than minimum for offset} 1010 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 0 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 1300 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1300 -30 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 1300 30 0 1 {name=l20 lab=di2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 1620 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l24 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 20 220 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 190 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l28 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 220 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 340 220 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 340 190 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 340 250 0 1 {name=l32 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 660 220 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 660 190 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 660 250 0 1 {name=l36 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 220 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 980 220 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 980 190 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 980 250 0 1 {name=l40 lab=di1}
T {precharges the pair drains to clear memory of the last decision} 1010 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 220 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1300 220 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1300 190 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1300 250 0 1 {name=l44 lab=di2}
T {buffers} 0 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 440 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 340 440 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 340 410 0 1 {name=l47 lab=setn}
C {lab_pin.sym} 340 470 0 1 {name=l48 lab=vss}
T {equal loads on outp and outn whatever the latch state} 370 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 440 0 0 {name=l49 lab=outn}
C {lab_pin.sym} 660 440 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 660 410 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 660 470 0 1 {name=l52 lab=setn}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 440 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 980 440 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 980 410 0 1 {name=l55 lab=resetn}
C {lab_pin.sym} 980 470 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 440 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 440 0 0 {name=l57 lab=outp}
C {lab_pin.sym} 1300 440 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1300 410 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1300 470 0 1 {name=l60 lab=resetn}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 440 0 0 {name=l61 lab=setn}
C {lab_pin.sym} 1620 440 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1620 410 0 1 {name=l63 lab=setb}
C {lab_pin.sym} 1620 470 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l65 lab=setn}
C {lab_pin.sym} 20 660 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l68 lab=setb}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 660 0 0 {name=l69 lab=resetn}
C {lab_pin.sym} 340 660 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 340 630 0 1 {name=l71 lab=resetb}
C {lab_pin.sym} 340 690 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 660 0 0 {name=M26 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 660 0 0 {name=l73 lab=resetn}
C {lab_pin.sym} 660 660 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 660 630 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 660 690 0 1 {name=l76 lab=resetb}
T {nand latch, set by outn low} 0 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 880 0 0 {name=l77 lab=setb}
C {lab_pin.sym} 340 880 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 340 850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 340 910 0 1 {name=l80 lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 880 0 0 {name=l81 lab=qb}
C {lab_pin.sym} 660 880 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 660 850 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 660 910 0 1 {name=l84 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 960 880 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 880 0 0 {name=l85 lab=setb}
C {lab_pin.sym} 980 880 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 980 850 0 1 {name=l87 lab=q}
C {lab_pin.sym} 980 910 0 1 {name=l88 lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 880 0 0 {name=l89 lab=qb}
C {lab_pin.sym} 1300 880 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1300 850 0 1 {name=l91 lab=set}
C {lab_pin.sym} 1300 910 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 880 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 880 0 0 {name=l93 lab=resetb}
C {lab_pin.sym} 1620 880 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1620 850 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1620 910 0 1 {name=l96 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l97 lab=q}
C {lab_pin.sym} 20 1100 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 20 1070 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l100 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1100 0 0 {name=l101 lab=resetb}
C {lab_pin.sym} 340 1100 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 340 1070 0 1 {name=l103 lab=qb}
C {lab_pin.sym} 340 1130 0 1 {name=l104 lab=reset}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1100 0 0 {name=l105 lab=q}
C {lab_pin.sym} 660 1100 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 660 1070 0 1 {name=l107 lab=reset}
C {lab_pin.sym} 660 1130 0 1 {name=l108 lab=vss}
