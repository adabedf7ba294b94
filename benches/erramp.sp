erramp loop gain in the integrator connection at input common mode 0.6 V and 1.5 V
.param vdd=1.8
.include ../build/xschem/erramp.spice
.include ../build/xschem/comparator.spice
.options num_threads=1

.param vout=0.9 cmlow=0.6 cmhigh=1.5

vvdd vdd 0 {vdd}
vpk vpark 0 0.6

* whole cell for the supply current
vdut vdd_dut 0 {vdd}
ibdut ibdut 0 10u
xdut vdd_dut 0 vdet_dut vrep_dut vctrl_dut vref_dut 0 0 vpark ibdut vpark vpark erramp
vdetdut vdet_dut 0 {cmhigh}
cdistdut vctrl_dut 0 0.1p
xcmpdut vdd 0 vctrl_dut vref_dut 0 qdut comparator

* the integrator holds no dc level by itself, so a servo on vrep sets vctrl and opens above 1 Hz
edut servodut 0 vol='{cmhigh} + v(vctrl_dut) - {vout}'
ldut servodut vrep_dut 1e9
cdut vrep_dut acdut 1
vacdut acdut 0 {cmhigh}

* the same two halves with a probe in the summing node, input at 0.6 V
iblow iblow 0 10u
xamplow vdd 0 vref_low sumf_low vctrl_low vpark 0 iblow erramp_ota
xrclow vdd 0 vdet_low vrep_low vref_low sum_low vctrl_low 0 vdd 0 vdd 0 erramp_integrator
vprobelow sumf_low sum_low dc 0 ac 1
iprobelow 0 sumf_low dc 0 ac 0
vdetlow vdet_low 0 {cmlow}
cdistlow vctrl_low 0 0.1p
xcmplow vdd 0 vctrl_low vref_low 0 qlow comparator
elow servolow 0 vol='{cmlow} + v(vctrl_low) - {vout}'
llow servolow vrep_low 1e9
clow vrep_low aclow 1
vaclow aclow 0 {cmlow}

* and at 1.5 V
ibhigh ibhigh 0 10u
xamphigh vdd 0 vref_high sumf_high vctrl_high vpark 0 ibhigh erramp_ota
xrchigh vdd 0 vdet_high vrep_high vref_high sum_high vctrl_high 0 vdd 0 vdd 0 erramp_integrator
vprobehigh sumf_high sum_high dc 0 ac 1
iprobehigh 0 sumf_high dc 0 ac 0
vdethigh vdet_high 0 {cmhigh}
cdisthigh vctrl_high 0 0.1p
xcmphigh vdd 0 vctrl_high vref_high 0 qhigh comparator
ehigh servohigh 0 vol='{cmhigh} + v(vctrl_high) - {vout}'
lhigh servohigh vrep_high 1e9
chigh vrep_high achigh 1
vachigh achigh 0 {cmhigh}

.control
op
let idd = -i(vdut) * 1000
echo "idd_ma = $&idd"
echo "vctrl at the operating point: $&v(vctrl_dut) $&v(vctrl_low) $&v(vctrl_high)"

* middlebrook double injection: voltage first, then current
ac dec 40 1e5 3e9
set voltageplot = $curplot
let tvlow = -v(sum_low) / v(sumf_low)
let tvhigh = -v(sum_high) / v(sumf_high)
let gainlow = db(v(vctrl_low) / v(sumf_low))
let gainhigh = db(v(vctrl_high) / v(sumf_high))
let falow = -1
let fahigh = -1
meas ac falow when gainlow=0 fall=1
meas ac fahigh when gainhigh=0 fall=1

alter vprobelow ac=0
alter vprobehigh ac=0
alter iprobelow ac=1
alter iprobehigh ac=1
ac dec 40 1e5 3e9
let tilow = i(vprobelow) / (1 - i(vprobelow))
let tihigh = i(vprobehigh) / (1 - i(vprobehigh))
let tlow = ({$voltageplot}.tvlow * tilow - 1) / ({$voltageplot}.tvlow + tilow + 2)
let thigh = ({$voltageplot}.tvhigh * tihigh - 1) / ({$voltageplot}.tvhigh + tihigh + 2)
let maglow = db(tlow)
let maghigh = db(thigh)
let phaselow = 180 * cph(tlow) / pi
let phasehigh = 180 * cph(thigh) / pi
let fclow = -1
let fchigh = -1
meas ac fclow when maglow=0 fall=1
meas ac fchigh when maghigh=0 fall=1

* a failed measure keeps its old value, so print only what was found
if fclow > 0
  meas ac phlow find phaselow at=$&fclow
  let pmlow = 180 + phlow
  echo "pm_deg = $&pmlow"
end
if fchigh > 0
  meas ac phhigh find phasehigh at=$&fchigh
  let pmhigh = 180 + phhigh
  echo "pm_deg = $&pmhigh"
end
let falow = {$voltageplot}.falow
let fahigh = {$voltageplot}.fahigh
if falow > 0 & fahigh > 0
  let gbw = falow / 1e6
  if fahigh < falow
    let gbw = fahigh / 1e6
  end
  echo "gbw_mhz = $&gbw"
end
.endc
.end
