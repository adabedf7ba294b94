andpowerloop amplitude noise from the control path at the +10 dBm operating point, RF off
.include ../build/xschem/detcore.spice
.include ../build/xschem/erramp.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/distributor.spice
.include ../build/xschem/biasgen.spice
.include ../build/xschem/driver.spice
.include ../build/xschem/combiner.spice
.include sources.spice
.param vdd=1.8 vbat=3.6 itarget=50u
.options num_threads=1

* supplies and reference current
vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
iref vdd iref 10u

* RF source at rest, 50 ohm load, set level at +10 dBm (1 V at the pins)
xrf rfinp rfinn rf_drive ratio=2.828 trf=0
rload rfout 0 50
vsethalf sethalf 0 0.5
xset vsetp vsetn vcm sethalf set_level

* burst state after calibration: reset code 100000, half step off, integrator released, forward path on
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 0
vrst rst 0 0
vpark park 0 0
vstrobe strobe 0 0
vfwd fwd_en 0 {vdd}

xdet vdd 0 rfout vsetp vsetn vcm vdet vrep ibdet t0 t1 t2 t3 t4 t5 half detcore
xamp vdd 0 vdet_amp vrep vctrl vref rst park vth ibamp vsetp vsetn erramp
xcmp vdd 0 vctrl vref strobe cmp comparator
xdist vbat vdd 0 vctrl fwd_en iref ibdet ibamp vth ictla_out ictlb_out ibiasa ibiasb off distributor
vmeta ictla_out ictla 0
vmetb ictlb_out ictlb 0
xbiasa vbat 0 rfinp rfinn ictla ibiasa off gpa gna biasgen
xbiasb vbat 0 rfinp rfinn ictlb ibiasb off gpb gnb biasgen
xdriva vbat 0 rfinp rfinn gpa gna off dpa dna driver
xdrivb vbat 0 rfinp rfinn gpb gnb off dpb dnb driver
xcomb vbat 0 dpa dna dpb dnb rfout combiner

* a noiseless servo on vdet holds the control current of path A at itarget and opens below 0.1 Hz,
* with vrep - vdet carried as a low-passed copy so that its own gain acts on microvolts only
eservo vdet_amp vdet sum 0 1
eoffset offset 0 vrep vdet 1
loffset offset offset_dc 1e9
roffset offset_dc 0 1 noisy=0
berror error 0 v = 1e4 * ({itarget} - i(vmeta))
lservo error servo 1e9
rservo servo 0 1 noisy=0
bsum sum 0 v = v(offset_dc) + v(servo)

* equal test currents into both biasgens, the mean bias of the four driver gates, the control current
iinja 0 ictla dc 0 ac 1
iinjb 0 ictlb dc 0 ac 1
bgate gate 0 v = (v(gpa) + v(gna) + v(gpb) + v(gnb)) / 4
hcontrol control 0 vmeta 1

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
op
echo "op: vctrl $&v(vctrl) vref $&v(vref) vdet $&v(vdet) vdet_amp $&v(vdet_amp) vrep $&v(vrep) servo $&v(servo) vth $&v(vth)"
echo "op: control current $&i(vmeta) $&i(vmetb) gate $&v(gate)"
let control_ua = 1e6 * i(vmeta)
echo "control_ua = $&control_ua"

noise v(gate) iinja dec 20 1meg 100meg 1
setplot noise1
wrdata amnoise.dat onoise_spectrum
write amnoise_parts.raw

noise v(control) iinja dec 20 1meg 100meg
setplot noise3
wrdata control_noise.dat onoise_spectrum

ac dec 20 1k 100meg
let transfer = mag(v(gate))
wrdata gate_transfer.dat transfer
.endc
.end
