andpowerloop 3 dB set-level steps ending at +10 and at -10 dBm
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

* set level: +7 to +10 dBm, then -7 to -10 dBm, 10 ns edges
vhalf half 0 pwl(0 0 211.4u 0 211.6u 0.353975 212.6u 0.353975 212.61u 0.5 213.5u 0.5 213.51u 0.070627
+ 214.5u 0.070627 214.51u 0.05 215.4u 0.05)
xset vsetp vsetn vcm half set_level

* controls; the kept code is held through the override from CALDONE on
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vtxen txen 0 pwl(0 0 211.3u 0 211.302u {vdd})
vtrimovr trimovr 0 pwl(0 0 210.5u 0 210.502u {vdd})
xhold caldone trim5 trim4 trim3 trim2 trim1 trim0 trimin5 trimin4 trimin3 trimin2 trimin1 trimin0 flipped0 trim_hold

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref en txen clk trimovr
+ trimin5 trimin4 trimin3 trimin2 trimin1 trimin0 caldone trim5 trim4 trim3 trim2 trim1 trim0 andpowerloop

.options num_threads=1
.tran 10n 215.4u 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen)
run
let vset = v(vsetp) - v(vsetn)
wrdata step.dat v(rfout) vset v(txen)
.endc
.end
