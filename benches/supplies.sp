andpowerloop supply currents with EN low, with TXEN low after calibration, and at +10 dBm
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6

* supplies; IBIAS comes from its own source so that VDD carries only the IP
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
vrefsrc ref 0 {vdd}
iref ref iref 10u

* drive and load; RF starts at 1.6 us
xrf rfinp rfinn rf_drive ratio=2.828 trf=1.6u
rload rfout 0 50

* set level: zero, then +10 dBm while TXEN is high
vhalf half 0 pwl(0 0 2.2u 0 2.4u 0.5 3.35u 0.5 3.37u 0)
xset vsetp vsetn vcm half set_level

* logic outputs as the core takes them (inverted), trim at the reset code throughout:
* EN low to 0.8 us, CALDONE with TXEN low, TXEN high from 2.1 to 3.45 us, EN low again from 3.55 us
vtrim5 a_trim5 0 0
vtrim4 a_trim4 0 {vdd}
vtrim3 a_trim3 0 {vdd}
vtrim2 a_trim2 0 {vdd}
vtrim1 a_trim1 0 {vdd}
vtrim0 a_trim0 0 {vdd}
vstrobe a_strobe 0 {vdd}
vhalfbit a_half 0 pwl(0 0 0.8u 0 0.802u {vdd} 3.55u {vdd} 3.552u 0)
vrst a_rst 0 pwl(0 0 0.8u 0 0.802u {vdd} 3.55u {vdd} 3.552u 0)
vpark a_park 0 pwl(0 {vdd} 0.8u {vdd} 0.802u 0 2.1u 0 2.102u {vdd} 3.45u {vdd} 3.452u 0 3.55u 0
+ 3.552u {vdd})
vfwd a_fwd_en 0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0 3.45u 0 3.452u {vdd})

* state marker for the measurement only, 0 between states:
* 1 EN low, 2 TXEN low, 3 TXEN low with RF, 4 +10 dBm, 5 EN low with RF
vstate state 0 pwl(0 1 0.8u 1 0.801u 2 1.6u 2 1.601u 3 2.1u 3 2.101u 4 3.35u 4 3.351u 0 3.55u 0
+ 3.551u 5 4.05u 5)

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

* the loop bench's truncation tolerance, 12 to 15 points an RF period
.options num_threads=1 klu trtol=5
.tran 10n 4.05u
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(state) i(vbatsrc) i(vddsrc)
run
let ibat = -i(vbatsrc)
let idd = -i(vddsrc)
let vset = v(vsetp) - v(vsetn)
wrdata supplies.dat v(rfout) ibat idd v(state) vset
.endc
.end
