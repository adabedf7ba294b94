detector sensitivity, rf from a 50 ohm source, set level at zero
.param vdd=1.8
.include ../build/xschem/detcore.spice
* KLU for the extracted core: 28 to 39% less time than Sparse (runs at tt), figures within the solvers' noise
.options num_threads=1 klu

vdd vdd 0 {vdd}
ibias ibias 0 10u

* rf source: 0.1 V pk at rfout from the start, 1.0 V pk from 0.2 us
vrf1 src1 0 sin(0 0.2 900meg 0)
vrf2 src src1 sin(0 1.8 900meg 0.2u)
rsrc src rfout 50
rload rfout 0 50

* set level at zero, common mode taken from vcm
vcmerr cme 0 0
esetp setp cme vcm 0 1
esetn setn cme vcm 0 1
rsetp setp vsetp 100
rsetn setn vsetn 100

* trim at mid code, half-step off
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 0
vhalf half 0 0

xdut vdd 0 rfout vsetp vsetn vcm vdet vrep ibias t0 t1 t2 t3 t4 t5 half detcore

.control
op
let diff0 = v(vdet) - v(vrep)
set diff0 = "$&diff0"
alter vcmerr dc = 10m
op
let cm = 1000 * abs(v(vdet) - v(vrep) - $diff0)
echo "cm_offset_mv = $&cm"
alter vcmerr dc = 0

* the no-rf level is the operating point; averages span whole rf periods, and the -10 dBm
* window starts after the filter has settled to within 5 uV (0.1 us, run at tt)
save vdet vrep
tran 8.68p 0.32u 0 8.68p
let out = v(vdet) - v(vrep)
meas tran m10 avg out from=0.12u to=0.2u
meas tran vdet_p10 avg v(vdet) from=0.26u to=0.32u
let vout = 1000 * abs(m10 - $diff0)
echo "vout_m10_mv = $&vout"
echo "vdet_p10_v = $&vdet_p10"
.endc
.end
