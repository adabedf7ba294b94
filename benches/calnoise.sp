andpowerloop calibration decision noise at the decision bias point, RF off and the set level at zero
.include ../build/xschem/detcore.spice
.include ../build/xschem/erramp.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/distributor.spice
.include sources.spice
.param vdd=1.8 vbat=3.6
.options num_threads=1

* supplies and reference current
vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
iref vdd iref 10u

* RF off, set level at zero
rload rfout 0 50
vsetzero setzero 0 0
xset vsetp vsetn vcm setzero set_level

* search state: reset code 100000 with the half step on, integrator released, strobe low, forward path off
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 {vdd}
vrst rst 0 0
vpark park 0 0
vstrobe strobe 0 0
vfwd fwd_en 0 0

xdet vdd 0 rfout vsetp vsetn vcm vdet vrep ibdet t0 t1 t2 t3 t4 t5 half detcore
xamp vdd 0 vdet_amp vrep vctrl vref rst park vth ibamp vsetp vsetn erramp
xcmp vdd 0 vctrl vref strobe cmp comparator
xdist vbat vdd 0 vctrl fwd_en iref ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor

* the biasgens stand as sources at their input levels: nothing of theirs reaches vctrl, and their
* off switches are fully-on g5v0d10v5 nfets, whose negative thermal noise would void the total
vterma ictla 0 1
vtermb ictlb 0 1
vbiasa ibiasa 0 0.8
vbiasb ibiasb 0 0.8

* noise input in series with vdet
vin vdet_in vdet dc 0 ac 1

* the integrator has no dc level of its own: a noiseless servo holds vctrl at the reset level (vdet)
* and opens below 0.1 Hz
eservo vdet_amp vdet_in servo 0 1
eerror error 0 vdet vctrl 1
lservo error servo 1e9
rservo servo 0 1 noisy=0

* comparator input pair copied at the start of a decision: tail on, drains still at VDD, inputs at vref
ecm cmpcm 0 vref 0 1
vcin cmpin cmpcm dc 0 ac 1
vdrain1 vdd cmpd1 0
vdrain2 vdd cmpd2 0
xcmp1 cmpd1 cmpin cmptail 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xcmp2 cmpd2 cmpcm cmptail 0 sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1 m=1
xcmp0 cmptail vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
hdrain1 cmpi1 0 vdrain1 1
hdrain2 cmpdiff cmpi1 vdrain2 -1

* one poly resistor and an ideal one, each fed by an AC current
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po W=1.41 L=50 mult=1 m=1
ipoly 0 rpoly dc 0 ac 1
rideal rideal 0 20k
iideal 0 rideal dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
let tail = i(vdrain1) + i(vdrain2)
echo "op: vdet $&v(vdet) vrep $&v(vrep) vctrl $&v(vctrl) vref $&v(vref) comparator tail $&tail"

* vctrl - vref against the series source; its gain is onoise over inoise
noise v(vctrl, vref) vin dec 20 1 10g 1
setplot noise1
wrdata calnoise.dat onoise_spectrum inoise_spectrum
write calnoise_parts.raw

noise v(cmpdiff) vcin dec 20 1 10g
setplot noise3
wrdata comparator_noise.dat inoise_spectrum

noise v(rpoly) ipoly dec 1 1k 1meg
setplot noise5
wrdata poly_noise.dat onoise_spectrum inoise_spectrum
noise v(rideal) iideal dec 1 1k 1meg
setplot noise7
wrdata ideal_noise.dat onoise_spectrum inoise_spectrum
.endc
.end
