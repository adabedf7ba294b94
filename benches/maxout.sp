andpowerloop full-scale output with the set level above reach
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6 drive_dbm=0

* supplies and reference current
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* drive and load; RF starts after the operating point
xrf rfinp rfinn rf_drive ratio=2.828 trf=0.05u dbm={drive_dbm}
rload rfout 0 50

* set level +16 dBm, above full scale at every corner and at 4.2 V, with TXEN high from the start:
* the integrator sits at its rail in the operating point, as it does late in a long burst, and
* stays there (run at tt, ss_hot and ff_cold, 4.2 V). At +13.5 dBm the loop took the output back
* at 4.2 V, and raised from zero the integrator still crept towards the rail after 1 us: both read
* 0.1 dB (tt) to 1.0 dB (tt, 4.2 V) below full scale, with 0.27 V less peak drain voltage. VSETN
* sits at -0.39 V here; any set level above reach is outside the port's 0 to 1.0 V range
vhalf half 0 1.0
xset vsetp vsetn vcm half set_level

* the logic's levels after calibration, since full scale does not depend on the kept code
vtxen txen 0 {vdd}
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

* KLU for the extracted core: 28 to 39% less time than Sparse (runs at tt), figures within the solvers' noise
.options num_threads=1 klu
* at most 34.7 ps a step (32 points an RF period): power and drain voltage move by under 0.01 dB
* and 15 mV to 64 points, but H3 still reads about 0.5 dB below the 64-point figure (tt, 4.2 V);
* the power over 0.15-0.35 us is within 0.001 dB of that over 0.4-0.6 us (run at tt), and ending
* at 0.4 us instead of 0.5 us moved no figure by 0.01 dB or 1 mV (ss_hot and ff_cold, both batteries)
.tran 10n 0.4u 0 34.7p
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
