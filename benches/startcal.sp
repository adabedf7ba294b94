andpowerloop start-up calibration, RF off, then the loop offset through the trim override
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar"]

* supplies and reference current
vdd vdd 0 {vdd}
vbat vbat 0 {vbat}
iref vdd iref 10u

* RF off: the output node rests on its load
rload rfout 0 50

* set level at zero
vhalf half 0 0
xset vsetp vsetn vcm half set_level

* clock and controls
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vtxen txen 0 pwl(0 0 213u 0 213.002u {vdd} 216u {vdd} 216.002u 0 219u 0 219.002u {vdd})
vtrimovr trimovr 0 pwl(0 0 216.5u 0 216.502u {vdd})

* override code: the kept code with its LSB flipped, always a neighbour
xhold caldone trim5 trim4 trim3 trim2 trim1 trim0 trimin5 trimin4 trimin3 trimin2 trimin1 kept0 trimin0 trim_hold

* the 1.8 V domain, with the distributor and biasgens for the bias currents and fwd_en held low
xcontrol vdd 0 rfout vsetp vsetn vcm en txen clk trimovr trimin5 trimin4 trimin3 trimin2 trimin1 trimin0
+ caldone trim5 trim4 trim3 trim2 trim1 trim0 vctrl fwd_en vth ibdet ibamp andpowerloop_control
xdist vbat vdd 0 vctrl 0 iref ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor
xbiasa vbat 0 0 0 ictla ibiasa off gpa gna biasgen
xbiasb vbat 0 0 0 ictlb ibiasb off gpb gnb biasgen

* KLU for the extracted core: 28 to 39% less time than Sparse (runs at tt), figures within the solvers' noise
.options num_threads=1 klu
* the clock edges set the step: a 100 ns ceiling moved no figure by 1 uV against 20 ns, and 200 ns
* moved them by at most 1.1 uV against 100 ns with 11% fewer time points (tt and ss_hot)
.tran 10n 222u 0 200n
.control
* the co-simulated logic makes ngspice cut the truncation tolerance trtol from 7 to 1 for the whole
* circuit; back at 7 no figure moved by 1 uV, and with KLU the run took 39% less time (run at tt)
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(en) v(caldone) v(txen) v(trimovr) v(vctrl) v(xcontrol.xfront.vdet) v(xcontrol.xfront.vrep) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(fwd_en)
run
let vdiff = v(xcontrol.xfront.vdet) - v(xcontrol.xfront.vrep)
wrdata startcal.dat v(en) v(caldone) v(txen) v(trimovr) v(vctrl) vdiff v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
