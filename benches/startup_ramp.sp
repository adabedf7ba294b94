andpowerloop forward path from zero supplies with no operating point, battery ramp and supply order varied
.include sources.spice
.param vdd=1.8 vbat=3.6
.param bat_ramp=4u vdd_first=0 ramp_points=100

* battery first: VDD 1 us after the battery ends, the bias generator 1 us after VDD starts;
* VDD first: the battery 1 us after the bias generator ends
.param vdd_start={vdd_first ? 0.1u : 1.1u + bat_ramp}
.param bat_start={vdd_first ? 5.1u : 0.1u}
.param ref_start={vdd_start + 1u}
.param stop_time={max(bat_start + bat_ramp, ref_start + 3u) + 3u}
.param max_step={min(20n,bat_ramp/ramp_points)}

vbatsrc vbat 0 dc {vbat} pwl(0 0 {bat_start} 0 {bat_start + bat_ramp} {vbat})
vddsrc vdd 0 dc {vdd} pwl(0 0 {vdd_start} 0 {vdd_start + 3u} {vdd})
iref vdd iref dc 10u pwl(0 0 {ref_start} 0 {ref_start + 3u} 10u)

* drive and load with RF off
xrf rfinp rfinn rf_drive ratio=2.828 trf=1
rload rfout 0 50

* set level at zero
vhalf half 0 0
xset vsetp vsetn vcm half set_level

* logic outputs at their reset levels, held without VDD as in the startup bench
vlow low 0 0
vhigh high 0 {vdd}
xbuf_t5 low 0 0 vdd vdd t5 sky130_fd_sc_hd__inv_2
xbuf_t4 high 0 0 vdd vdd t4 sky130_fd_sc_hd__inv_2
xbuf_t3 high 0 0 vdd vdd t3 sky130_fd_sc_hd__inv_2
xbuf_t2 high 0 0 vdd vdd t2 sky130_fd_sc_hd__inv_2
xbuf_t1 high 0 0 vdd vdd t1 sky130_fd_sc_hd__inv_2
xbuf_t0 high 0 0 vdd vdd t0 sky130_fd_sc_hd__inv_2
xbuf_half low 0 0 vdd vdd halfstep sky130_fd_sc_hd__inv_2
xbuf_rst low 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
xbuf_park high 0 0 vdd vdd park sky130_fd_sc_hd__inv_2
xbuf_strobe high 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2
xbuf_fwd high 0 0 vdd vdd fwd_en sky130_fd_sc_hd__inv_2

* the 1.8 V domain as the top level joins it
xdet vdd 0 rfout vsetp vsetn vcm vdet vrep ibdet t0 t1 t2 t3 t4 t5 halfstep detcore
xamp vdd 0 vdet vrep vctrl vref rst park vth ibamp vsetp vsetn erramp
xcmp vdd 0 vctrl vref strobe cmp comparator
xcmpload cmp 0 0 vdd vdd cmpb sky130_fd_sc_hd__inv_2

* forward path
xdist vbat vdd 0 vctrl fwd_en iref ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor
xbiasa vbat 0 rfinp rfinn ictla ibiasa off gpa gna biasgen
xbiasb vbat 0 rfinp rfinn ictlb ibiasb off gpb gnb biasgen
xdriva vbat 0 rfinp rfinn gpa gna off dpa dna driver
xdrivb vbat 0 rfinp rfinn gpb gnb off dpb dnb driver
xcomb vbat 0 dpa dna dpb dnb rfout combiner

.options num_threads=1
.tran 1n {stop_time} 0 {max_step} uic
.control
save v(vbat) v(vdd) v(gpa) v(gna) v(gpb) v(gnb)
run

* highest driver gate over the record, when it came, where the battery stood then, and the highest
* gate at the end
let gate_peak = 0
foreach name gpa gna gpb gnb
  let peak = vecmax(abs(v($name)))
  if peak > gate_peak
    let gate_peak = peak
    set peak_name = $name
  end
end
let gate = abs(v($peak_name))
let gate_peak = 1000 * gate_peak
echo "gate_peak_mv = $&gate_peak"
let last = length(gate) - 1
let index = 0
while 1000 * gate[index] < gate_peak
  let index = index + 1
end
let peak_time = 1e6 * time[index]
let peak_vbat = v(vbat)[index]
echo "gate_peak_us = $&peak_time"
echo "gate_peak_vbat_v = $&peak_vbat"
let gate_end = 0
foreach name gpa gna gpb gnb
  let level = abs(v($name)[last])
  if level > gate_end
    let gate_end = level
  end
end
let gate_end = 1000 * gate_end
echo "gate_end_mv = $&gate_end"
.endc
.end
