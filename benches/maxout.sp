andpowerloop full-scale output with the set level above reach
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

* set level +13.5 dBm, above what the clamp allows
vhalf half 0 pwl(0 0 211.4u 0 211.5u 0.75)
xset vsetp vsetn vcm half set_level

vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vtxen txen 0 pwl(0 0 211.3u 0 211.302u {vdd})
vtrimovr trimovr 0 0
vtrimin trimin 0 0

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref en txen clk trimovr
+ trimin trimin trimin trimin trimin trimin caldone trim5 trim4 trim3 trim2 trim1 trim0 andpowerloop

.options num_threads=1
.tran 10n 212.6u 0 20n
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.dpa) v(xdut.dna) v(xdut.dpb) v(xdut.dnb) v(xdut.xdriva.sp) v(xdut.xdriva.sn) v(xdut.xdrivb.sp) v(xdut.xdrivb.sn)
run
* cascode and input device of each side of both drivers
let vds1 = v(xdut.dpa) - v(xdut.xdriva.sp)
let vds2 = v(xdut.dna) - v(xdut.xdriva.sn)
let vds3 = v(xdut.dpb) - v(xdut.xdrivb.sp)
let vds4 = v(xdut.dnb) - v(xdut.xdrivb.sn)
let vds5 = v(xdut.xdriva.sp)
let vds6 = v(xdut.xdriva.sn)
let vds7 = v(xdut.xdrivb.sp)
let vds8 = v(xdut.xdrivb.sn)
wrdata maxout.dat v(rfout) vds1 vds2 vds3 vds4 vds5 vds6 vds7 vds8
.endc
.end
