trim dac step with IBIAS scaled from 10 uA, rf off, set level at zero
.param vdd=1.8 ibias_scale=1
.include ../build/xschem/detcore.spice
.options num_threads=1

vdd vdd 0 {vdd}
ibias ibias 0 {10u * ibias_scale}
rload rfout 0 25

esetp setp 0 vcm 0 1
esetn setn 0 vcm 0 1
rsetp setp vsetp 100
rsetn setn vsetn 100

* trim bits through 1k, as from logic
vt0 t0s 0 0
vt1 t1s 0 0
vt2 t2s 0 0
vt3 t3s 0 0
vt4 t4s 0 0
vt5 t5s 0 0
vhalf halfs 0 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rhalf halfs half 1k

xdut vdd 0 rfout vsetp vsetn vcm vdet vrep ibias t0 t1 t2 t3 t4 t5 half detcore

.control
setplot new
set codeplot = $curplot
let index = vector(64)
setscale index
let detector = vector(64)
let replica = vector(64)
* the string copies keep six digits, so each code is carried as its difference from code 0 to
* read a step near the floor to 0.1 uV
op
let value = v(vdet)
set detector_zero = "$&value"
let value = v(vrep)
set replica_zero = "$&value"
set opplot = $curplot
setplot $codeplot
destroy $opplot
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = 1.8 * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let value = v(vdet) - $detector_zero
  set detector_value = "$&value"
  let value = v(vrep) - $replica_zero
  set replica_value = "$&value"
  set opplot = $curplot
  setplot $codeplot
  destroy $opplot
  let detector[code] = $detector_zero + $detector_value
  let replica[code] = $replica_zero + $replica_value
  let code = code + 1
end
set wr_singlescale
wrdata trimdac.dat detector replica
.endc
.end
