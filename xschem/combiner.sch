v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vbat}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=dpa}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=dna}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=dpb}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=dnb}
C {opin.sym} -400 -220 0 0 {name=p7 lab=rfout}
C {ind.sym} 0 0 0 0 {name=La1 value=15.2632n m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=dpa}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=a1}
C {res.sym} 300 0 0 0 {name=Ra1 value=20.499 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l3 lab=a1}
C {lab_pin.sym} 300 30 0 1 {name=l4 lab=vbat}
C {ind.sym} 600 0 0 0 {name=La2 value=15.2632n m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=vbat}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=a2}
C {res.sym} 900 0 0 0 {name=Ra2 value=20.499 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l7 lab=a2}
C {lab_pin.sym} 900 30 0 1 {name=l8 lab=dna}
C {ind.sym} 1200 0 0 0 {name=Las value=6.2000n m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1200 30 0 1 {name=l10 lab=as}
C {res.sym} 1500 0 0 0 {name=Ras value=4.383 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l11 lab=as}
C {lab_pin.sym} 1500 30 0 1 {name=l12 lab=mid}
C {ind.sym} 0 250 0 0 {name=Lb1 value=15.2632n m=1}
C {lab_pin.sym} 0 220 0 1 {name=l13 lab=dpb}
C {lab_pin.sym} 0 280 0 1 {name=l14 lab=b1}
C {res.sym} 300 250 0 0 {name=Rb1 value=20.499 m=1}
C {lab_pin.sym} 300 220 0 1 {name=l15 lab=b1}
C {lab_pin.sym} 300 280 0 1 {name=l16 lab=vbat}
C {ind.sym} 600 250 0 0 {name=Lb2 value=15.2632n m=1}
C {lab_pin.sym} 600 220 0 1 {name=l17 lab=vbat}
C {lab_pin.sym} 600 280 0 1 {name=l18 lab=b2}
C {res.sym} 900 250 0 0 {name=Rb2 value=20.499 m=1}
C {lab_pin.sym} 900 220 0 1 {name=l19 lab=b2}
C {lab_pin.sym} 900 280 0 1 {name=l20 lab=dnb}
C {ind.sym} 1200 250 0 0 {name=Lbs value=6.2000n m=1}
C {lab_pin.sym} 1200 220 0 1 {name=l21 lab=mid}
C {lab_pin.sym} 1200 280 0 1 {name=l22 lab=bs}
C {res.sym} 1500 250 0 0 {name=Rbs value=4.383 m=1}
C {lab_pin.sym} 1500 220 0 1 {name=l23 lab=bs}
C {lab_pin.sym} 1500 280 0 1 {name=l24 lab=sec}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 500 0 0 {name=C1 model=cap_mim_m3_1 W=35.0 L=35.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l25 lab=sec}
C {lab_pin.sym} 0 530 0 1 {name=l26 lab=rfout}
T {series tuning of both secondaries} 40 540 0 0 0.2 0.2 {}
C {capa.sym} 300 500 0 0 {name=Cwire_rfout value=100f m=1}
C {lab_pin.sym} 300 470 0 1 {name=l27 lab=rfout}
C {lab_pin.sym} 300 530 0 1 {name=l28 lab=vss}
T {estimated wire load} 340 540 0 0 0.2 0.2 {}
C {capa.sym} 600 500 0 0 {name=Cwire_mid value=50f m=1}
C {lab_pin.sym} 600 470 0 1 {name=l29 lab=mid}
C {lab_pin.sym} 600 530 0 1 {name=l30 lab=vss}
T {estimated wire load} 640 540 0 0 0.2 0.2 {}
T {transformer model: every winding Q = 8 at 900 MHz by series R, primary to secondary k = 0.7} -400 -700 0 0 0.3 0.3 {}
T {primary 58 nH end to end as two halves coupled by 0.9, secondary 6.2 nH} -400 -660 0 0 0.3 0.3 {}
C {code_shown.sym} -400 850 0 0 {name=s1 only_toplevel=false value="Ka0 La1 La2 0.9000
Ka1 La1 Las 0.6823
Ka2 La2 Las 0.6823
Kb0 Lb1 Lb2 0.9000
Kb1 Lb1 Lbs 0.6823
Kb2 Lb2 Lbs 0.6823"}
