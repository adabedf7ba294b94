comparator trip point and decision time on a slow ramp about the reset level
.param vdd=1.8
.include ../build/xschem/comparator.spice
.options num_threads=1

.param vreset=1.4 span=20m period=1u
.param first=0.5u strobes=41

vvdd vdd 0 {vdd}
xdut vdd 0 inp inn clk q comparator

* strobe with 1 ns edges through a source resistance
vclk clksrc 0 pulse(0 {vdd} {first - 0.5n} 1n 1n {period/2 - 1n} {period})
rclk clksrc clk 200

* inn as the integrator reset node: 50 kohm and 1.6 pF
vref refsrc 0 {vreset}
rref refsrc inn 50k
cref inn 0 1.6p

* inp ramps 1 mV a strobe from inn - 20 mV, driven like vctrl: 500 ohm and 0.6 pF at the latch edge rate
vramp rampsrc 0 pwl(0 {vreset - span} {first} {vreset - span} {first + (strobes - 1) * period} {vreset + span})
rramp rampsrc inp 500
cramp inp 0 0.6p

* next stage: one logic gate input
cq q 0 5f

.tran 1n {first + strobes * period}

.control
run
let first = 0.5u
let period = 1u
let strobes = 41
meas tran supply find v(vdd) at=1n
let half = supply / 2
let k = 0
let trip = -1
while k < strobes
  let tstrobe = first + k * period
  let tsample = tstrobe + 0.45 * period
  meas tran qlevel find v(q) at=$&tsample
  if qlevel > half
    let trip = k
    break
  end
  let k = k + 1
end
if trip > 0
  let tstrobe = first + trip * period
  let tstart = tstrobe - 0.2 * period
  let tinput = tstrobe - 10n
  meas tran vin find v(inp) at=$&tinput
  meas tran vrf find v(inn) at=$&tinput
  meas tran tclk when v(clk)=$&half rise=1 td=$&tstart
  meas tran tq when v(q)=$&half rise=1 td=$&tstart
  let offset = (vin - vrf) * 1000
  let decision = (tq - tclk) * 1e9
  echo "offset_mv = $&offset"
  echo "decision_ns = $&decision"
else
  echo "no trip found within the ramp"
end
.endc
.end
