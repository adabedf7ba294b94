andpowerloop 0.5 dB set-level steps at -10 and +10 dBm for the loop's crossover and phase margin
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar"]

* supplies and reference current
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* drive and load
xrf rfinp rfinn rf_drive ratio=2.828 trf=211.2u
rload rfout 0 50

* set level: -10 to -9.5 dBm, then +9.5 to +10 dBm, 10 ns edges
vhalf half 0 pwl(0 0 211.4u 0 211.6u 0.05 212.4u 0.05 212.41u 0.052962 213.0u 0.052962 213.1u 0.472063
+ 213.9u 0.472063 213.91u 0.5 214.5u 0.5)
xset vsetp vsetn vcm half set_level

vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vtxen txen 0 pwl(0 0 211.3u 0 211.302u {vdd})
vtrimovr trimovr 0 0
vtrimin trimin 0 0

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref en txen clk trimovr
+ trimin trimin trimin trimin trimin trimin caldone trim5 trim4 trim3 trim2 trim1 trim0 andpowerloop

.options num_threads=1
.tran 10n 214.5u 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen)
run
let vset = v(vsetp) - v(vsetn)
wrdata smallstep.dat v(rfout) vset v(txen)
.endc
.end
