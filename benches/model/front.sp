andpowerloop model: replica law, integrator gains and loop offset with RF off
.include @HEADER@
.include @NETLIST@
.include @SOURCES@
.options klu

vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u
rload rfout 0 50

* trim at the reset code 100000, half-step off, forward path off
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vhalf half 0 0
vrst rst 0 0
vstrobe strobe 0 0
vfwd fwd_en 0 0
vpark park 0 pwl(0 {vdd} 20n {vdd} 22n 0)

* the detector's set level and the integrator's range have their own sources. The detector's steps
* from zero to about 2 mV of replica output, and the range from -10 to 0 and +10 dBm.
vsetdet halfdet 0 pwl(0 0 500n 0 502n 0.035)
vsetamp halfamp 0 pwl(0 0.05 800n 0.05 802n 0.158114 1100n 0.158114 1102n 0.5)
xsetdet vsetp vsetn vcm halfdet set_level
xsetamp asetp asetn vcm halfamp set_level

xdet vdd 0 rfout vsetp vsetn vcm vdet vrep ibdet t0 t1 t2 t3 t4 t5 half detcore
xamp vdd 0 vdet vrep vctrl vref rst park vth ibamp_amp asetp asetn erramp
vibamp ibamp_amp ibamp 0
xcmp vdd 0 vctrl vref strobe cmp comparator
xdist vbat vdd 0 vctrl fwd_en iref ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor
rctla ictla 0 1meg
rctlb ictlb 0 1meg
rbiasa ibiasa 0 100k
rbiasb ibiasb 0 100k

.control
set wr_singlescale
set wr_vecnames
op
let offset = v(vdet) - v(vrep)
echo "model: park_v = $&v(vth)"
echo "model: detector_offset_v = $&offset"
echo "model: ibamp_a = $&i(vibamp)"
echo "model: vcm_v = $&v(vcm)"
echo "model: vdet_v = $&v(vdet)"
echo "model: vrep_v = $&v(vrep)"

* the integrator is parked through the sweep, so every point has an operating point
dc vsetdet 0 0.65 0.05
let w = v(vsetp) - v(vsetn)
let difference = v(vdet) - v(vrep)
wrdata replica.dat w difference

tran 1n 1400n 0 1n
let difference = v(vdet) - v(vrep)
wrdata integrator.dat v(vctrl) difference
.endc
.end
