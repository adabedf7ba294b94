andpowerloop model: V-to-I and forward law, steps of the control voltage with RF on
.include @HEADER@
.include @NETLIST@
.include @SOURCES@
.options klu

vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u
xrf rfinp rfinn rf_drive ratio=2.828 trf=0
rload rfout 0 50

* control voltage above the distributor's own vth: 150 ns with no current, 100 ns at full scale,
* then 50 ns steps down to about 2 uA. The steps go down because the forward path takes 100 ns or
* more to start from zero current at 2 to 4 uA. fwd_en falls at 850 ns.
vsweep sweep 0 0
vsteps steps 0 pwl(0 -0.1 150n -0.1 151n 1.1 250n 1.1 251n 0.85 300n 0.85 301n 0.65 350n 0.65
+ 351n 0.5 400n 0.5 401n 0.38 450n 0.38 451n 0.28 500n 0.28 501n 0.2 550n 0.2 551n 0.14 600n 0.14
+ 601n 0.1 650n 0.1 651n 0.07 700n 0.07 701n 0.045 750n 0.045 751n 0.03 800n 0.03 801n 0.02)
bctrl vctrl 0 v = v(vth) + v(steps) + v(sweep)
vfwd fwd_en 0 pwl(0 {vdd} 850n {vdd} 852n 0)

xdist vbat vdd 0 vctrl fwd_en iref vdd vdd vth ictla0 ictlb ibiasa ibiasb off distributor
vmeter ictla0 ictla 0
xbiasa vbat 0 rfinp rfinn ictla ibiasa off gpa gna biasgen
xbiasb vbat 0 rfinp rfinn ictlb ibiasb off gpb gnb biasgen
xdriva vbat 0 rfinp rfinn gpa gna off dpa dna driver
xdrivb vbat 0 rfinp rfinn gpb gnb off dpb dnb driver
xcomb vbat 0 dpa dna dpb dnb rfout combiner

.control
set wr_singlescale
set wr_vecnames
dc vsweep 0.05 1.35 0.02
let current = i(vmeter)
let vi = v(vctrl)
wrdata vtoi.dat vi current

* 16 points an RF period, as in the closed-loop run
save v(rfout) i(vmeter) v(gpa)
tran 69.4p 1100n 0 69.4p
let current = i(vmeter)
wrdata forward.dat v(rfout) current v(gpa)
.endc
.end
