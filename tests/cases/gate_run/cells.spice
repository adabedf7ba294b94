* four fingers of 4 by 1 um: two on the rf gate, one on the reference gate, one dummy
.subckt core vdd vss rfout vout
X1 vout xdet_grf vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X2 vss xdet_grf vout vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29
+ w=4 l=1
X3 vout xdet_gref vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1 m=2
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
X5 vout vss vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X6 rfout xdet_grf sky130_fd_pr__cap_mim_m3_1 l=8.05 w=8.05
.ends
