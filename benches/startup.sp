andpowerloop analog blocks from zero supplies with no operating point, RF off, set level at zero
.include sources.spice
.param vdd=1.8 vbat=3.6

* battery first, then the 1.8 V regulator and the bias generator that runs from it
* the dc values serve only the operating point taken after the transient
vbatsrc vbat 0 dc {vbat} pwl(0 0 4u {vbat})
vddsrc vdd 0 dc {vdd} pwl(0 0 5u 0 8u {vdd})
iref vdd iref dc 10u pwl(0 0 6u 0 9u 10u)

* drive and load with RF off
xrf rfinp rfinn rf_drive ratio=2.828 trf=1
rload rfout 0 50

* set level at zero
vhalf half 0 0
xset vsetp vsetn vcm half set_level

* logic outputs at their reset levels (trim 100000, half-step on, integrator in reset) and one strobe
* the bridges in front of the kit inverters hold their levels without VDD, and so do these sources
vlow low 0 0
vhigh high 0 {vdd}
vstrobe n_strobe 0 pwl(0 {vdd} 11u {vdd} 11.0005u 0 12u 0 12.0005u {vdd})
xbuf_t5 low 0 0 vdd vdd t5 sky130_fd_sc_hd__inv_2
xbuf_t4 high 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_2
xbuf_t3 high 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2
xbuf_t2 high 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
xbuf_t1 high 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
xbuf_t0 high 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2
xbuf_half low 0 0 vdd vdd halfstep sky130_fd_sc_hd__inv_2
xbuf_rst low 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xbuf_park high 0 0 vdd vdd park sky130_fd_sc_hd__inv_2
xbuf_strobe n_strobe 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2
xbuf_fwd high 0 0 vdd vdd fwd_en sky130_fd_sc_hd__inv_2

* the 1.8 V domain as the top level joins it
xdet vdd 0 rfout vsetp vsetn vcm vdet vrep ibdet t0 t1 t2 t3 t4 t5 halfstep detcore
xamp vdd 0 vdet vrep vctrl vref rst park vth ibamp vsetp vsetn erramp
xcmp vdd 0 vctrl vref strobe cmp comparator
xcmpload cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_2

* two more comparators on the same strobe, 20 mV above and below the integrator reset level,
* driven as the comparator bench drives them
evref refbuf 0 vref 0 1
rinn refbuf inn 50k
cinn inn 0 1.6p
eabove abovesrc 0 vol='v(vref) + 20m'
ebelow belowsrc 0 vol='v(vref) - 20m'
rabove abovesrc above 500
rbelow belowsrc below 500
cabove above 0 0.6p
cbelow below 0 0.6p
xcmpabove vdd 0 above inn strobe qabove comparator
xcmpbelow vdd 0 below inn strobe qbelow comparator
xaboveload qabove 0 0 vdd vdd qaboveb sky130_fd_sc_hd__inv_2
xbelowload qbelow 0 0 vdd vdd qbelowb sky130_fd_sc_hd__inv_2

* forward path
xdist vbat vdd 0 vctrl fwd_en iref ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor
xbiasa vbat 0 rfinp rfinn ictla ibiasa off gpa gna biasgen
xbiasb vbat 0 rfinp rfinn ictlb ibiasb off gpb gnb biasgen
xdriva vbat 0 rfinp rfinn gpa gna off dpa dna driver
xdrivb vbat 0 rfinp rfinn gpb gnb off dpb dnb driver
xcomb vbat 0 dpa dna dpb dnb rfout combiner

* a copy of the bias resistor RS with 1 V across gives its value at the corner
vrsense rsense 0 1
xrsense rsense 0 0 sky130_fd_pr__res_high_po W=1.41 L=90 mult=1 m=1

.options num_threads=1
.control
save v(vdd) v(xdet.xdet.ns) i(vrsense) v(qabove) v(qbelow) v(gpa) v(gna) v(gpb) v(gnb)
tran 10n 12.5u 0 20n uic
set tranplot = $curplot
let last = length(v(vdd)) - 1
let bias_end = v(xdet.xdet.ns)[last]

* the intended state, solved from the same circuit
op
let bias_op = v(xdet.xdet.ns)
set bias_op = "$&bias_op"
setplot $tranplot

* constant-gm bias: current through its source resistor, against the operating point and against
* its 3.5 uA design value, so that a bias stuck at zero in both fails
let ratio = bias_end / $bias_op
echo "bias_ratio = $&ratio"
let bias_ua = 1e6 * bias_end * abs(i(vrsense)[last])
echo "bias_ua = $&bias_ua"
let design_ratio = bias_ua / 3.5
echo "bias_design_ratio = $&design_ratio"
let error = abs(v(xdet.xdet.ns) / $bias_op - 1)
if error[last] < 0.1
  meas tran tsettle when error=0.1 cross=last
  let settle = (tsettle - 5u) * 1e6
  echo "bias_settle_us = $&settle"
else
  echo "the bias is not within 10% of its operating point at the end of the record"
end

* comparators: first decision after power-up, each must reach the rail its input calls for
meas tran above_level find v(qabove) at=11.9u
meas tran below_level find v(qbelow) at=11.9u
let supply = v(vdd)[last]
let wrong = 0
if above_level < 0.9 * supply
  let wrong = wrong + 1
end
if below_level > 0.1 * supply
  let wrong = wrong + 1
end
echo "first_decision_errors = $&wrong"

* forward path held off through the ramps
let gate_peak = vecmax(abs(v(gpa)))
foreach gate gna gpb gnb
  let peak = vecmax(abs(v($gate)))
  if peak > gate_peak
    let gate_peak = peak
  end
end
let gate_peak = 1000 * gate_peak
echo "gate_peak_mv = $&gate_peak"
.endc
.end
