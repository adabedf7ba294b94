andpowerloop full-scale output with the set level above reach
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6

* supplies and reference current
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* drive and load
xrf rfinp rfinn rf_drive ratio=2.828 trf=0.05u
rload rfout 0 50

* set level +13.5 dBm, above what the clamp allows
vhalf half 0 pwl(0 0 0.15u 0 0.25u 0.75)
xset vsetp vsetn vcm half set_level

* the logic's levels after calibration, since full scale does not depend on the kept code
vtxen txen 0 pwl(0 0 0.1u 0 0.102u {vdd})
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

.options num_threads=1
* at most 34.7 ps a step (32 points an RF period): power and drain voltage move by under 0.01 dB
* and 15 mV to 64 points, but H3 still reads about 0.5 dB below the 64-point figure (tt, 4.2 V)
.tran 10n 1.0u 0 34.7p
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
