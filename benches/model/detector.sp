andpowerloop model: detector law and filter, RF steps from a 50 ohm source
.include @HEADER@
.include @NETLIST@
.include @SOURCES@
.options klu

vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* amplitude at rfout about 3 dB a step, from -20.5 to +13 dBm, 50 ns each
bsource source 0 v = 2 * sin(2 * pi * 900e6 * time) * pwl(time, 0, 0, 20n, 0, 21n, 0.03, 70n, 0.03,
+ 71n, 0.045, 120n, 0.045, 121n, 0.065, 170n, 0.065, 171n, 0.1, 220n, 0.1, 221n, 0.14, 270n, 0.14,
+ 271n, 0.2, 320n, 0.2, 321n, 0.28, 370n, 0.28, 371n, 0.4, 420n, 0.4, 421n, 0.56, 470n, 0.56,
+ 471n, 0.75, 520n, 0.75, 521n, 0.9, 570n, 0.9, 571n, 1.05, 620n, 1.05, 621n, 1.2, 670n, 1.2,
+ 671n, 1.4, 720n, 1.4)
rsource source rfout 50
rload rfout 0 50

* set level at zero, trim at the reset code, integrator parked as it loads vdet in a burst
vhalf half 0 0
xset vsetp vsetn vcm half set_level
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalfstep halfstep 0 0
vrst rst 0 0
vpark park 0 {vdd}
vstrobe strobe 0 0
vfwd fwd_en 0 0

xdet vdd 0 rfout vsetp vsetn vcm vdet vrep ibdet t0 t1 t2 t3 t4 t5 halfstep detcore
xamp vdd 0 vdet vrep vctrl vref rst park vth ibamp vsetp vsetn erramp
xcmp vdd 0 vctrl vref strobe cmp comparator
xdist vbat vdd 0 vctrl fwd_en iref ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor
rctla ictla 0 1meg
rctlb ictlb 0 1meg
rbiasa ibiasa 0 100k
rbiasb ibiasb 0 100k

* 16 points an RF period, the ceiling of the closed-loop run. The detector output depends on the
* step (7% more at -10 dBm with 32 points), and both runs must see the same detector.
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vdet) v(vrep)
tran 69.4p 720n 0 69.4p
let difference = v(vdet) - v(vrep)
wrdata detector.dat v(rfout) difference
.endc
.end
