andpowerloop forward path: replica loop steps with RF on, output with fwd_en low through the level shifter
.include sources.spice
.param vdd=1.8 vbat=3.6
.param ilo=3u ihi=100u imid=10u

vbatsrc vbat 0 {vbat}
vddsrc vdd 0 {vdd}
iref vdd iref 10u
ibiasa vbat ibiasa 10u
ibiasb vbat ibiasb 10u

* drive and load
xrf rfinp rfinn rf_drive ratio=2.828 trf=0
rload rfout 0 50

* 10% steps at the -15 dBm current of ss_hot and at full scale, then fwd_en low and back
ictla vbat ictla pwl(0 0 1n 0 3n {ilo} 450n {ilo} 451n {1.1*ilo} 650n {1.1*ilo} 652n {ihi}
+ 850n {ihi} 851n {1.1*ihi} 1000n {1.1*ihi} 1002n 0 1250n 0 1252n {imid})
ictlb vbat ictlb pwl(0 0 1n 0 3n {ilo} 450n {ilo} 451n {1.1*ilo} 650n {1.1*ilo} 652n {ihi}
+ 850n {ihi} 851n {1.1*ihi} 1000n {1.1*ihi} 1002n 0 1250n 0 1252n {imid})
vfwd fwd_en 0 pwl(0 {vdd} 1000n {vdd} 1002n 0 1250n 0 1252n {vdd})

* off comes from fwd_en through the distributor's level shifter; its control outputs stay at zero
bctrl vctrl 0 v = v(vth) - 0.1
xdist vbat vdd 0 vctrl fwd_en iref vdd vdd vth idla idlb ibiasidla ibiasidlb off distributor
ridla idla 0 1meg
ridlb idlb 0 1meg
ribiasidla ibiasidla 0 100k
ribiasidlb ibiasidlb 0 100k

xbiasa vbat 0 rfinp rfinn ictla ibiasa off gpa gna biasgen
xbiasb vbat 0 rfinp rfinn ictlb ibiasb off gpb gnb biasgen
xdriva vbat 0 rfinp rfinn gpa gna off dpa dna driver
xdrivb vbat 0 rfinp rfinn gpb gnb off dpb dnb driver
xcomb vbat 0 dpa dna dpb dnb rfout combiner

.options num_threads=1
.tran 10p 1450n 0 20p
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xbiasa.grp) v(xbiasa.grn) v(gpa)
run
wrdata biasgen.dat v(rfout) v(xbiasa.grp) v(xbiasa.grn) v(gpa)
.endc
.end
