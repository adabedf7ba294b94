andpowerloop model: integrator range thresholds and output rails
.include @HEADER@
.include @NETLIST@
.include @SOURCES@
.options klu

vddsrc vdd 0 {vdd}
* bias, common mode, park level and quiescent detector outputs from the front end's operating point
ibamp ibamp 0 @IBAMP@
vcm vcm 0 @VCM@
vpark vpark 0 @PARK@

* the integrator is held in reset for the sweep, then driven into each rail by 200 mV
vhalf half 0 0
xset vsetp vsetn vcm half set_level
vrst rst 0 pwl(0 {vdd} 10n {vdd} 12n 0)
vpk park 0 0
vdet vdet 0 pwl(0 @VDET@ 12n @VDET@ 14n {@VDET@ + 0.1} 500n {@VDET@ + 0.1} 502n {@VDET@ - 0.1})
vrep vrep 0 pwl(0 @VREP@ 12n @VREP@ 14n {@VREP@ - 0.1} 500n {@VREP@ - 0.1} 502n {@VREP@ + 0.1})
xamp vdd 0 vdet vrep vctrl vref rst park vpark ibamp vsetp vsetn erramp
xcmp vdd 0 vctrl vref 0 cmp comparator

.control
set wr_singlescale
set wr_vecnames
dc vhalf 0 0.35 0.005
let w = v(vsetp) - v(vsetn)
wrdata ranges.dat w v(xamp.byp1) v(xamp.byp2)

tran 1n 1000n 0 1n
wrdata rails.dat v(vctrl)
.endc
.end
